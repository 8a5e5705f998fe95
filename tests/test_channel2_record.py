# ------------------------------------------------------------------------------
# test_channel2_record.py     known answers for the channel 2 record
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("channel2_record", ROOT / "doc" / "channel2_record.py")
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

SAMPLE_NAMES = ("uv2_error_pct", "ov2_error_pct", "uv_error_pct", "ov_error_pct",
                "uv2_supply_shift_mv", "ov2_supply_shift_mv", "channel2_effect_mv")


def write(folder, log, values):
    folder.mkdir(parents=True)
    (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in values.items()))


def make_record(top, uv2_errors, shifts, drop=None):
    """A record whose trip2 samples carry the given UV2 errors and UV2 shifts."""
    for index, (error, shift) in enumerate(zip(uv2_errors, shifts), start=1):
        values = {name: 0.1 for name in SAMPLE_NAMES}
        values |= {"uv2_error_pct": error, "uv2_supply_shift_mv": shift}
        values.pop(drop, None)
        write(top / "samples" / "spec" / "trip2" / f"fast_sample_{index}", "command.log", values)
    for corner in ("slow", "fast"):
        write(top / "corners" / "spec" / "trip2" / corner, "command.log", {name: 0.2 for name in SAMPLE_NAMES})
        write(top / "corners" / "spec" / "returns2" / corner, "command.log",
              {f"{side}_{kind}": 0.3 for side in ("uv2", "ov2") for kind in ("return_error_pct", "width_error_pct")})
    write(top / "latency" / "spec" / "step2" / "slow", "run.log",
          {"uv2_deassert_cycles": 5.25, "uv2_reassert_cycles": 9.5, "ov2_deassert_cycles": 5.5,
           "ov2_reassert_cycles": 9.75})


def row(text, name):
    return next(line.split() for line in text.splitlines() if line.startswith(name + " "))


def test_spread_and_worst_of_the_samples(tmp_path):
    errors = [0.5, -0.5] * 10                       # mean 0, sigma 0.5130
    shifts = [0.1] * 18 + [-0.9, 0.3]
    make_record(tmp_path, errors, shifts)
    text = record.record(tmp_path)
    assert row(text, "uv2_error_pct")[1:] == ["+0.000", "0.513", "-1.539", "+1.539"]
    assert row(text, "uv2_supply_shift_mv")[-1] == "-0.900"
    assert row(text, "ov2_deassert_cycles")[1] == "5.500"


def test_worst_shift_in_both_orders(tmp_path):
    make_record(tmp_path, [0.5, -0.5] * 10, [0.1] * 18 + [0.3, -0.9])
    assert row(record.record(tmp_path), "uv2_supply_shift_mv")[-1] == "-0.900"


def test_missing_figure_fails(tmp_path):
    make_record(tmp_path, [0.5, -0.5] * 10, [0.1] * 20, drop="ov2_error_pct")
    with pytest.raises(record.RecordError, match="no figure ov2_error_pct"):
        record.record(tmp_path)


def test_missing_samples_fail(tmp_path):
    make_record(tmp_path, [0.5, -0.5] * 9, [0.1] * 18)
    with pytest.raises(record.RecordError, match="18 trip2 samples"):
        record.record(tmp_path)


def test_garbled_value_fails(tmp_path):
    make_record(tmp_path, [0.5, -0.5] * 10, [0.1] * 20)
    log = tmp_path / "latency" / "spec" / "step2" / "slow" / "run.log"
    log.write_text(log.read_text().replace("5.5", "5.5.1"))
    with pytest.raises(record.RecordError, match="not a number"):
        record.record(tmp_path)
