# ============================================================================
# bitstream.py  Bitstream records and their weighted average
# ============================================================================

from pathlib import Path

FAST_CYCLES = 128


class BitstreamError(ValueError):
    pass


def parse_bits(text, cycles=FAST_CYCLES):
    """Return the first `cycles` bits of a record of 0 and 1 characters.

    White space between bits is allowed. Any other character, and a record
    shorter than `cycles`, raise BitstreamError.
    """
    bits = []
    for position, char in enumerate(text):
        if char in "01":
            bits.append(int(char))
        elif not char.isspace():
            raise BitstreamError(f"character {char!r} at position {position} is not a bit")
    if not bits:
        raise BitstreamError("the record holds no bits")
    if len(bits) < cycles:
        raise BitstreamError(f"the record holds {len(bits)} bits, {cycles} are needed")
    return bits[:cycles]


def read_bits(path, cycles=FAST_CYCLES):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bitstream record at {path}")
    return parse_bits(path.read_text(), cycles)


def triangle_weights(cycles):
    """Triangular window over an even number of cycles, peak at the middle.

    The two halves carry equal weight, so a swap of the npn groups at the
    middle cycle is averaged out to first order.
    """
    if cycles < 2 or cycles % 2:
        raise ValueError("the window needs an even number of cycles")
    half = cycles // 2
    rising = list(range(1, half + 1))
    return rising + rising[::-1]


def decode_mu(bits):
    """Weighted average of the bitstream, the fraction of cycles with BS = 1."""
    if len(bits) < 2 or len(bits) % 2:
        raise BitstreamError(f"{len(bits)} bits cannot be weighted by a symmetric window")
    if any(bit not in (0, 1) for bit in bits):
        raise BitstreamError("a bit is neither 0 nor 1")
    weights = triangle_weights(len(bits))
    return sum(w * b for w, b in zip(weights, bits)) / sum(weights)
