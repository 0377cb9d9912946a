"""Tests of the model bench's deck helpers."""

import pytest

import model_match
from spicedata import MeasureError

NETLIST = """.subckt fvf_core vin vss vout vsense vctrl
.ends fvf_core
.subckt window_comparator vin vccd vss vout vset uv
.ends window_comparator
"""


def test_split_port_moves_only_the_named_terminal(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = model_match.split_port(netlist, "fvf_core", "vsense", "vsense", "wake_ldo_sense")
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith(".subckt"))
    core = next(line for line in lines if line.split() and line.split()[-1] == "fvf_core")
    assert header.split()[1] == "wake_ldo_sense" and header.split()[-1] == "vsense"
    assert core.split()[1:5] == ["vin", "vss", "vout", "vsense"]
    assert ".ends wake_ldo_sense" in lines


def test_split_port_of_a_missing_cell_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(MeasureError, match="no level_shifter"):
        model_match.split_port(netlist, "level_shifter", "vctrl", "vctrl", "wake_ldo_shift")


def test_compose_edits_must_match_once(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.param iload_dc=0.1m\n.end\n")
    text = model_match.compose(deck, [tmp_path / "header.spice"], edits=[("iload_dc=0.1m", "iload_dc=0.5m")])
    assert text.splitlines()[0] == "* title"
    assert text.splitlines()[1].startswith(".include")
    assert "iload_dc=0.5m" in text
    with pytest.raises(MeasureError, match="0 times"):
        model_match.compose(deck, [], edits=[("iload_dc=9m", "x")])


def test_compose_swaps_an_include(tmp_path):
    (tmp_path / "top.spice").write_text("* top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* title\n.include top.spice\n.end\n")
    text = model_match.compose(deck, [], swap={(tmp_path / "top.spice").resolve(): tmp_path / "model.spice"})
    assert f".include {tmp_path / 'model.spice'}" in text


def test_header_parameter_is_read_or_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n.param vlogic=1.8\n")
    assert model_match.header_parameter(header, "vdd") == pytest.approx(3.3)
    with pytest.raises(MeasureError, match="no .param vccd"):
        model_match.header_parameter(header, "vccd")


def test_shunt_copy_is_opened_for_the_model(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text("* step\neshunt_gate shunt_gate 0 xdut.xcore.s 0 1\nvshunt_meter a shunt_in 0\n"
                    "xshunt_copy shunt_in shunt_gate 0 0 nfet w=50\n.end\n")
    text = model_match.compose(deck, [], edits=model_match.shunt_copy_removed(deck))
    assert "xdut.xcore.s" not in text and "xshunt_copy" not in text
    assert "vshunt_gate shunt_gate 0 0" in text and "rshunt_copy shunt_in 0 1e12" in text
    assert "vshunt_meter a shunt_in 0" in text


def test_shunt_copy_missing_or_doubled_fails(tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text("* step\neshunt_gate g 0 s 0 1\n.end\n")
    with pytest.raises(MeasureError):
        model_match.shunt_copy_removed(deck)
    deck.write_text("* step\neshunt_gate g 0 s 0 1\nxshunt_copy a g 0 0 n\nxshunt_copy b g 0 0 n\n.end\n")
    with pytest.raises(MeasureError):
        model_match.shunt_copy_removed(deck)
