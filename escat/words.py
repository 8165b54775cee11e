# ============================================================================
# words.py  Decimator output words to bitstream average
# ============================================================================

WORD_BITS = 24
FULL_SCALE = 1 << WORD_BITS


class WordError(ValueError):
    pass


def parse_word(text):
    """One DOUT word as written by a bench: decimal, or hexadecimal with 0x or h."""
    field = text.strip().lower()
    try:
        if field.startswith("0x"):
            return int(field[2:], 16)
        if field.startswith("h"):
            return int(field[1:], 16)
        return int(field, 10)
    except ValueError:
        raise WordError(f"{text!r} is not a word") from None


def mu_from_word(word):
    """DOUT[23:0] is the bitstream average as an unsigned fraction of 2^24."""
    if isinstance(word, str):
        word = parse_word(word)
    if isinstance(word, bool) or not isinstance(word, int):
        raise WordError(f"{word!r} is not an integer word")
    if not 0 <= word < FULL_SCALE:
        raise WordError(f"word {word} does not fit in {WORD_BITS} bits")
    return word / FULL_SCALE
