import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from model import parameters_from  # noqa: E402

from measure.transfer import MeasurementError  # noqa: E402

ATTENUATION = 0.95
VREFN = 0.343


def core_figures(pedestal, slope, curvature, offsets):
    """Core figures of a held voltage with a known curve, and the top plate that each offset gives."""
    figures = {"droop_v_per_ns": -2e-7}
    for interval, offset in offsets.items():
        held = pedestal + slope * interval + curvature * interval ** 2
        figures[f"held_{interval}ns_v"] = held
        figures[f"vrefn_{interval}ns_v"] = VREFN
        figures[f"top_{interval}ns_v"] = offset + ATTENUATION * (VREFN - held)
    return figures


# The 30 ns shot's top plate has leaked, which the model must not take.
CORE = core_figures(0.37, 0.015, 2e-6, {2: -0.2e-3, 16: -0.2e-3, 30: 1.9e-3})
DAC = {**{f"weight{bit}": 2.0 ** bit for bit in range(10)}, "attenuation": ATTENUATION, "sample_offset_mv": 0.05}
# Binary weights put codes 128 and 896 at shares 0.125 and 0.875 of the array: a threshold of
# 1.5 mV with every bit at VREFN that rises by 0.8 mV to every bit at VREFP.
COMPARATOR = {"threshold_128_mv": 1.6, "threshold_896_mv": 2.2}


# KNOWN CURVES
def test_pedestal_slope_and_curvature_of_a_known_curve():
    parameters = parameters_from(CORE, DAC, COMPARATOR)
    assert parameters["pedestal_v"] == pytest.approx(0.37, abs=1e-9)
    assert parameters["slope_v_per_ns"] == pytest.approx(0.015, abs=1e-10)
    assert parameters["curvature_v_per_ns2"] == pytest.approx(2e-6, abs=1e-11)
    assert parameters["droop_v_per_ns"] == pytest.approx(-2e-7)
    assert parameters["comp_offset_v"] == pytest.approx(1.5e-3)
    assert parameters["comp_offset_span_v"] == pytest.approx(0.8e-3)
    assert parameters["attenuation"] == ATTENUATION
    assert parameters["weight9"] == 512
    assert len(parameters) == 21


# COMPARATOR THRESHOLD ON THE DAC
def test_a_threshold_that_falls_with_the_code():
    parameters = parameters_from(CORE, DAC, {"threshold_128_mv": -0.2, "threshold_896_mv": -1.4})
    assert parameters["comp_offset_v"] == pytest.approx(0.0, abs=1e-9)
    assert parameters["comp_offset_span_v"] == pytest.approx(-1.6e-3)


def test_the_threshold_line_follows_the_measured_weights():
    dac = dict(DAC, weight9=520.0)
    parameters = parameters_from(CORE, dac, COMPARATOR)
    span = 0.6e-3 / ((520 + 256 + 128) / 1024 - 128 / 1024)
    assert parameters["comp_offset_span_v"] == pytest.approx(span)
    assert parameters["comp_offset_v"] == pytest.approx(1.6e-3 - span * 128 / 1024)


def test_a_missing_threshold_fails():
    with pytest.raises(KeyError):
        parameters_from(CORE, DAC, {"threshold_128_mv": 1.6})


def test_a_curve_that_bows_the_other_way():
    core = core_figures(0.35, 0.014, -1e-6, {2: 0.0, 16: 0.0, 30: 0.0})
    parameters = parameters_from(core, DAC, COMPARATOR)
    assert parameters["curvature_v_per_ns2"] == pytest.approx(-1e-6, abs=1e-11)
    assert parameters["slope_v_per_ns"] == pytest.approx(0.014, abs=1e-10)
    assert parameters["pedestal_v"] == pytest.approx(0.35, abs=1e-9)


def test_a_straight_line_has_no_curvature():
    core = core_figures(0.35, 0.014, 0.0, {2: 0.0, 16: 0.0, 30: 0.0})
    assert parameters_from(core, DAC, COMPARATOR)["curvature_v_per_ns2"] == pytest.approx(0, abs=1e-12)


# SAMPLING OFFSET FROM THE CORE
def test_sampling_offset_is_the_core_top_plate_less_the_ideal_share():
    assert parameters_from(CORE, DAC, COMPARATOR)["sample_offset_v"] == pytest.approx(-0.2e-3, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3)])
def test_sampling_offset_is_the_mean_of_the_2_and_16_ns_shots(first, second):
    core = core_figures(0.37, 0.015, 2e-6, {2: first, 16: second, 30: -5e-3})
    assert parameters_from(core, DAC, COMPARATOR)["sample_offset_v"] == pytest.approx(0.2e-3, abs=1e-9)


# SHOTS THAT MUST FAIL
@pytest.mark.parametrize("low, high", [("held_2ns_v", "held_16ns_v"), ("held_16ns_v", "held_30ns_v"),
                                       ("held_2ns_v", "held_30ns_v")])
def test_held_voltages_out_of_order_fail(low, high):
    swapped = {**CORE, low: CORE[high], high: CORE[low]}
    with pytest.raises(MeasurementError):
        parameters_from(swapped, DAC, COMPARATOR)


def test_two_equal_held_voltages_fail():
    with pytest.raises(MeasurementError):
        parameters_from({**CORE, "held_16ns_v": CORE["held_2ns_v"]}, DAC, COMPARATOR)


@pytest.mark.parametrize("name", ["held_16ns_v", "top_2ns_v", "vrefn_16ns_v", "droop_v_per_ns"])
def test_a_missing_core_figure_fails(name):
    core = {key: value for key, value in CORE.items() if key != name}
    with pytest.raises(KeyError):
        parameters_from(core, DAC, COMPARATOR)
