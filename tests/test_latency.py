# ------------------------------------------------------------------------------
# test_latency.py     tap crossings of the step bench
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from latency.bench import EVENTS, BenchError, tap_delays

TIME = np.linspace(0.0, 1000e-9, 10001)


def ramp(cross):
    """A rising difference through zero at `cross`, and its falling mirror."""
    return TIME - cross, cross - TIME


def differences(uv_tap, ov_tap, uv_return, ov_return):
    """Rising waves for the UV pairs and falling ones for OV, as a rail step up then down gives."""
    return [ramp(uv_tap)[0], ramp(ov_tap)[1], ramp(uv_return)[0], ramp(ov_return)[1]]


# UV reassert (rail rising) and OV reassert (rail falling), both starting at 100 ns
STARTS = [(100e-9, EVENTS[1]), (100e-9, EVENTS[3])]


def test_trip_pairs_without_hysteresis():
    delays = tap_delays(TIME, differences(300e-9, 400e-9, 500e-9, 600e-9), STARTS)
    assert delays["uv_reassert"] == pytest.approx(200e-9, abs=0.2e-9)
    assert delays["ov_reassert"] == pytest.approx(300e-9, abs=0.2e-9)


def test_return_pairs_with_hysteresis():
    delays = tap_delays(TIME, differences(300e-9, 400e-9, 500e-9, 600e-9), STARTS, hyst=True)
    assert delays["uv_reassert"] == pytest.approx(400e-9, abs=0.2e-9)
    assert delays["ov_reassert"] == pytest.approx(500e-9, abs=0.2e-9)


def test_deassert_keeps_the_trip_pair_with_hysteresis():
    starts = [(100e-9, EVENTS[0])]
    waves = [ramp(300e-9)[1], ramp(400e-9)[0], ramp(700e-9)[1], ramp(800e-9)[0]]
    assert tap_delays(TIME, waves, starts, hyst=True)["uv_deassert"] == pytest.approx(200e-9, abs=0.2e-9)


def test_pair_that_never_crosses_fails():
    waves = differences(300e-9, 400e-9, 500e-9, 600e-9)
    waves[2] = np.full_like(TIME, -1.0)
    with pytest.raises(BenchError, match="never crossed"):
        tap_delays(TIME, waves, STARTS, hyst=True)
