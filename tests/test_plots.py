# ============================================================================
# test_plots.py  Datasheet curves from small run folders
# ============================================================================

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from test_convert_post import synthetic_wave

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

PNG_LIMIT = 100_000


def test_table_is_sorted_by_temperature_in_either_order():
    temp, error = plots.read_error_table(CASES / "slow_cold_sample_1" / "accuracy.txt", "error_c")
    assert list(temp) == [-40, 25, 125]
    assert list(error) == [-0.8, 0.0, 1.1]
    temp, error = plots.read_error_table(CASES / "tt" / "accuracy.txt", "error_c")
    assert list(temp) == [-40, 25, 125]
    assert list(error) == [0.3, 0.0, -0.4]


def test_each_supply_is_its_own_curve():
    curves = plots.read_error_curves(CASES / "tt_supplies" / "accuracy.txt", "error_c")
    assert sorted(curves) == [2.5, 3.3, 3.6]
    temp, error = curves[2.5]
    assert list(temp) == [-40, 125]
    assert list(error) == [-0.2, -0.5]
    temp, error = curves[3.6]
    assert list(temp) == [-40, 125]
    assert list(error) == [0.05, 0.3]
    assert len(curves[3.3][0]) == 2


def test_table_without_supplies_is_one_curve():
    curves = plots.read_error_curves(CASES / "tt" / "accuracy.txt", "error_c")
    assert list(curves) == [None]
    assert list(curves[None][1]) == [0.3, 0.0, -0.4]


def test_one_curve_of_several_supplies_is_an_error():
    with pytest.raises(plots.PlotError, match="more than one supply"):
        plots.read_error_table(CASES / "tt_supplies" / "accuracy.txt", "error_c")


def test_supply_with_one_temperature_is_an_error(tmp_path):
    path = tmp_path / "accuracy.txt"
    path.write_text("vdd_v temp_c error_c\n2.5 -40 0.1\n3.3 -40 0.0\n3.3 125 0.2\n")
    with pytest.raises(plots.PlotError, match="2.5 V"):
        plots.read_error_curves(path, "error_c")


def test_corner_is_taken_from_the_folder():
    assert plots.corner_of(CASES / "slow_cold_sample_1" / "accuracy.txt") == "slow_cold"
    assert plots.corner_of(CASES / "tt" / "accuracy.txt") == "tt"
    assert plots.corner_of(Path("run/spec/x/fast_hot_sample_7/accuracy.txt")) == "fast_hot"
    assert plots.corner_of(Path("run/other/accuracy.txt")) is None


def test_missing_column_is_an_error(tmp_path):
    path = tmp_path / "accuracy.txt"
    path.write_text("temp_c  offset_c\n-40 0.1\n25 0\n125 0.2\n")
    with pytest.raises(plots.PlotError, match="error_c"):
        plots.read_error_table(path, "error_c")


def test_garbled_table_is_an_error(tmp_path):
    path = tmp_path / "accuracy.txt"
    path.write_text("temp_c  error_c\n-40 0.1\n25 zero\n125 0.2\n")
    with pytest.raises(plots.PlotError, match="not numbers"):
        plots.read_error_table(path, "error_c")
    path.write_text("temp_c  error_c\n-40 0.1\n25 nan\n125 0.2\n")
    with pytest.raises(plots.PlotError, match="finite"):
        plots.read_error_table(path, "error_c")


def test_no_tables_is_an_error(tmp_path):
    with pytest.raises(plots.PlotError, match="no accuracy.txt"):
        plots.find_tables([tmp_path], "accuracy.txt")


def test_accuracy_plot_is_small(tmp_path):
    tables = plots.find_tables([CASES], "accuracy.txt")
    assert len(tables) == 4
    out = tmp_path / "accuracy.png"
    assert plots.plot_accuracy(tables, "error_c", out) == 4
    assert 0 < out.stat().st_size < PNG_LIMIT


def test_conversion_plot_is_small(tmp_path):
    run = tmp_path / "spec" / "convert" / "tt_temp_25.0"
    run.mkdir(parents=True)
    wave = synthetic_wave([int(k % 3 == 0) for k in range(128)])
    wave["out2"] = wave["vref"] + 0.1 * np.cos(wave["time"] * 3e5)
    names = ["time", *plots.COLUMNS, "out2"]
    rows = np.column_stack([wave[name] for name in names])
    (run / plots.WAVE_FILE).write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows) + "\n")
    assert plots.main(["--convert", str(tmp_path), "--out", str(tmp_path / "doc")]) == 0
    png = tmp_path / "doc" / "escat_conversion.png"
    assert 0 < png.stat().st_size < PNG_LIMIT


def test_main_fails_without_a_wave(tmp_path, capsys):
    assert plots.main(["--convert", str(tmp_path), "--out", str(tmp_path / "doc")]) == 1
    assert "0 files" in capsys.readouterr().err


def test_error_table_with_a_comment_header(tmp_path):
    path = tmp_path / "model_accuracy_errors.txt"
    path.write_text("# temp_c  word  reading_c  error_c (model, precise mode, trimmed at 25 C)\n"
                    "    125  12068921   125.0823  -0.0582\n    -40   5035056   -39.8580    0.0597\n"
                    "     25   8718421    25.1052    0.0000\n")
    temp, error = plots.read_error_table(path, "error_c")
    assert list(temp) == [-40.0, 25.0, 125.0]
    assert list(error) == [0.0597, 0.0, -0.0582]
