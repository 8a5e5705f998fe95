# ------------------------------------------------------------------------------
# test_deglitch_cosim.py    filters in ngspice through d_cosim
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL   = ROOT / "rtl"

# ------------------------------------------------------------------------------
# Expected timing of the smoke decks
# ------------------------------------------------------------------------------

# Sample k is taken where the clock crosses 0.9 V, 50.5 ns + k x 100 ns.
# PGOOD then follows after the adc_bridge (0.1 ns), d_cosim (0.1 ns) and half
# of the dac_bridge edge (0.05 ns).
FIRST_SAMPLE_NS = 50.5
PERIOD_NS       = 100.0
BRIDGE_NS       = 0.25
TOLERANCE_NS    = 1.5

ASSERT_SAMPLE   = 9     # 8th in-window sample after reset (k = 2 to 9)
DEASSERT_SAMPLE = 18    # 4th out-of-window sample (k = 15 to 18)
EXPECTED_EDGES  = 20

# Two-channel deck: channel 2's pulses of k = 3 to 17 are gated, rst2_n rises
# with the fourth (k = 6), whose decision is channel 2's first sample, so
# pgood2 rises on sample k = 13. en2 falls through 0.9 V at 1720.5 ns.
FIRST_PULSE_NS  = 1.5
RELEASE_CYCLE   = 6
ASSERT_SAMPLE_2 = 13
EN2_FALL_NS     = 1720.5
GATED_PULSES    = 15

# A missing or unreadable image makes ngspice wait forever, so the run is
# guarded although it takes about a second.
NGSPICE_GUARD_S = 300


def sample_time_ns(sample):
    return FIRST_SAMPLE_NS + sample * PERIOD_NS + BRIDGE_NS


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    if match is None:
        pytest.fail(f"ngspice printed no {name}; end of its log:\n{log[-3000:]}")
    return float(match.group(1))


def run_cosim(folder, top, sources, deck):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the cosim smoke test cannot run")

    # Icarus image
    image = folder / "build" / f"{top}.vvp"
    image.parent.mkdir()
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        + [str(RTL / source) for source in sources],
        capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        pytest.fail(f"iverilog could not build {image.name}:\n{build.stderr}")

    # ngspice run
    try:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                             capture_output=True, text=True,
                             timeout=NGSPICE_GUARD_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish {deck.name} within {NGSPICE_GUARD_S} s")
    log = (run.stdout + run.stderr).replace("\r", "\n")
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}:\n{log[-3000:]}")
    return log


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_pgood_edges_through_cosim(tmp_path):
    log = run_cosim(tmp_path, "deglitch_cosim", ["deglitch.sv", "deglitch_cosim.sv"],
                    CASES / "cosim_smoke.sp")

    rise  = figure(log, "pgood_rise_ns")
    fall  = figure(log, "pgood_fall_ns")
    low   = figure(log, "pgood_low_max")
    high  = figure(log, "pgood_high_min")
    edges = figure(log, "filter_clock_edges")

    assert edges == EXPECTED_EDGES, \
        f"filter saw {edges:g} rising clock edges in 20 cycles"
    assert abs(rise - sample_time_ns(ASSERT_SAMPLE)) < TOLERANCE_NS, \
        f"PGOOD rose at {rise} ns, expected {sample_time_ns(ASSERT_SAMPLE)} ns"
    assert abs(fall - sample_time_ns(DEASSERT_SAMPLE)) < TOLERANCE_NS, \
        f"PGOOD fell at {fall} ns, expected {sample_time_ns(DEASSERT_SAMPLE)} ns"
    assert low < 0.1, f"PGOOD reached {low} V before its 8th in-window sample"
    assert high > 1.7, f"PGOOD dipped to {high} V during the 3-sample glitch"


def test_enable_sequence_through_cosim(tmp_path):
    log = run_cosim(tmp_path, "filter2_cosim",
                    ["deglitch.sv", "enable_sequence.sv", "filter2.sv", "filter2_cosim.sv"],
                    CASES / "filter2_cosim_smoke.sp")

    edges    = figure(log, "filter_clock_edges")
    pulses   = figure(log, "gated_decision_edges")
    release  = figure(log, "rst2_n_rise_ns")
    rise2    = figure(log, "pgood2_rise_ns")
    fall2    = figure(log, "pgood2_fall_ns")
    drop     = figure(log, "rst2_n_fall_ns")
    rise1    = figure(log, "pgood_rise_ns")
    low2     = figure(log, "pgood2_low_max")
    high1    = figure(log, "pgood_high_min")
    expected = {
        "rst2_n rose":  (release, RELEASE_CYCLE * PERIOD_NS + FIRST_PULSE_NS + BRIDGE_NS),
        "PGOOD2 rose":  (rise2, sample_time_ns(ASSERT_SAMPLE_2)),
        "PGOOD2 fell":  (fall2, EN2_FALL_NS + BRIDGE_NS),
        "rst2_n fell":  (drop, EN2_FALL_NS + BRIDGE_NS),
        "PGOOD rose":   (rise1, sample_time_ns(ASSERT_SAMPLE)),
    }

    assert edges == EXPECTED_EDGES, \
        f"filter saw {edges:g} rising clock edges in 20 cycles"
    assert pulses == GATED_PULSES, \
        f"filter saw {pulses:g} falling clk2 edges, expected {GATED_PULSES}"
    for event, (measured, time_ns) in expected.items():
        assert abs(measured - time_ns) < TOLERANCE_NS, \
            f"{event} at {measured} ns, expected {time_ns} ns"
    assert low2 < 0.1, f"PGOOD2 reached {low2} V before its 8th counted sample"
    assert high1 > 1.7, f"PGOOD dipped to {high1} V while en2 changed"
