# ============================================================================
# __main__.py  Reading of one bitstream record
# ============================================================================

import argparse
import sys

from escat.bitstream import FAST_CYCLES, BitstreamError, decode_mu, read_bits
from escat.linearizer import load_coefficients, mu_to_celsius, trimmed_celsius


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m escat", description="Decode an ESCAT bitstream record.")
    parser.add_argument("record", help="file of 0 and 1 characters, one bit a cycle")
    parser.add_argument("--cycles", type=int, default=FAST_CYCLES)
    parser.add_argument("--gain", type=float, default=1.0, help="PTAT trim gain on the kelvin reading")
    args = parser.parse_args(argv)

    try:
        bits = read_bits(args.record, args.cycles)
    except (BitstreamError, FileNotFoundError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    mu = decode_mu(bits)
    reading = trimmed_celsius(mu_to_celsius(mu, load_coefficients()), args.gain)
    print(f"mu = {mu:.6f}")
    print(f"reading_c = {reading:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
