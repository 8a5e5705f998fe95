# ------------------------------------------------------------------------------
# test_deglitch_cosim.py    deglitch filter in ngspice through d_cosim
# ------------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
DECK    = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SOURCES = [ROOT / "rtl" / "deglitch.sv", ROOT / "rtl" / "deglitch_cosim.sv"]
IMAGE   = Path("build") / "deglitch_cosim.vvp"

# ------------------------------------------------------------------------------
# Expected timing of the smoke deck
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


# ------------------------------------------------------------------------------
# Test
# ------------------------------------------------------------------------------

def test_pgood_edges_through_cosim(tmp_path):
    for tool in ("iverilog", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, so the cosim smoke test cannot run")

    # Icarus image
    image = tmp_path / IMAGE
    image.parent.mkdir()
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "deglitch_cosim", "-o", str(image)]
        + [str(source) for source in SOURCES],
        capture_output=True, text=True)
    if build.returncode != 0 or not image.is_file():
        pytest.fail(f"iverilog could not build {IMAGE}:\n{build.stderr}")

    # ngspice run
    try:
        run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path,
                             capture_output=True, text=True,
                             timeout=NGSPICE_GUARD_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice did not finish {DECK.name} within {NGSPICE_GUARD_S} s")
    log = (run.stdout + run.stderr).replace("\r", "\n")
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}:\n{log[-3000:]}")

    # Results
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
