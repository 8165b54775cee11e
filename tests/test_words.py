# ============================================================================
# test_words.py  Decimator words to bitstream average
# ============================================================================

import pytest

from escat.words import FULL_SCALE, WordError, mu_from_word, parse_word


def test_half_scale():
    assert mu_from_word(1 << 23) == 0.5


def test_known_fraction_both_forms():
    word = round(0.4321 * FULL_SCALE)
    assert mu_from_word(word) == pytest.approx(0.4321, abs=1e-7)
    assert mu_from_word(hex(word)) == mu_from_word(str(word))
    assert parse_word(f"h{word:06x}") == word


def test_scale_is_not_off_by_a_factor_of_two():
    assert mu_from_word(0x600000) == 0.375


@pytest.mark.parametrize("bad", [-1, FULL_SCALE, 1 << 25, 0.5, True, "", "12x", "0xzz"])
def test_bad_words_fail(bad):
    with pytest.raises(WordError):
        mu_from_word(bad)
