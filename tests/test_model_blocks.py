# ------------------------------------------------------------------------------
# test_model_blocks.py    known answers for the model's block benches
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from model import blocks
from model.spice import BlockError, parse_figures, run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HEADER = CASES / "typical_header.spice"
CELLS = CASES / "ideal_cells.spice"
VDD = 1.8


def ideal_cells(folder, offset, supply_gain, swapped=False):
    """The ideal cells with their offset and supply gain set, outputs swapped if asked."""
    text = re.sub(r"^\.param offset=\S+ supply_gain=\S+$", f".param offset={offset} supply_gain={supply_gain}",
                  CELLS.read_text(), count=1, flags=re.MULTILINE)
    if swapped:
        text = text.replace("rp       outp_x   outp  1k", "rp       outp_x   outn  1k")
        text = text.replace("rn       outn_x   outn  1k", "rn       outn_x   outp  1k")
    path = Path(folder) / "cells.spice"
    path.write_text(text)
    return path


def typical(folder, netlist):
    return blocks.Corner(str(HEADER), str(netlist), Path(folder), "typical", VDD, 0.6, 1.0, 10e6)


# ------------------------------------------------------------------------------
# Reading figures
# ------------------------------------------------------------------------------

def test_figures_read_with_and_without_plot_name():
    text = "Note: Simulation executed\noffset = 3.0e-03\nconst.kick = -1.5e-04\n"
    assert parse_figures(text, ["offset", "kick"]) == {"offset": 3.0e-3, "kick": -1.5e-4}


def test_missing_figure_raises():
    with pytest.raises(BlockError, match="not printed: kick"):
        parse_figures("offset = 3.0e-03\n", ["offset", "kick"])


@pytest.mark.parametrize("word", ["nan", "-nan", "inf", "-inf"])
def test_figure_not_finite_raises(word):
    with pytest.raises(BlockError, match=f"offset is {re.escape(word)}"):
        parse_figures(f"offset = {word}\n", ["offset"])


@pytest.mark.parametrize("word", ["1.2.3e-3", "3.0e-03 V", "******", ""])
def test_garbled_figure_raises(word):
    with pytest.raises(BlockError, match="not a number"):
        parse_figures(f"offset = {word}\n", ["offset"])


def test_figure_printed_twice_raises():
    with pytest.raises(BlockError, match="more than once"):
        parse_figures("offset = 1e-3\noffset = 2e-3\n", ["offset"])


def test_ngspice_error_raises(tmp_path):
    text = "missing cell\nx1 a 0 no_such_cell\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(BlockError, match="(?i)error|unknown subckt|could not find"):
        run_deck(tmp_path, "broken", text, ["a"])
    assert (tmp_path / "broken.log").is_file()


def test_figure_not_printed_by_ngspice_raises(tmp_path):
    text = "divider\nv1 a 0 dc 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n"
    assert run_deck(tmp_path, "half", text, ["half"]).figures["half"] == pytest.approx(0.5)
    with pytest.raises(BlockError, match="not printed: quarter"):
        run_deck(tmp_path, "half", text, ["half", "quarter"])


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(BlockError, match="missing input file"):
        blocks.divider(typical(tmp_path, tmp_path / "no_cells.spice"))


def test_environment_must_hold_the_corner():
    settings = {"SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(CELLS), "SIGNOFF_VDD": "1.8",
                "SIGNOFF_VREF": "0.6", "SIGNOFF_VRAIL": "1.0", "SIGNOFF_FCLK": "10e6"}
    assert blocks.Corner.from_environment(settings).vdd == 1.8
    with pytest.raises(BlockError, match="lacks SIGNOFF_FCLK"):
        blocks.Corner.from_environment({key: value for key, value in settings.items() if key != "SIGNOFF_FCLK"})
    with pytest.raises(BlockError, match="not a number"):
        blocks.Corner.from_environment(settings | {"SIGNOFF_VREF": "0,6"})


def test_garbled_record_raises(tmp_path):
    path = tmp_path / "kick_uv.dat"
    path.write_text("0 0.6 0.6\n1e-9 0.6\n")
    with pytest.raises(BlockError):
        blocks.read_record(path)
    with pytest.raises(BlockError, match="no waveform file"):
        blocks.read_record(tmp_path / "kick_ov.dat")


# ------------------------------------------------------------------------------
# Ideal cells: trip (vref + offset + supply_gain * dV) / ratio, no kick
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module", params=[(3e-3, 0.04), (-2e-3, -0.025)], ids=["plus3mV", "minus2mV"])
def ideal(request, tmp_path_factory):
    offset, gain = request.param
    folder = tmp_path_factory.mktemp("ideal")
    corner = typical(folder, ideal_cells(folder, offset, gain))
    divided = blocks.divider(corner)
    compared = blocks.comparator(corner)
    supplied = blocks.supply(corner, compared, static=True)
    kicked = blocks.kick(corner, divided, compared)
    return offset, gain, corner, divided, compared, supplied, kicked


def test_ideal_ratios(ideal):
    divided = ideal[3]
    assert divided.uv_ratio == pytest.approx(84 / 133, abs=1e-5)
    assert divided.ov_ratio == pytest.approx(76 / 133, abs=1e-5)
    assert abs(divided.uv_ref_error) < 1e-6 and abs(divided.ov_ref_error) < 1e-6


def test_ideal_offset(ideal):
    offset, compared = ideal[0], ideal[4]
    assert compared.offset == pytest.approx(offset, abs=2e-5)
    assert 0 < compared.quiet.tail < compared.quiet.decision
    low, high = compared.integration_bias
    assert 0 < low < VDD and high == pytest.approx(low, abs=1e-6)


def test_ideal_supply_gain(ideal):
    gain, corner, supplied = ideal[1], ideal[2], ideal[5]
    assert supplied.static == pytest.approx(gain, rel=0.02)
    # The ideal comparator reads the supply at the moment it is read, after the edge.
    for wave in supplied.waves:
        after = corner.wave_low + (blocks.WAVE_STEP if wave.rising else 0.0)
        assert wave.shift == pytest.approx(gain * (after - VDD), abs=2e-5)


def test_ideal_kick_is_zero(ideal):
    offset, corner, divided, kicked = ideal[0], ideal[2], ideal[3], ideal[6]
    for side in blocks.SIDES:
        measured = kicked.side(side)
        assert measured.rail == pytest.approx((corner.vref + offset) / divided.ratio(side), abs=1e-4)
        assert abs(measured.kick) < 2e-5
        assert abs(measured.replayed) < 2e-5


def test_inverted_comparator_raises(tmp_path):
    corner = typical(tmp_path, ideal_cells(tmp_path, 3e-3, 0.04, swapped=True))
    with pytest.raises(BlockError, match="decided the wrong way"):
        blocks.comparator(corner)


def test_decision_missing_from_the_last_pulse_raises(tmp_path):
    # The comparator decides in the first cycle only, so the latch holds a
    # valid but old decision at the read.
    path = ideal_cells(tmp_path, 3e-3, 0.04)
    text = path.read_text().replace("v(vdd) * (1 - v(gate) *", "v(vdd) * (1 - v(gate) * (1 - u(time - 100n)) *")
    assert text.count("u(time - 100n)") == 2
    path.write_text(text)
    corner = typical(tmp_path, path)
    deck = blocks.comparator_deck(corner, [blocks.bisection(corner, "offset", "offset", VDD, 0.0, blocks.BRACKET, 2)],
                                  ["offset"])
    with pytest.raises(BlockError, match="neither output fell"):
        blocks.run_comparator(corner, "late", deck, ["offset"])


def edited_cells(folder, old, new):
    """The ideal cells with one line changed, which must occur exactly once."""
    path = ideal_cells(folder, 3e-3, 0.04)
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    return path


def test_divider_reads_the_held_inputs(tmp_path):
    # The hold network's held UV and OV tap outputs swapped: the ladder nodes
    # are unchanged, so only a deck that reads the held inputs sees the swap.
    path = edited_cells(tmp_path, "ov_select_n uv_inp uv_inn ov_inp ov_inn vss", "ov_select_n ov_inp uv_inn uv_inp ov_inn vss")
    divided = blocks.divider(typical(tmp_path, path))
    assert divided.uv_ratio == pytest.approx(76 / 133, abs=1e-5)
    assert divided.ov_ratio == pytest.approx(84 / 133, abs=1e-5)


def test_miswired_replica_raises(tmp_path):
    path = edited_cells(tmp_path, "r3       ov_ref   vref     76k", "r3       ov_ref   vss      76k")
    with pytest.raises(BlockError, match="replica draws 4477"):
        blocks.divider(typical(tmp_path, path))


# A leak from uv_ref to ground, through the 1 kohm source and 49 kohm against
# 84 kohm of the replica: the node sits leak x 31.9 kohm low, and the bound is
# leak x (133 kohm / 4 + 1 kohm) above the 1 uV.
LEAK_LINE = "r1       vref     uv_ref   49k"


def test_replica_leak_inside_its_bound_passes(tmp_path):
    path = edited_cells(tmp_path, LEAK_LINE, LEAK_LINE + "\nileak    uv_ref   vss      100p")
    divided = blocks.divider(typical(tmp_path, path))
    assert divided.replica_leak == pytest.approx(100e-12, rel=1e-3)
    assert divided.uv_ref_error == pytest.approx(-100e-12 * 31.95e3, rel=0.01)
    assert divided.ref_tolerance == pytest.approx(1e-6 + 100e-12 * 34.25e3, rel=0.01)


def test_replica_offset_beyond_its_bound_raises(tmp_path):
    # 0.5 nA out of uv_ref and 0.5 nA into ov_ref: little net leak, large drops
    path = edited_cells(tmp_path, LEAK_LINE, LEAK_LINE + "\nileak    uv_ref   vss      0.5n\nifeed    vss      ov_ref   0.45n")
    with pytest.raises(BlockError, match="uv_ref sits"):
        blocks.divider(typical(tmp_path, path))


def test_replica_leak_above_its_limit_raises(tmp_path):
    path = edited_cells(tmp_path, LEAK_LINE, LEAK_LINE + "\nileak    uv_ref   vss      2n")
    with pytest.raises(BlockError, match="replica draws 2.000 nA"):
        blocks.divider(typical(tmp_path, path))
