# ============================================================================
# test_convert_post.py  Conversion post-processing on synthetic waveforms
# ============================================================================

import numpy as np
import pytest

from benches import convert_post
from escat.linearizer import Coefficients

PERIOD = 10e-6
VDDD = 1.2
LINEAR = Coefficients(a=0, b=6, m=4.5, alpha=16.0, poly=(-50.0, 100.0))


def synthetic_wave(bits, release=22e-6, first_edge=5e-6, drop=(0.05, 0.05), vbeh=(0.7, 0.7), x=(0.72, 0.72),
                   swap_edge=64, done_edge=127, word=None, steps=20):
    """CLK from first_edge, RST_N rising at release, BS settling 40 ns after each strobe edge.

    SWAP and DONE rise 15 ns after their CLK edges, and DOUT holds `word`
    from DONE on (the fast window of the bits when no word is given).
    """
    edges_before = int(np.ceil((release - first_edge) / PERIOD))
    stop = first_edge + (edges_before + len(bits) + 1) * PERIOD
    time = np.linspace(0, stop, int(stop / PERIOD * steps) * 4 + 1)
    phase = ((time - first_edge) % PERIOD) / PERIOD
    clk = np.where((time >= first_edge) & (phase < 0.5), VDDD, 0.0)
    rst_n = np.where(time >= release, VDDD, 0.0)
    strobe0 = first_edge + edges_before * PERIOD
    cycle = np.floor((time - strobe0 - 40e-9) / PERIOD).astype(int)
    bs = np.array([VDDD * bits[c] if 0 <= c < len(bits) else 0.0 for c in cycle])
    swap = np.where(time >= strobe0 + swap_edge * PERIOD + 15e-9, VDDD, 0.0)
    half = np.where(swap > 0, 1, 0)
    if word is None and len(bits) == 128:
        word = convert_post.window_word(bits, convert_post.cycle_weights(128, swap_edge))
    done_at = strobe0 + done_edge * PERIOD + 15e-9
    done = np.where((time >= done_at) & (time < done_at + PERIOD), VDDD, 0.0)
    wave = {
        "time": time, "clk": clk, "rst_n": rst_n, "swap": swap, "bs": bs,
        # group A is low while SWAP is low, so V_BEH is BB then, and BA once swapped
        "ba": np.where(half, vbeh[1], vbeh[1] - 0.05), "bb": np.where(half, vbeh[0] - 0.05, vbeh[0]),
        "x": np.where(half, x[1], x[0]), "out1": 1.65 + 0.3 * np.sin(time * 1e5), "vref": np.full_like(time, 1.65),
        "done": done, "word": np.where(time >= done_at, float(word or 0), 0.0),
    }
    wave["ta"] = wave["ba"] + drop[0] * (1 - half)
    wave["tb"] = wave["bb"] + drop[1] * half
    return wave


def write_wave(path, wave):
    names = ["time", *convert_post.COLUMNS]
    rows = np.column_stack([wave[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n"
    path.write_text(text)


def run_main(tmp_path, monkeypatch, capsys, wave):
    write_wave(tmp_path / convert_post.WAVE_FILE, wave)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    status = convert_post.main()
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# ----------------------------------------------------------------------------
# Bits and window
# ----------------------------------------------------------------------------

def test_bits_are_read_from_the_right_cycles():
    bits = [1, 0, 0, 1, 1, 1, 0, 1] * 16
    wave = synthetic_wave(bits)
    edges = convert_post.conversion_edges(wave)
    assert len(edges) == 129
    assert edges[0] == pytest.approx(25e-6, abs=PERIOD / 50)
    assert convert_post.sample_bits(wave, edges) == bits


def test_bits_in_reverse_order():
    bits = ([1] * 40 + [0] * 88)[::-1]
    wave = synthetic_wave(bits)
    assert convert_post.sample_bits(wave, convert_post.conversion_edges(wave)) == bits


def test_fast_window_shape():
    window = convert_post.fast_window()
    assert len(window) == 126
    assert window.sum() == 1 << 16
    assert list(window[:4]) == [1, 3, 6, 10]
    assert list(window[61:65]) == [1023, 1024, 1024, 1023]
    assert list(window) == list(window[::-1])


def test_window_is_centred_on_the_swap_edge():
    weights = convert_post.cycle_weights(128, 64)
    assert weights[0] == 0 and weights[127] == 0
    assert weights[1] == 1 and weights[126] == 1
    assert weights[63] == 1024 and weights[64] == 1024
    assert convert_post.cycle_weights(128, 63)[0] == 1
    with pytest.raises(convert_post.WaveError, match="does not fit"):
        convert_post.cycle_weights(128, 66)


def test_word_of_single_bits():
    weights = convert_post.cycle_weights(128, 64)
    first = [0] * 128
    first[1] = 1
    assert convert_post.window_word(first, weights) == 256
    middle = [0] * 128
    middle[64] = 1
    assert convert_post.window_word(middle, weights) == 1024 << 8
    second = [0] * 128
    second[2] = 1
    assert convert_post.window_word(second, weights) == 3 << 8


def test_word_saturates_at_full_scale():
    assert convert_post.window_word([1] * 128, convert_post.cycle_weights(128, 64)) == (1 << 24) - 1


def test_swap_edge_is_found_in_both_halves():
    bits = [0, 1] * 64
    for index in (63, 64):
        wave = synthetic_wave(bits, swap_edge=index)
        assert convert_post.swap_edge(wave, convert_post.conversion_edges(wave)) == index


def test_missing_swap_is_an_error():
    wave = synthetic_wave([0, 1] * 64)
    wave["swap"] = np.zeros_like(wave["time"])
    with pytest.raises(convert_post.WaveError, match="SWAP never rises"):
        convert_post.swap_edge(wave, convert_post.conversion_edges(wave))


# ----------------------------------------------------------------------------
# Decimator word
# ----------------------------------------------------------------------------

def test_first_word_is_read_while_done_is_high():
    wave = synthetic_wave([0, 1] * 64, word=0x654321)
    word, when = convert_post.first_word(wave, 22e-6)
    assert word == 0x654321
    assert when == pytest.approx(25e-6 + 127 * PERIOD + 15e-9, abs=PERIOD / 50)


def test_second_word_is_not_taken():
    wave = synthetic_wave([0, 1] * 64, word=1000, done_edge=100)
    later = wave["time"] >= 25e-6 + 120 * PERIOD
    wave["done"] = np.where(later & (wave["time"] < 25e-6 + 121 * PERIOD), VDDD, wave["done"])
    wave["word"] = np.where(later, 2000.0, wave["word"])
    assert convert_post.first_word(wave, 22e-6)[0] == 1000


def test_missing_done_is_an_error():
    wave = synthetic_wave([0, 1] * 64)
    wave["done"] = np.zeros_like(wave["time"])
    with pytest.raises(convert_post.WaveError, match="DONE never rises"):
        convert_post.first_word(wave, 22e-6)


def test_word_that_moves_under_done_is_an_error():
    wave = synthetic_wave([0, 1] * 64, word=1000)
    wave["word"] = np.where(wave["time"] > 25e-6 + 127.5 * PERIOD, 1001.0, wave["word"])
    with pytest.raises(convert_post.WaveError, match="changes"):
        convert_post.first_word(wave, 22e-6)


def test_fractional_word_is_an_error():
    wave = synthetic_wave([0, 1] * 64, word=1000)
    wave["word"] = np.where(wave["word"] > 0, 1000.5, 0.0)
    with pytest.raises(convert_post.WaveError, match="whole word"):
        convert_post.first_word(wave, 22e-6)


# ----------------------------------------------------------------------------
# Reference from the front end
# ----------------------------------------------------------------------------

def weights_at(wave):
    edges = convert_post.conversion_edges(wave)
    return edges, convert_post.cycle_weights(128, convert_post.swap_edge(wave, edges))


def test_operating_point_ratio():
    # X = 0.7/0.05 = 14 in both halves gives mu = 1 - 14/27
    wave = synthetic_wave([0, 1] * 64)
    edges, weights = weights_at(wave)
    assert convert_post.operating_point_mu(wave, edges, LINEAR, weights) == pytest.approx(1 - 14 / 27, abs=1e-6)


def test_operating_point_ignores_x():
    # a kick or an offset on X must not move the reference
    wave = synthetic_wave([0, 1] * 64, x=(0.5, 0.9))
    edges, weights = weights_at(wave)
    assert convert_post.operating_point_mu(wave, edges, LINEAR, weights) == pytest.approx(1 - 14 / 27, abs=1e-6)


# SWAP lags its CLK edge by 15 ns, which moves the two-halves cases by 4e-5.
def test_operating_point_takes_each_half_from_its_own_group():
    # group A low in the first half (drop 0.05), group B in the second (drop 0.1)
    wave = synthetic_wave([0, 1] * 64, drop=(0.05, 0.1))
    edges, weights = weights_at(wave)
    expected = LINEAR.mu_from_x(0.7 / 0.075)
    assert convert_post.operating_point_mu(wave, edges, LINEAR, weights) == pytest.approx(expected, abs=1e-4)
    swapped = synthetic_wave([0, 1] * 64, drop=(0.1, 0.05))
    assert convert_post.operating_point_mu(swapped, edges, LINEAR, weights) == pytest.approx(expected, abs=1e-4)


def test_operating_point_takes_v_beh_from_the_high_group():
    # V_BEH 0.68 before the swap and 0.72 after; the low group sits 50 mV lower in each half
    wave = synthetic_wave([0, 1] * 64, vbeh=(0.68, 0.72))
    edges, weights = weights_at(wave)
    expected = LINEAR.mu_from_x(0.70 / 0.05)
    assert convert_post.operating_point_mu(wave, edges, LINEAR, weights) == pytest.approx(expected, abs=1e-4)
    reversed_wave = synthetic_wave([0, 1] * 64, vbeh=(0.72, 0.68))
    assert convert_post.operating_point_mu(reversed_wave, edges, LINEAR, weights) == pytest.approx(expected, abs=1e-4)
    low_side = synthetic_wave([0, 1] * 64, vbeh=(0.65, 0.65))
    assert convert_post.operating_point_mu(low_side, edges, LINEAR, weights) == pytest.approx(LINEAR.mu_from_x(13.0), abs=1e-6)


def test_operating_point_follows_the_window():
    # the drop steps up in the cycles that the window leaves out, which must not count
    wave = synthetic_wave([0, 1] * 64)
    edges, weights = weights_at(wave)
    outside = (wave["time"] < edges[1]) | (wave["time"] > edges[127])
    wave["ta"] = np.where(outside, wave["ta"] + 0.05, wave["ta"])
    wave["tb"] = np.where(outside, wave["tb"] + 0.05, wave["tb"])
    assert convert_post.operating_point_mu(wave, edges, LINEAR, weights) == pytest.approx(1 - 14 / 27, abs=1e-6)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    status, out, _ = run_main(tmp_path, monkeypatch, capsys, synthetic_wave([1, 0] * 64))
    assert status == 0
    assert "count = 64" in out
    assert f"word = {1 << 23}" in out
    assert "mu = 0.500000" in out
    assert "done_cycle = 127" in out
    assert "error_c = " in out and "readout_error_c = " in out
    assert (tmp_path / "bits.txt").read_text().strip() == "10" * 64


def test_main_reads_mu_from_the_word(tmp_path, monkeypatch, capsys):
    # ones in the cycles 1 to 63 before the swap: half the window, on one side
    bits = [0] + [1] * 63 + [0] * 64
    status, out, _ = run_main(tmp_path, monkeypatch, capsys, synthetic_wave(bits))
    assert status == 0
    assert "mu = 0.500000" in out
    assert "count = 63" in out


def test_main_fails_when_the_word_is_not_the_window_of_the_bits(tmp_path, monkeypatch, capsys):
    bits = [1, 0] * 64
    wave = synthetic_wave(bits, word=convert_post.window_word(bits, convert_post.cycle_weights(128, 63)) + 256)
    status, _, err = run_main(tmp_path, monkeypatch, capsys, wave)
    assert status == 1
    assert "fast window" in err


def test_main_fails_without_done(tmp_path, monkeypatch, capsys):
    wave = synthetic_wave([1, 0] * 64)
    wave["done"] = np.zeros_like(wave["time"])
    status, _, err = run_main(tmp_path, monkeypatch, capsys, wave)
    assert status == 1
    assert "DONE" in err


def test_main_fails_without_a_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    assert convert_post.main() == 1
    assert "no waveform" in capsys.readouterr().err


def test_main_fails_without_a_temperature(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert convert_post.main() == 1


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("column", ["x", "word", "done"])
def test_missing_column_is_an_error(tmp_path, column):
    path = tmp_path / "w.txt"
    names = ["time", *[n for n in convert_post.COLUMNS if n != column]]
    path.write_text(" ".join(names) + "\n" + "0 " * len(names) + "\n")
    with pytest.raises(convert_post.WaveError, match=column):
        convert_post.read_wave(path)


def test_garbled_number_is_an_error(tmp_path):
    path = tmp_path / "w.txt"
    names = ["time", *convert_post.COLUMNS]
    rows = ["0 " * len(names)] * 20 + ["1 nan? " + "0 " * (len(names) - 2)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(convert_post.WaveError):
        convert_post.read_wave(path)


def test_short_run_is_an_error():
    wave = synthetic_wave([1, 0] * 32)
    with pytest.raises(convert_post.WaveError, match="edges"):
        convert_post.conversion_edges(wave)


def test_second_reset_is_an_error():
    wave = synthetic_wave([1, 0] * 64)
    wave["rst_n"] = np.where((wave["time"] > 400e-6) & (wave["time"] < 410e-6), 0.0, wave["rst_n"])
    with pytest.raises(convert_post.WaveError, match="RST_N"):
        convert_post.conversion_edges(wave)
