# ------------------------------------------------------------------------------
# test_ramp.py        known answers for the power-up bench with a vdd ramp
# ------------------------------------------------------------------------------

import subprocess
import sys

import numpy as np
import pytest

from hysteresis.ramp import case_rail, judge, passive_headers, schedule, worst_cycles
from latency.bench import BenchError
from test_hysteresis import CASES, IMAGE, MONITOR, ROOT, TYPICAL, edited, run_bench

PERIOD = 100e-9
VDD = 1.8


# ------------------------------------------------------------------------------
# Timing and judging
# ------------------------------------------------------------------------------

def test_schedule_of_each_lead():
    # the first counted edge starts at 100 ns; rst_n rises 40 ns before the third
    assert schedule(PERIOD, 0.0) == pytest.approx((90e-9, 100e-9, 260e-9, 1660e-9))
    assert schedule(PERIOD, 3e-9) == pytest.approx((87e-9, 97e-9, 260e-9, 1660e-9))


def test_lead_outside_the_low_half_fails():
    with pytest.raises(BenchError, match="low half"):
        schedule(PERIOD, 45e-9)
    with pytest.raises(BenchError, match="low half"):
        schedule(PERIOD, -1e-9)


def pgood_wave(rise=None, fall=None, stop=1660e-9):
    time = np.linspace(0, stop, 16601)
    wave = np.zeros_like(time)
    if rise is not None:
        wave[time >= rise] = VDD
    if fall is not None:
        wave[time >= fall] = 0.0
    return time, wave


def test_judge_reads_the_rise_after_release():
    time, wave = pgood_wave(rise=260e-9 + 7.9 * PERIOD)
    asserted, cycles = judge(time, wave, VDD, 260e-9, PERIOD)
    assert asserted
    assert cycles == pytest.approx(7.9, abs=0.002)


def test_judge_without_a_rise():
    time, wave = pgood_wave()
    assert judge(time, wave, VDD, 260e-9, PERIOD) == (False, None)


def test_judge_rise_that_falls_again_is_not_asserted():
    time, wave = pgood_wave(rise=1000e-9, fall=1200e-9)
    asserted, cycles = judge(time, wave, VDD, 260e-9, PERIOD)
    assert not asserted
    assert cycles == pytest.approx(7.4, abs=0.002)


def test_judge_refuses_pgood_high_in_reset():
    time, wave = pgood_wave(rise=200e-9)
    with pytest.raises(BenchError, match="in reset"):
        judge(time, wave, VDD, 260e-9, PERIOD)


def test_judge_refuses_a_run_that_ends_before_release():
    time, wave = pgood_wave(stop=200e-9)
    with pytest.raises(BenchError, match="before the release"):
        judge(time, wave, VDD, 260e-9, PERIOD)


def test_worst_cycles_in_both_orders():
    assert worst_cycles([(True, 7.9), (True, 8.4)]) == 8.4
    assert worst_cycles([(True, 8.4), (True, 7.9)]) == 8.4
    # a case that fell again or never rose is counted as missed, not as a time
    assert worst_cycles([(False, 12.0), (True, 7.9)]) == 7.9
    assert worst_cycles([(False, None)]) is None


# ------------------------------------------------------------------------------
# Passive corners
# ------------------------------------------------------------------------------

HIGH_HEADER = """\
.include /kit/continuous/parameters_res_high.spice
.include /kit/continuous/parameters_cap_high.spice
.include /kit/rescap/res_high__cap_high.spice
.temp -40
"""


def test_high_passives_also_run_low(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HIGH_HEADER)
    headers = passive_headers(header, "high", "high", tmp_path)
    assert list(headers) == ["high", "low"]
    assert headers["high"] == header
    low = headers["low"].read_text()
    assert "res_low__cap_low.spice" in low and "parameters_cap_low.spice" in low
    assert "high" not in low
    assert header.read_text() == HIGH_HEADER


def test_typical_passives_run_alone(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/rescap/res_typical__cap_typical.spice\n")
    assert list(passive_headers(header, "typ", "typ", tmp_path)) == ["typ"]


def test_header_without_the_high_sections_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/rescap/res_typical__cap_typical.spice\n")
    with pytest.raises(BenchError, match="no res_high section"):
        passive_headers(header, "high", "high", tmp_path)


def test_unequal_passive_corners_fail(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HIGH_HEADER)
    with pytest.raises(BenchError, match="differ"):
        passive_headers(header, "high", "low", tmp_path)


# ------------------------------------------------------------------------------
# The bench on the behavioural monitor
# ------------------------------------------------------------------------------

def run_ramp(tmp_path, monitor, environment=TYPICAL, image=IMAGE):
    return run_bench(tmp_path, "hysteresis.ramp", monitor, environment=environment, extra=("--image", str(image)))


@pytest.mark.skipif(not IMAGE.is_file(), reason="needs make rtl")
def test_ramp_known_cycles(tmp_path):
    # rst_n rises at 260 ns; the eighth in-window sample is taken at the
    # clk_logic edge of 1050.5 ns, and the bridges and filter add 0.25 ns
    done, figures = run_ramp(tmp_path, MONITOR)
    assert done.returncode == 0, done.stderr
    assert figures["rail_v"] == pytest.approx(1.045)
    assert figures["missed"] == 0
    for lead in (0, 1, 3):
        assert figures[f"typ_lead{lead}_asserted"] == 1
    assert figures["ramp_cycles"] == pytest.approx(7.9075, abs=0.01)


@pytest.mark.skipif(not IMAGE.is_file(), reason="needs make rtl")
def test_ramp_rail_above_the_ov_trip_misses_every_case(tmp_path):
    # offset -5 mV puts the OV trip at 0.595 V * 133/76 = 1.04125 V, below the rail
    monitor = edited(tmp_path, ".param offset=3m", ".param offset=-5m")
    done, figures = run_ramp(tmp_path, monitor)
    assert done.returncode == 0, done.stderr
    assert figures["missed"] == 3
    assert "ramp_cycles" not in figures


def test_mismatch_sample_sits_inside_its_own_band():
    rail, lines = case_rail("7", lambda: 1.0512)
    assert rail == pytest.approx(1.0452)
    assert lines == ["ov_trip_v = 1.051200", "rail_v = 1.045200"]


def test_nominal_sample_runs_without_a_search():
    def search():
        raise AssertionError("searched at the nominal sample")
    assert case_rail("", search) == (1.045, ["rail_v = 1.045000"])


def test_own_ov_trip_of_the_search_stand_in(tmp_path):
    # the trip search's stand-in trips at 0.603 V * 133/76 = 1.05525 V
    code = ("import sys; from hysteresis.ramp import own_ov_trip; from trip.bench import Conditions; "
            "print(own_ov_trip(*sys.argv[1:5], Conditions(1.8, 0.6, 10e6)))")
    done = subprocess.run([sys.executable, "-c", code, str(tmp_path), str(CASES / "typical_header.spice"),
                           str(CASES / "empty_cells.spice"), str(CASES / "offset_monitor.spice")],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(1.05525, abs=0.0003)


def test_ramp_missing_image_fails(tmp_path):
    done, figures = run_ramp(tmp_path, MONITOR, image=tmp_path / "none.vvp")
    assert done.returncode != 0
    assert "missing input file" in done.stderr
    assert not figures


def test_ramp_missing_corner_setting_fails(tmp_path):
    environment = {key: value for key, value in TYPICAL.items() if key != "SIGNOFF_FCLK"}
    done, figures = run_ramp(tmp_path, MONITOR, environment=environment)
    assert done.returncode != 0
    assert "SIGNOFF_FCLK" in done.stderr
    assert not figures
