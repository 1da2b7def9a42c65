# ----------------------------------------------------------------------
# test_char_measure.py  Waveform measurements of the characteriser
# ----------------------------------------------------------------------
import pytest

from vorsa.char import measure
from vorsa.char.measure import Thresholds
from vorsa.errors import VorsaError

# Rising and falling edges whose crossings are exact in binary
TIMES = [0.0, 1.0, 2.0, 4.0]
RISING = [0.0, 0.25, 1.25, 1.25]
FALLING = [1.25, 1.25, 0.25, 0.25]

# Output ramps of 2 s between 1 s and 3 s on 1.2 V rails
RAMP_TIMES = [0.0, 1.0, 3.0, 4.0]
RAMP_UP = [0.0, 0.0, 1.2, 1.2]
RAMP_DOWN = [1.2, 1.2, 0.0, 0.0]


# ----------------------------------------------------------------------
# Thresholds
# ----------------------------------------------------------------------
@pytest.mark.parametrize("settings", [
    {"lower": 0.8, "upper": 0.2},
    {"lower": 0.5, "upper": 0.5},
    {"lower": 0.0},
    {"upper": 1.0},
    {"input": 0.0},
    {"input": 1.0},
    {"output": 0.0},
    {"output": 1.0},
])
def test_thresholds_out_of_order(settings):
    with pytest.raises(VorsaError, match="out of order"):
        Thresholds(**settings)


@pytest.mark.parametrize("derate", [0.0, -0.5, float("nan")])
def test_derate_not_positive(derate):
    with pytest.raises(VorsaError, match="derate"):
        Thresholds(derate=derate)


def test_thresholds_just_inside():
    Thresholds(input=0.001, output=0.999, lower=0.001, upper=0.999, derate=1e-9)


def test_ramp_of_20_80():
    assert Thresholds(lower=0.2, upper=0.8, derate=1.0).ramp(3e-9) == pytest.approx(3e-9 / 0.6, rel=1e-12)


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
def test_rising_crossing():
    assert measure.crossing(TIMES, RISING, 0.75, True) == 1.5


def test_falling_crossing():
    assert measure.crossing(TIMES, FALLING, 0.5, False) == 1.75


def test_level_just_reached():
    assert measure.crossing(TIMES, RISING, 1.25, True) == 2.0


def test_level_just_not_reached():
    assert measure.crossing(TIMES, RISING, 1.25 + 1e-9, True) is None


def test_wrong_sense_not_found():
    assert measure.crossing(TIMES, RISING, 0.75, False) is None


def test_start_just_before_crossing():
    assert measure.crossing(TIMES, RISING, 0.75, True, start=1.5 - 1e-12) == 1.5


def test_start_just_after_crossing():
    assert measure.crossing(TIMES, RISING, 0.75, True, start=1.5 + 1e-12) is None


def test_first_of_two_crossings():
    assert measure.crossing([0, 1, 2, 3], [0, 1, 0, 1], 0.5, True) == 0.5


def test_later_crossing_after_start():
    times, volts = [0, 1, 2, 3, 4, 5], [0, 1, 0, 0, 1, 1]
    assert measure.crossing(times, volts, 0.5, True, start=0.7) == 3.5


# ----------------------------------------------------------------------
# Output edges
# ----------------------------------------------------------------------
@pytest.mark.parametrize("volts, rising", [(RAMP_UP, True), (RAMP_DOWN, False)])
def test_output_edge(volts, rising):
    at, slew = measure.output_edge(RAMP_TIMES, volts, (0.0, 1.2), rising, 0.0, Thresholds(), "deck.sp")
    assert at == pytest.approx(2.0, abs=1e-12)
    assert slew == pytest.approx(1.2, abs=1e-12)


def test_output_edge_derated():
    thresholds = Thresholds(derate=0.5)
    _, slew = measure.output_edge(RAMP_TIMES, RAMP_UP, (0.0, 1.2), True, 0.0, thresholds, "deck.sp")
    assert slew == pytest.approx(2.4, abs=1e-12)


@pytest.mark.parametrize("volts, rising, share", [
    ([0.0, 0.0, 0.95, 0.95], True, "80%"),
    ([1.2, 1.2, 0.25, 0.25], False, "20%"),
])
def test_output_short_of_swing(volts, rising, share):
    with pytest.raises(VorsaError, match=f"deck.sp, input edge 1: output does not .* {share}"):
        measure.output_edge(RAMP_TIMES, volts, (0.0, 1.2), rising, 0.0, Thresholds(), "deck.sp, input edge 1")


def test_output_edge_on_empty_waveform():
    with pytest.raises(VorsaError, match="deck.sp"):
        measure.output_edge([], [], (0.0, 1.2), True, 0.0, Thresholds(), "deck.sp")


# ----------------------------------------------------------------------
# Charge
# ----------------------------------------------------------------------
def test_charge_of_constant():
    assert measure.charge([0, 1, 2, 3], [2, 2, 2, 2], 0.25, 2.5) == pytest.approx(4.5, rel=1e-12)


def test_charge_of_ramp():
    expected = (2.5 ** 2 - 0.25 ** 2) / 2
    assert measure.charge([0, 1, 2, 3], [0, 1, 2, 3], 0.25, 2.5) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("start, end", [(-1.0, 2.0), (1.0, 4.0), (2.0, 1.0), (1.0, 1.0)])
def test_charge_window_outside(start, end):
    with pytest.raises(VorsaError, match="outside the run"):
        measure.charge([0, 1, 2, 3], [2, 2, 2, 2], start, end)


@pytest.mark.parametrize("start, end", [(0.0, 3.0 + 0.9e-6 * 3), (-0.9e-6 * 3, 3.0)])
def test_charge_within_slack(start, end):
    assert measure.charge([0, 1, 2, 3], [2, 2, 2, 2], start, end) == pytest.approx(6.0, rel=1e-12)


@pytest.mark.parametrize("start, end", [(0.0, 3.0 + 1.1e-6 * 3), (-1.1e-6 * 3, 3.0)])
def test_charge_past_slack(start, end):
    with pytest.raises(VorsaError, match="outside the run"):
        measure.charge([0, 1, 2, 3], [2, 2, 2, 2], start, end)


def test_charge_of_empty_waveform():
    with pytest.raises(VorsaError):
        measure.charge([], [], 0.0, 1.0)


# ----------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------
@pytest.mark.parametrize("final", [1.2 - 0.011, 1.2 + 0.011])
def test_settled_inside_tolerance(final):
    assert measure.settled([0, 1], [0, final], 1.2, 1.2, 1.0, "deck.sp") == pytest.approx(final)


@pytest.mark.parametrize("final", [1.2 - 0.013, 1.2 + 0.013])
def test_settled_past_tolerance(final):
    with pytest.raises(VorsaError, match="deck.sp: .* not settled"):
        measure.settled([0, 1], [0, final], 1.2, 1.2, 1.0, "deck.sp")


def test_settled_after_run():
    with pytest.raises(VorsaError, match="deck.sp"):
        measure.settled([0, 1], [1.2, 1.2], 1.2, 1.2, 5.0, "deck.sp")


def test_settled_on_empty_waveform():
    with pytest.raises(VorsaError, match="deck.sp"):
        measure.settled([], [], 1.2, 1.2, 1.0, "deck.sp")


# ----------------------------------------------------------------------
# Worst values
# ----------------------------------------------------------------------
@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst(values):
    assert measure.worst(values) == 2.0


@pytest.mark.parametrize("values", [[(1.0, "a"), (3.0, "b")], [(3.0, "b"), (1.0, "a")]])
def test_worst_by_key(values):
    assert measure.worst(values, key=lambda pair: pair[0]) == (3.0, "b")


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_worst_by_reversed_key(values):
    assert measure.worst(values, key=lambda value: -value) == 1.0


def test_worst_of_nothing():
    with pytest.raises(VorsaError, match="nothing"):
        measure.worst(iter([]))
