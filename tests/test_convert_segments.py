# ============================================================================
# test_convert_segments.py  Segment sources and boundaries of the conversion
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "convert_segments.py"
SPEC = importlib.util.spec_from_file_location("convert_segments", PATH)
segments = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(segments)

PARAMS = {"tramp": 5e-6, "tclk": 10e-6, "tedge": 10e-9, "tstart": 45e-6, "tfirst": 55e-6,
          "trel": 52e-6, "tswap": 695e-6}


def test_numbers_with_suffixes():
    assert segments.number("10n") == pytest.approx(10e-9)
    assert segments.number("1.5meg") == pytest.approx(1.5e6)
    assert segments.number("0.25u") == pytest.approx(0.25e-6)
    with pytest.raises(segments.SegmentError):
        segments.number("ten")


def test_boundaries_fall_3_us_after_an_edge_every_20_cycles():
    points = segments.boundaries(PARAMS, 1341e-6)
    assert points[0] == 0 and points[-1] == 1341e-6
    assert points[1] == pytest.approx(58e-6)
    assert points[2] - points[1] == pytest.approx(200e-6)
    assert all(b > a for a, b in zip(points, points[1:]))


def test_clock_resumes_in_its_phase():
    # 3 us into a high half: the clock starts high and falls 2 us later
    high = segments.clock_source(PARAMS, 58e-6)
    assert high.startswith("Vclk clk_s 0 PULSE({vddd} 0 2e-06 ")
    # 7 us into a cycle, in the low half: the next rise comes 3 us later
    low = segments.clock_source(PARAMS, 62e-6)
    assert low.startswith("Vclk clk_s 0 PULSE(0 {vddd} 3e-06 ")


def test_a_boundary_on_an_edge_fails():
    with pytest.raises(segments.SegmentError, match="CLK edge"):
        segments.clock_source(PARAMS, 55e-6 + 5e-9)
    with pytest.raises(segments.SegmentError, match="Vswap"):
        segments.step_source("Vswap", "swap_s", "{vddd}", 695e-6, 10e-9, 695e-6 + 5e-9)
    with pytest.raises(segments.SegmentError, match="ramp"):
        segments.sources(PARAMS, 2e-6)


def test_steps_before_and_after_the_boundary():
    assert segments.step_source("Vrst", "rst_s", "{vddd}", 52e-6, 10e-9, 60e-6) == "Vrst rst_s 0 {vddd}"
    assert segments.step_source("Vrst", "rst_s", "{vddd}", 52e-6, 10e-9, 0.0) == \
        "Vrst rst_s 0 PWL(0 0 5.2e-05 0 5.201e-05 {vddd})"
