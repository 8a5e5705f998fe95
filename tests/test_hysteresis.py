# ------------------------------------------------------------------------------
# test_hysteresis.py      known answers for the return search and power-up
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from hysteresis.bench import SIDES, drift_limit, largest_drift, settle_cycles
from hysteresis.powerup import latest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MONITOR = CASES / "hysteresis_monitor.spice"
IMAGE = ROOT / "build" / "deglitch_cosim.vvp"
TYPICAL = {"SIGNOFF_VDD": "1.8", "SIGNOFF_VREF": "0.6", "SIGNOFF_FCLK": "10e6", "SIGNOFF_CORNER": "tt"}


def run_bench(tmp_path, module, monitor, netlist=CASES / "empty_cells.spice", environment=None, extra=()):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env |= TYPICAL if environment is None else environment
    done = subprocess.run([sys.executable, "-m", module, "--monitor", str(monitor),
                           "--header", str(CASES / "typical_header.spice"), "--netlist", str(netlist),
                           "--folder", str(tmp_path), *extra],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done, figures


def edited(tmp_path, old, new):
    text = MONITOR.read_text()
    assert old in text
    path = tmp_path / "monitor.spice"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Settings and worst-of picking
# ------------------------------------------------------------------------------

def test_nominal_widths_and_their_sign():
    uv, ov = SIDES
    assert 1000 * uv.width_nominal == pytest.approx(11.446, abs=0.001)
    assert 1000 * ov.width_nominal == pytest.approx(13.636, abs=0.001)
    assert uv.width(0.95, 0.9614) > 0 > uv.width(0.9614, 0.95)
    assert ov.width(1.05, 1.0364) > 0 > ov.width(1.0364, 1.05)


def test_settle_cycles_from_the_lag():
    # 40 ns x ln(70 mV / 10 uV) = 354 ns, plus the 30 ns step delay
    assert settle_cycles(0.070, 100e-9) == 4
    assert settle_cycles(0.070, 100e-9, lag=80e-9) == 8


def test_drift_limit_leaves_the_settled_error():
    # a change of 112 uV over a 100 ns cycle leaves 10 uV at a 40 ns lag
    assert drift_limit(100e-9) == pytest.approx(111.8e-6, rel=0.001)
    assert drift_limit(100e-9, lag=80e-9) == pytest.approx(24.9e-6, rel=0.001)


def test_largest_drift_in_both_orders():
    assert largest_drift([3e-6, -8e-6]) == -8e-6
    assert largest_drift([-8e-6, 3e-6]) == -8e-6
    assert largest_drift([2e-6, 5e-6]) == 5e-6
    assert largest_drift([5e-6, 2e-6]) == 5e-6
    assert largest_drift([]) == 0.0


def test_latest_rise_in_both_orders():
    early, late = ("rail955_uv0_ov0", 9.6), ("rail1045_uv1_ov1", 10.4)
    assert latest([early, late]) == late
    assert latest([late, early]) == late


# ------------------------------------------------------------------------------
# Return search on the behavioural monitor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [0.003, -0.003])
def test_known_thresholds(tmp_path, offset):
    monitor = edited(tmp_path, ".param offset=3m lag=10n", f".param offset={offset} lag=10n")
    done, figures = run_bench(tmp_path, "hysteresis", monitor)
    assert done.returncode == 0, done.stderr
    level = 0.6 + offset
    expected = {"uv_trip_v": level * 133 / 84, "uv_return_v": level * 133 / 83,
                "ov_trip_v": level * 133 / 76, "ov_return_v": level * 133 / 77}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.00015), name
    assert figures["uv_width_mv"] == pytest.approx(1000 * level * 133 * (1 / 83 - 1 / 84), abs=0.25)
    assert figures["ov_width_mv"] == pytest.approx(1000 * level * 133 * (1 / 76 - 1 / 77), abs=0.25)
    assert figures["uv_return_error_pct"] == pytest.approx(100 * (level / 0.6 - 1), abs=0.02)
    assert figures["ov_return_error_pct"] == pytest.approx(100 * (level / 0.6 - 1), abs=0.02)
    assert abs(figures["uv_width_error_pct"]) < 3 and abs(figures["ov_width_error_pct"]) < 3


def test_unsettled_held_input_fails(tmp_path):
    monitor = edited(tmp_path, ".param offset=3m lag=10n", ".param offset=3m lag=60n")
    done, figures = run_bench(tmp_path, "hysteresis", monitor)
    assert done.returncode != 0
    assert "held input moved" in done.stderr
    assert not figures


def test_select_stuck_on_trip_node_fails(tmp_path):
    monitor = edited(tmp_path, "buv_sel  uv_select  vss   v = v(vdd) *", "buv_sel  uv_select  vss   v = 0 *")
    done, figures = run_bench(tmp_path, "hysteresis", monitor)
    assert done.returncode != 0
    assert re.search(r"uv_select (did not start on the return node|does not follow above_uv)", done.stderr)
    assert not figures


def test_missing_vector_fails(tmp_path):
    text = MONITOR.read_text().replace("uv_select", "uv_pick")
    monitor = tmp_path / "monitor.spice"
    monitor.write_text(text)
    done, figures = run_bench(tmp_path, "hysteresis", monitor)
    assert done.returncode != 0
    assert "v(xmon.uv_select)" in done.stderr
    assert not figures


def test_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "cells.spice"
    garbled.write_text("xgarbled a b nosuchcell\n.subckt broken a\n")
    done, figures = run_bench(tmp_path, "hysteresis", MONITOR, netlist=garbled)
    assert done.returncode != 0
    assert "return search failed" in done.stderr
    assert not figures


def test_missing_corner_setting_fails(tmp_path):
    done, figures = run_bench(tmp_path, "hysteresis", MONITOR, environment={"SIGNOFF_VDD": "1.8"})
    assert done.returncode != 0
    assert "SIGNOFF_VREF" in done.stderr
    assert not figures


# ------------------------------------------------------------------------------
# Power-up on the behavioural monitor
# ------------------------------------------------------------------------------

def run_powerup(tmp_path, monitor, image=IMAGE):
    return run_bench(tmp_path, "hysteresis.powerup", monitor, extra=("--image", str(image)))


@pytest.mark.skipif(not IMAGE.is_file(), reason="needs make rtl")
def test_powerup_known_cycles(tmp_path):
    # reset ends after two cycles; the eighth in-window sample is taken at the
    # clk_logic edge of 960.5 ns, and the bridges and filter add 0.25 ns
    done, figures = run_powerup(tmp_path, MONITOR)
    assert done.returncode == 0, done.stderr
    cases = [name for name in figures if re.fullmatch(r"rail\d+_uv[01]_ov[01]_cycles", name)]
    assert len(cases) == 8
    assert figures["powerup_cycles"] == pytest.approx(9.608, abs=0.01)


@pytest.mark.skipif(not IMAGE.is_file(), reason="needs make rtl")
def test_powerup_flag_held_by_its_select_fails(tmp_path):
    # selects that ignore the filter's reset keep a wrongly started OV flag
    monitor = edited(tmp_path, "* (1 + tanh((v(rst_n) - 0.5 * v(vdd)) / 10m)) *", "* 2 *")
    done, figures = run_powerup(tmp_path, monitor)
    assert done.returncode == 0, done.stderr
    assert "rail1045_uv0_ov1: PGOOD had not risen" in done.stderr
    assert figures["rail1045_uv0_ov1_cycles"] == pytest.approx(14.0, abs=0.01)
    assert figures["rail1045_uv0_ov0_cycles"] == pytest.approx(9.608, abs=0.01)
    assert figures["powerup_cycles"] == pytest.approx(14.0, abs=0.01)


@pytest.mark.skipif(not IMAGE.is_file(), reason="needs make rtl")
def test_powerup_latch_not_forced_fails(tmp_path):
    monitor = edited(tmp_path, "suv_f    uv_decision   above_uv    clk_in  vss  write",
                     "ruv_f    uv_decision   above_uv    1k")
    done, figures = run_powerup(tmp_path, monitor)
    assert done.returncode != 0
    assert "not the forced" in done.stderr
    assert not figures


def test_powerup_missing_image_fails(tmp_path):
    done, figures = run_powerup(tmp_path, MONITOR, image=tmp_path / "none.vvp")
    assert done.returncode != 0
    assert "missing input file" in done.stderr
    assert not figures
