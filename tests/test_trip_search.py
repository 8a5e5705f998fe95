# ------------------------------------------------------------------------------
# test_trip_search.py     known answers for the trip search
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from trip.waves import crossing
from trip.search import SearchError, bisect, bisect_near, drive_together, error_pct, larger_shift, narrow
from trip.bench import Run, check_edge_inside, timing_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
UV_RATIO, OV_RATIO = 84 / 133, 76 / 133
TYPICAL = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "0.6", "SIGNOFF_FCLK": "10e6"}


# ------------------------------------------------------------------------------
# Bisection
# ------------------------------------------------------------------------------

def test_bisect_finds_threshold():
    found = bisect(lambda level: level > 0.95372, 0.93, 0.97, 0.0002)
    assert abs(found.level - 0.95372) <= 0.0001
    assert found.high - found.low <= 0.0002


def test_bisect_refuses_inverted_decisions():
    with pytest.raises(SearchError, match="low end"):
        bisect(lambda level: level < 0.95, 0.93, 0.97, 0.0002)


def test_bisect_refuses_trip_outside_bracket():
    with pytest.raises(SearchError, match="high end"):
        bisect(lambda level: level > 0.98, 0.93, 0.97, 0.0002)
    with pytest.raises(SearchError, match="low end"):
        bisect(lambda level: level > 0.92, 0.93, 0.97, 0.0002)


class Counted:
    """A comparator at a set threshold that counts its decisions."""

    def __init__(self, threshold, inverted=False):
        self.threshold, self.inverted, self.calls = threshold, inverted, 0

    def __call__(self, level):
        self.calls += 1
        return (level < self.threshold) if self.inverted else (level > self.threshold)


def test_bisect_near_inside_narrow_bracket():
    decide = Counted(1.0503)
    found = bisect_near(decide, 1.0500, 0.0015, 0.0002, 0.008)
    assert abs(found.level - 1.0503) <= 0.0001
    assert decide.calls == 4


@pytest.mark.parametrize("threshold", [1.0550, 1.0450])
def test_bisect_near_widens_on_either_side(threshold):
    decide = Counted(threshold)
    found = bisect_near(decide, 1.0500, 0.0015, 0.0002, 0.008)
    assert abs(found.level - threshold) <= 0.0001
    assert decide.calls > 6


def test_bisect_near_trip_at_narrow_end_is_checked():
    decide = Counted(1.04855)
    found = bisect_near(decide, 1.0500, 0.0015, 0.0002, 0.008)
    assert abs(found.level - 1.04855) <= 0.0001
    assert decide.calls == 5


def test_bisect_near_refuses_trip_beyond_fallback():
    with pytest.raises(SearchError, match="high end"):
        bisect_near(Counted(1.07), 1.05, 0.0015, 0.0002, 0.008)
    with pytest.raises(SearchError, match="low end"):
        bisect_near(Counted(1.03), 1.05, 0.0015, 0.0002, 0.008)


@pytest.mark.parametrize("threshold", [1.0501, 1.0499])
def test_bisect_near_refuses_inverted_decisions(threshold):
    with pytest.raises(SearchError, match="end of the bracket"):
        bisect_near(Counted(threshold, inverted=True), 1.05, 0.0015, 0.0002, 0.008)


def joint(thresholds, halves=(0.0015, 0.0012), fallbacks=(0.008, 0.0064)):
    """Two narrow searches in the same runs; returns their trips and the number of runs."""
    centres, calls = (1.05, 0.84), []

    def decide_all(levels):
        calls.append(tuple(levels))
        return [level > threshold for level, threshold in zip(levels, thresholds)]

    searches = [narrow(centre, half, 0.0002 * half / halves[0], fallback)
                for centre, half, fallback in zip(centres, halves, fallbacks)]
    return drive_together(searches, decide_all, hold=lambda trip: trip.level), calls


def test_joint_search_finds_both_thresholds():
    (first, second), calls = joint((1.0503, 0.8397))
    assert first.level == pytest.approx(1.0503, abs=0.0001)
    assert second.level == pytest.approx(0.8397, abs=0.00008)
    assert len(calls) == 4


@pytest.mark.parametrize("thresholds", [(1.0550, 0.8397), (1.0503, 0.8350)])
def test_joint_search_holds_the_finished_side(thresholds):
    (first, second), calls = joint(thresholds)
    assert first.level == pytest.approx(thresholds[0], abs=0.0001)
    assert second.level == pytest.approx(thresholds[1], abs=0.00008)
    longer = 0 if thresholds[0] == 1.0550 else 1
    shorter = 1 - longer
    finished = [trip.level for trip in (first, second)][shorter]
    # once its search ends, the shorter side keeps its found level while the other goes on
    assert calls[-1][shorter] == finished
    assert len(calls) > 6


def test_joint_search_refuses_a_short_answer():
    searches = [narrow(1.05, 0.0015, 0.0002, 0.008), narrow(0.84, 0.0012, 0.00016, 0.0064)]
    with pytest.raises(SearchError, match="1 decisions for 2 searches"):
        drive_together(searches, lambda levels: [True], hold=lambda trip: trip.level)


def test_timing_run_nearest_overdrive_in_both_orders():
    near = Run(0.9512, True, 0.3e-9, 1.7e-9)
    far = Run(0.9530, True, 0.3e-9, 1.5e-9)
    below = Run(0.9500, False, 0.3e-9, 1.9e-9)
    for runs in ([near, far, below], [below, far, near]):
        assert timing_run(runs, 0.9502, 0.001) is near
    with pytest.raises(SearchError, match="no run"):
        timing_run([below], 0.9502, 0.001)


def test_larger_shift_in_both_orders():
    assert larger_shift(1.2, -3.4) == -3.4
    assert larger_shift(-3.4, 1.2) == -3.4
    assert larger_shift(2.5, 0.7) == 2.5
    assert larger_shift(0.7, 2.5) == 2.5


def test_edge_after_decision_is_refused():
    check_edge_inside("uv", 4.6e-9, 4.3e-9)
    with pytest.raises(SearchError, match="before the supply edge at 4.60 ns"):
        check_edge_inside("uv", 4.3e-9, 4.6e-9)


def test_error_pct_sign_and_scale():
    assert error_pct(0.969, 0.95) == pytest.approx(2.0)
    assert error_pct(1.029, 1.05) == pytest.approx(-2.0)


def test_crossing_direction_and_place():
    time = np.linspace(0, 10e-9, 101)
    wave = np.where(time < 5e-9, 1.8 * time / 5e-9, 1.8 - 1.8 * (time - 5e-9) / 5e-9)
    assert crossing(time, wave, 0.9, 0, falling=False) == pytest.approx(2.5e-9)
    assert crossing(time, wave, 0.9, 0, falling=True) == pytest.approx(7.5e-9)
    assert crossing(time, wave, 0.9, 8e-9, falling=True) is None


# ------------------------------------------------------------------------------
# Whole search on the behavioural monitor
# ------------------------------------------------------------------------------

def run_search(tmp_path, monitor, netlist=CASES / "empty_cells.spice", environment=None):
    settings = {**TYPICAL, "SIGNOFF_CORNER": "tt"}
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= settings if environment is None else environment
    done = subprocess.run([sys.executable, "-m", "trip", "--positions", str(CASES / "edge_positions.toml"),
                           "--monitor", str(monitor), "--header",
                           str(CASES / "typical_header.spice"), "--netlist", str(netlist), "--folder", str(tmp_path)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def with_settings(tmp_path, offset, supply_gain):
    text = (CASES / "offset_monitor.spice").read_text()
    text = text.replace(".param offset=3m supply_gain=0.04", f".param offset={offset} supply_gain={supply_gain}")
    path = tmp_path / "monitor.spice"
    path.write_text(text)
    return path


@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_known_offset_in_both_polarities(tmp_path, offset):
    gain = 0.04 if offset > 0 else -0.04
    done, figures = run_search(tmp_path, with_settings(tmp_path, offset, gain))
    assert done.returncode == 0, done.stderr
    assert figures["uv_trip_v"] == pytest.approx((0.6 + offset) / UV_RATIO, abs=0.0002)
    assert figures["ov_trip_v"] == pytest.approx((0.6 + offset) / OV_RATIO, abs=0.0002)
    assert figures["uv_error_pct"] == pytest.approx(100 * ((0.6 + offset) / UV_RATIO - 0.95) / 0.95, abs=0.03)

    # supply term: gain x 50 mV above vdd on the rising edge only
    input_shift = 1000 * gain * 0.05
    assert figures["uv_supply_shift_mv"] == pytest.approx(input_shift / UV_RATIO, abs=0.3)
    assert figures["ov_supply_shift_mv"] == pytest.approx(input_shift / OV_RATIO, abs=0.3)
    assert abs(figures["uv_shift_falling_mv"]) < 0.3
    assert figures["wave_low_v"] == pytest.approx(1.75)

    # each side's runs start from the common source's level at the end of its settling run
    assert figures["uv_common_start_v"] == pytest.approx(0.6, abs=0.002)
    assert figures["ov_common_start_v"] == pytest.approx(0.6, abs=0.002)


def test_missing_waveform_fails(tmp_path):
    text = (CASES / "offset_monitor.spice").read_text().replace("uv_outp", "uv_out_p")
    path = tmp_path / "monitor.spice"
    path.write_text(text)
    done, figures = run_search(tmp_path, path)
    assert done.returncode != 0
    assert "uv_outp" in done.stderr
    assert not any(name.endswith(("_trip_v", "_pct", "_mv")) for name in figures)


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "cells.spice"
    garbled.write_text("xgarbled a b nosuchcell\n.subckt broken a\n")
    done, figures = run_search(tmp_path, CASES / "offset_monitor.spice", netlist=garbled)
    assert done.returncode != 0
    assert "trip search failed" in done.stderr
    assert not figures


def test_undecided_flag_fails(tmp_path):
    text = (CASES / "offset_monitor.spice").read_text()
    text = text.replace("bflag_uv above_uv vss   v = v(vdd) * 0.5 * (1 + tanh(v(uv_diff) / 1u))",
                        "bflag_uv above_uv vss   v = v(vdd) * 0.5")
    path = tmp_path / "monitor.spice"
    path.write_text(text)
    done, figures = run_search(tmp_path, path)
    assert done.returncode != 0
    assert "neither 0 nor 1" in done.stderr
    assert not figures


def test_missing_corner_setting_fails(tmp_path):
    done, figures = run_search(tmp_path, CASES / "offset_monitor.spice", environment={"SIGNOFF_VDD": "1.8"})
    assert done.returncode != 0
    assert "SIGNOFF_VREF" in done.stderr
    assert not figures


def test_garbled_edge_fractions_fail(tmp_path):
    settings = {**TYPICAL, "TRIP_EDGE_FRACTIONS": "0.2 half"}
    done, figures = run_search(tmp_path, CASES / "offset_monitor.spice", environment=settings)
    assert done.returncode != 0
    assert "TRIP_EDGE_FRACTIONS" in done.stderr
    assert not figures


def test_edge_sweep_reports_every_position(tmp_path):
    settings = {**TYPICAL, "TRIP_EDGE_FRACTIONS": "0.2 0.6"}
    done, figures = run_search(tmp_path, CASES / "offset_monitor.spice", environment=settings)
    assert done.returncode == 0, done.stderr
    for tag in ("at20", "at60"):
        assert figures[f"ov_shift_rising_{tag}_mv"] == pytest.approx(2.0 / OV_RATIO, abs=0.3)
    assert figures["ov_edge_rising_at60_ns"] > figures["ov_edge_rising_at20_ns"]


def test_corner_without_edge_positions_fails(tmp_path):
    settings = {**TYPICAL, "SIGNOFF_CORNER": "cold"}
    done, figures = run_search(tmp_path, CASES / "offset_monitor.spice", environment=settings)
    assert done.returncode != 0
    assert "no edge positions for corner 'cold'" in done.stderr
    assert not figures
