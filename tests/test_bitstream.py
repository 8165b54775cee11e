# ============================================================================
# test_bitstream.py  Bitstream records and the triangular window
# ============================================================================

import pytest

from escat.bitstream import BitstreamError, decode_mu, parse_bits, read_bits, triangle_weights


def test_window_is_symmetric_with_equal_halves():
    weights = triangle_weights(128)
    assert weights[:3] == [1, 2, 3]
    assert weights[62:66] == [63, 64, 64, 63]
    assert weights == weights[::-1]
    assert sum(weights[:64]) == sum(weights[64:]) == 2080


@pytest.mark.parametrize("pattern, mu", [("1000", 0.25), ("0111", 0.75), ("10", 0.5), ("1100", 0.5)])
def test_periodic_record_gives_its_ratio(pattern, mu):
    bits = parse_bits(pattern * (128 // len(pattern)))
    assert decode_mu(bits) == pytest.approx(mu, abs=1e-12)


def test_unequal_halves_in_both_orders():
    # ones in the first quarter only: weights 1..32 of 4160
    early = [1] * 32 + [0] * 96
    late = early[::-1]
    assert decode_mu(early) == pytest.approx(528 / 4160, abs=1e-12)
    assert decode_mu(late) == pytest.approx(528 / 4160, abs=1e-12)
    middle = [0] * 48 + [1] * 32 + [0] * 48
    assert decode_mu(middle) == pytest.approx(1808 / 4160, abs=1e-12)


def test_ones_and_zeros_are_not_swapped():
    assert decode_mu([1] * 128) == 1.0
    assert decode_mu([0] * 128) == 0.0
    assert decode_mu(parse_bits("1110" * 32)) == pytest.approx(0.75, abs=1e-12)


def test_white_space_between_bits_is_allowed():
    assert parse_bits(" 10\n" * 64) == [1, 0] * 64


@pytest.mark.parametrize("text, message", [
    ("10x1" * 32, "not a bit"),
    ("", "no bits"),
    ("   \n", "no bits"),
    ("10" * 60, "120 bits"),
    ("1,0," * 64, "not a bit"),
])
def test_garbled_record_is_rejected(text, message):
    with pytest.raises(BitstreamError, match=message):
        parse_bits(text)


def test_odd_length_cannot_be_weighted():
    with pytest.raises(BitstreamError):
        decode_mu([1, 0, 1])


def test_missing_record_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_bits(tmp_path / "absent.txt")
