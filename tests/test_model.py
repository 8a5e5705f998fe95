# ------------------------------------------------------------------------------
# test_model.py           the trip model on ideal cells with known answers
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from model.trip_model import larger, replayed_kick, supply_term, trip_point

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KT_300 = 1.380649e-23 * 300.15
UV_RATIO, OV_RATIO = 84 / 133, 76 / 133
SUPPLY_GAIN = 0.04
WAVE_EXCESS = 0.05              # V, the wave's level after its edge, above vdd at tt
INPUT_CAPACITANCE = 0.13e-12    # F, hold capacitor and the monitor's wire load
STAGE_GM = 42.43e-6             # S, each side of the ideal cells' level-1 pair


# ------------------------------------------------------------------------------
# Equations
# ------------------------------------------------------------------------------

def test_trip_point_terms():
    assert trip_point(0.6, 0.003, 0.0, 0.0, 0.0, UV_RATIO) == pytest.approx(0.603 * 133 / 84)
    assert trip_point(0.6, 0.0, -0.001, 0.0, 0.0, OV_RATIO) == pytest.approx(0.599 * 133 / 76)
    assert trip_point(0.6, 0.0, 0.0, 0.02, 0.1, UV_RATIO) == pytest.approx(0.602 * 133 / 84)
    assert trip_point(0.6, 0.0, 0.0, 0.02, -0.1, UV_RATIO) == pytest.approx(0.598 * 133 / 84)


def test_supply_term_is_rail_referred_with_its_sign():
    assert supply_term(0.02, 0.1, UV_RATIO) == pytest.approx(0.002 * 133 / 84)
    assert supply_term(0.02, -0.1, OV_RATIO) == pytest.approx(-0.002 * 133 / 76)
    assert supply_term(-0.02, -0.1, OV_RATIO) == pytest.approx(0.002 * 133 / 76)


def test_replayed_kick_removes_offset_and_static_difference():
    # recorded inputs 1.5 mV apart at DC, offset 0.5 mV, flip at 2 mV added
    assert replayed_kick(0.002, 0.0005, 0.0015) == pytest.approx(0.003)
    assert replayed_kick(-0.001, 0.0005, 0.0005) == pytest.approx(-0.001)


@pytest.mark.parametrize("first, second, expected", [(0.3, -0.5, -0.5), (-0.5, 0.3, -0.5), (0.2, -0.2, 0.2)])
def test_larger_magnitude_in_both_orders(first, second, expected):
    assert larger(first, second) == expected


# ------------------------------------------------------------------------------
# Whole model on the ideal cells
# ------------------------------------------------------------------------------

HELD_SWITCH = ("buv_inp  uv_tap   uv_inp   i = (v(uv_tap) - v(uv_inp)) * closed(v(sample))\n",
               "cuv_inp  uv_inp   vss      0.12p\n")

# The held uv_inp steps up by held_step while its switch is open, as a
# charge injection on that side alone would move it.
HELD_STEP = """\
buv_inp  uv_tap   uv_held  i = (v(uv_tap) - v(uv_held)) * closed(v(sample))
cuv_inp  uv_held  vss      0.12p
bstep    uv_inp   vss      v = v(uv_held) + {step} * (1 - 100 * closed(v(sample)))
"""


def ideal_cells(folder, offset, held_step=None):
    text = re.sub(r"^\.param offset=\S+ supply_gain=\S+$", f".param offset={offset} supply_gain={SUPPLY_GAIN}",
                  (CASES / "ideal_cells.spice").read_text(), count=1, flags=re.MULTILINE)
    if held_step is not None:
        for line in HELD_SWITCH:
            assert line in text
            text = text.replace(line, "")
        text = text.replace("cuv_inn  uv_inn", HELD_STEP.format(step=held_step) + "cuv_inn  uv_inn", 1)
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


def run_model(folder, netlist, **changes):
    environment = dict(os.environ, SIGNOFF_HEADER=str(CASES / "typical_header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_VREF="0.6",
                       SIGNOFF_VRAIL="1.0", SIGNOFF_FCLK="10e6")
    environment.update(changes)
    return subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", text)}


@pytest.mark.parametrize("offset", [0.003, -0.002])
def test_known_trip_points_and_noise(tmp_path, offset):
    done = run_model(tmp_path, ideal_cells(tmp_path, offset))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    for side, ratio in (("uv", UV_RATIO), ("ov", OV_RATIO)):
        assert found[f"{side}_model_trip_v"] == pytest.approx((0.6 + offset) / ratio, abs=1e-4)
        assert abs(found[f"{side}_kick_mv"]) < 0.02
        assert abs(found[f"{side}_agreement_mv"]) < 0.2
        # Rising and falling give the same magnitude here, and the rising one is kept.
        assert found[f"{side}_supply_term_mv"] == pytest.approx(1000 * SUPPLY_GAIN * WAVE_EXCESS / ratio, rel=0.03)
        assert found[f"{side}_supply_gain_falling_mv_per_v"] == pytest.approx(1000 * SUPPLY_GAIN / 2, rel=0.03)
        network = math.sqrt(2 * KT_300 / INPUT_CAPACITANCE)
        assert found[f"{side}_network_noise_uv"] == pytest.approx(1e6 * network, rel=0.05)
    assert found["offset_mv"] == pytest.approx(1000 * offset, abs=0.02)
    assert found["kick_passes"] == 1
    band = found["noise_band_high_hz"] - found["noise_band_low_hz"]
    assert found["noise_rms"] == pytest.approx(1e6 * math.sqrt(16 * KT_300 / (3 * STAGE_GM) * band), rel=0.05)


def test_step_on_one_held_input_moves_that_trip_only(tmp_path):
    # The offset bench takes its inputs through the hold network's UV side, so
    # the step lands in the offset and the OV kick takes it back out; each
    # side's offset plus kick is what its comparator sees.
    offset, step = 0.003, 0.001
    done = run_model(tmp_path, ideal_cells(tmp_path, offset, held_step=step))
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["uv_model_trip_v"] == pytest.approx((0.6 + offset - step) / UV_RATIO, abs=1e-4)
    assert found["ov_model_trip_v"] == pytest.approx((0.6 + offset) / OV_RATIO, abs=1e-4)
    assert found["offset_mv"] + found["uv_kick_mv"] == pytest.approx(1000 * (offset - step), abs=0.03)
    assert found["offset_mv"] + found["ov_kick_mv"] == pytest.approx(1000 * offset, abs=0.03)
    for side in ("uv", "ov"):
        assert abs(found[f"{side}_agreement_mv"]) < 0.2
    # The OV kick was first recorded 1.75 mV below its trip point, so it is recorded again there.
    assert found["kick_passes"] == 2
    assert found["ov_kick_rail_v"] == pytest.approx((0.6 + offset) / OV_RATIO, abs=1e-4)


def test_corner_without_edge_positions_fails(tmp_path):
    done = run_model(tmp_path, ideal_cells(tmp_path, 0.003), SIGNOFF_CORNER="nocorner")
    assert done.returncode != 0
    assert "no edge positions" in done.stderr


def test_missing_cells_fail(tmp_path):
    done = run_model(tmp_path, tmp_path / "absent.spice")
    assert done.returncode != 0
    assert "trip model failed" in done.stderr
    assert "agreement" not in done.stdout


def test_garbled_corner_fails(tmp_path):
    done = run_model(tmp_path, ideal_cells(tmp_path, 0.003), SIGNOFF_VDD="1.8V")
    assert done.returncode != 0
    assert "not a number" in done.stderr
