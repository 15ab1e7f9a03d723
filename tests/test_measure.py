# ============================================================================
# test_measure.py  Waveform measurements on ramps and RC edges
# ============================================================================

import numpy as np
import pytest

from vaultflop.characterize import measure
from vaultflop.characterize.measure import MeasureError

VDD      = 3.3
TAU_RISE = 2e-9
TAU_FALL = 1e-9
EDGE_ON  = 1e-9            # input rises
EDGE_OFF = 21e-9           # input falls
STOP     = 41e-9
TIGHT    = 0.02


def ramp(start, stop, rising=True):
    time = np.linspace(0.0, 10e-9, 10001)
    values = VDD * np.clip((time - start) / (stop - start), 0.0, 1.0)
    return time, (values if rising else VDD - values)


def pulse():
    """An input pulse and an inverter output with unequal RC edges."""
    time = np.linspace(0.0, STOP, 400001)
    v_in = np.where((time >= EDGE_ON) & (time < EDGE_OFF), VDD, 0.0)
    fall = VDD * np.exp(-np.clip(time - EDGE_ON, 0.0, None) / TAU_FALL)
    low = VDD * np.exp(-(EDGE_OFF - EDGE_ON) / TAU_FALL)
    rise = VDD - (VDD - low) * np.exp(-np.clip(time - EDGE_OFF, 0.0, None) / TAU_RISE)
    v_out = np.where(time < EDGE_OFF, fall, rise)
    return time, v_in, v_out


# ----------------------------------------------------------------------------
# Linear ramp
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rising", [True, False])
def test_ramp_crossing_and_slew(rising):
    direction = "rise" if rising else "fall"
    time, values = ramp(2e-9, 6e-9, rising)
    assert measure.crossing(time, values, VDD / 2, direction) == pytest.approx(4e-9, rel=TIGHT)
    assert measure.slew(time, values, VDD, direction) == pytest.approx(0.6 * 4e-9, rel=TIGHT)


def test_ramp_delay():
    time, v_in = ramp(2e-9, 3e-9)
    _, v_out = ramp(4e-9, 8e-9, rising=False)
    assert measure.delay(time, v_in, v_out, VDD, "rise", "fall") == pytest.approx(3.5e-9, rel=TIGHT)


def test_crossing_honours_after():
    time, values = ramp(2e-9, 6e-9)
    with pytest.raises(MeasureError):
        measure.crossing(time, values, VDD / 2, "rise", after=5e-9)


@pytest.mark.parametrize("direction", ["rise", "fall"])
def test_flat_waveform_has_no_crossing(direction):
    time = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(MeasureError):
        measure.crossing(time, np.full_like(time, VDD), VDD / 2, direction)
    with pytest.raises(MeasureError):
        measure.slew(time, np.zeros_like(time), VDD, direction)


def test_wrong_direction_has_no_crossing():
    time, values = ramp(2e-9, 6e-9)
    with pytest.raises(MeasureError):
        measure.slew(time, values, VDD, "fall")


# ----------------------------------------------------------------------------
# RC edges
# ----------------------------------------------------------------------------
# The fall is twice as fast as the rise, so a swap of the two fails.

def test_rc_fall_delay_and_slew():
    time, v_in, v_out = pulse()
    assert measure.delay(time, v_in, v_out, VDD, "rise", "fall") == pytest.approx(np.log(2) * TAU_FALL, rel=TIGHT)
    assert measure.slew(time, v_out, VDD, "fall") == pytest.approx(np.log(4) * TAU_FALL, rel=TIGHT)


def test_rc_rise_delay_and_slew():
    time, v_in, v_out = pulse()
    after = EDGE_OFF - 1e-12
    assert measure.delay(time, v_in, v_out, VDD, "fall", "rise", after) == pytest.approx(np.log(2) * TAU_RISE, rel=TIGHT)
    assert measure.slew(time, v_out, VDD, "rise", after) == pytest.approx(np.log(4) * TAU_RISE, rel=TIGHT)


def test_rc_settles_after_ln_100_tau():
    time, _, v_out = pulse()
    assert not measure.settled(time, v_out, 0.0, VDD, EDGE_ON + 4.4 * TAU_FALL)
    assert measure.settled(time, v_out, 0.0, VDD, EDGE_ON + 4.8 * TAU_FALL)
    assert not measure.settled(time, v_out, VDD, VDD, EDGE_OFF + 4.4 * TAU_RISE)
    assert measure.settled(time, v_out, VDD, VDD, EDGE_OFF + 4.8 * TAU_RISE)


# ----------------------------------------------------------------------------
# Integral
# ----------------------------------------------------------------------------

def test_integral_of_constant():
    time = np.linspace(0.0, 10e-9, 101)
    values = np.full_like(time, 2.0)
    assert measure.integral(time, values, 3e-9, 7e-9) == pytest.approx(8e-9, rel=1e-9)
    assert measure.integral(time, values, 3.25e-9, 7.55e-9) == pytest.approx(8.6e-9, rel=1e-9)


@pytest.mark.parametrize("start, stop", [(5e-9, 12e-9), (-1e-9, 5e-9), (7e-9, 3e-9), (4e-9, 4e-9)])
def test_integral_outside_run(start, stop):
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.integral(time, np.ones_like(time), start, stop)
