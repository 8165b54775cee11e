# ============================================================================
# selft_off.py  Extracted core netlist with npn self-heating off
# ============================================================================
# Magic writes each npn13g2 with no selft, so the kit's default of 1 would
# bring back the thermal network whose NaN stops transients. Every npn13g2
# gets selft=0 and nothing else in the netlist changes.

import argparse
import re
import sys
from pathlib import Path

NPN = re.compile(r"\bnpn13g2\b", re.IGNORECASE)
SELFT = re.compile(r"\bselft\s*=", re.IGNORECASE)


def statements(text):
    """Lines grouped into SPICE statements, continuation lines kept."""
    group = []
    for line in text.splitlines(keepends=True):
        if line.startswith("+") and group:
            group.append(line)
            continue
        if group:
            yield group
        group = [line]
    if group:
        yield group


def switch_off(text):
    out, count = [], 0
    for group in statements(text):
        words = "".join(group).split()
        is_npn = words and words[0][0] in "xX" and any(NPN.fullmatch(word) for word in words[1:])
        if is_npn and not SELFT.search("".join(group)):
            last = group[-1]
            ending = last[len(last.rstrip("\r\n")):]
            group[-1] = last.rstrip("\r\n") + " selft=0" + (ending or "\n")
            count += 1
        elif is_npn:
            raise ValueError(f"{words[0]} already sets selft")
        out.extend(group)
    return "".join(out), count


def main():
    parser = argparse.ArgumentParser(description="Adds selft=0 to every npn13g2 of an extracted netlist.")
    parser.add_argument("source", type=Path, help="netlist from signoff extract")
    parser.add_argument("target", type=Path)
    args = parser.parse_args()

    try:
        text, count = switch_off(args.source.read_text())
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if count == 0:
        print(f"error: no npn13g2 in {args.source}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(text)
    print(f"{args.target}: selft=0 on {count} npn13g2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
