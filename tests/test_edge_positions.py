# ------------------------------------------------------------------------------
# test_edge_positions.py  known answers for the pick of the worst edge position
# ------------------------------------------------------------------------------

import pytest

from trip import edges


def sweep_log(shifts):
    """Run-log text of one swept sample; shifts maps (side, wave, percent) to mV."""
    lines = ["wave_low_v = 1.7500", "uv_trip_v = 0.950100"]
    for (side, wave, percent), shift in shifts.items():
        lines.append(f"{side}_edge_{wave}_at{percent:02d}_ns = 1.000")
        lines.append(f"{side}_shift_{wave}_at{percent:02d}_mv = {shift:.3f}")
    return "\n".join(lines)


def full_sample(special):
    """Small shifts everywhere, with the entries of special on top."""
    shifts = {(side, wave, percent): 0.1 for side in edges.SIDES for wave in edges.WAVES for percent in (10, 50, 90)}
    shifts.update(special)
    return sweep_log(shifts)


def test_worst_position_in_both_orders():
    first = full_sample({("uv", "rising", 10): -2.0, ("uv", "rising", 90): 1.5})
    second = full_sample({("uv", "rising", 10): 1.5, ("uv", "rising", 90): -2.0})
    assert edges.worst_positions(edges.read_sweep([first]))[("uv", "rising")] == (0.1, -2.0)
    assert edges.worst_positions(edges.read_sweep([second]))[("uv", "rising")] == (0.9, -2.0)


def test_worst_over_samples_and_log_order():
    quiet = full_sample({("ov", "falling", 50): 0.8})
    loud = full_sample({("ov", "falling", 90): -3.1})
    for logs in ([quiet, loud], [loud, quiet]):
        worst = edges.worst_positions(edges.read_sweep(logs))
        assert worst[("ov", "falling")] == (0.9, -3.1)
        assert worst[("uv", "falling")][0] == 0.1      # a tie keeps the earliest position


def test_garbled_shift_fails():
    text = full_sample({}).replace("ov_shift_rising_at50_mv = 0.100", "ov_shift_rising_at50_mv = nan mV")
    with pytest.raises(edges.EdgeError, match="unreadable shift"):
        edges.read_sweep([text])


def test_missing_direction_fails():
    text = "\n".join(line for line in full_sample({}).splitlines() if "ov_shift_falling" not in line)
    with pytest.raises(edges.EdgeError, match="ov_falling"):
        edges.read_sweep([text])


def test_failed_sample_fails_the_sweep():
    failed = "trip search failed: uv: no tail switching or no decision after the clock edge at 310.5 ns"
    with pytest.raises(edges.EdgeError, match="no shifts for uv_rising"):
        edges.read_sweep([full_sample({}), failed])
    fewer = "\n".join(line for line in full_sample({}).splitlines() if "uv_shift_falling_at50" not in line)
    with pytest.raises(edges.EdgeError, match="differ in their uv_falling positions"):
        edges.read_sweep([full_sample({}), fewer])


def test_positions_round_trip(tmp_path):
    worst = edges.worst_positions(edges.read_sweep([full_sample({("ov", "rising", 90): 4.0})]))
    path = tmp_path / "positions.toml"
    path.write_text(edges.render({"tt": worst, "slow": worst}, "test"))
    table = edges.positions("slow", path)
    assert table["ov"]["rising"] == 0.9
    assert table["uv"]["falling"] == 0.1


def test_positions_refuse_bad_input(tmp_path):
    with pytest.raises(edges.EdgeError, match="missing"):
        edges.positions("tt", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[tt\nuv_rising = 0.5\n")
    with pytest.raises(edges.EdgeError, match="garbled"):
        edges.positions("tt", garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text("[tt]\nuv_rising = 0.5\nuv_falling = 0.5\nov_rising = 1.5\nov_falling = 0.5\n")
    with pytest.raises(edges.EdgeError, match="ov_rising"):
        edges.positions("tt", partial)
    with pytest.raises(edges.EdgeError, match="no edge positions"):
        edges.positions("fast", partial)
