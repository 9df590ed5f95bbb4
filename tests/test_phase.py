from pathlib import Path

import pytest

from dikeep import phase

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
CASES = ROOT / "tests" / "cases" / "phase"
FLOPS = CASES / "case_flops.lib"
SDC = CASES / "case.sdc"


def findings(stem, sdc=SDC, libraries=(FLOPS,)):
    return phase.check(CASES / f"{stem}.v", stem, sdc, CELLS, libraries)[0]


def unreadable(stem, sdc=SDC, libraries=(FLOPS,)):
    with pytest.raises(phase.Unreadable) as error:
        findings(stem, sdc, libraries)
    return str(error.value)


# clean netlists

@pytest.mark.parametrize("stem", ["pass_chain", "pass_fvcdkss_port", "pass_routed", "gpk_twice_inverted_into_gpk",
                                  "flop_rise_inverted_clock"])
def test_clean(stem):
    assert findings(stem) == []


def test_readout_block():
    netlist, sdc = ROOT / "block" / "dikeep_readout.v", ROOT / "block" / "dikeep_readout.sdc"
    result, instances = phase.check(netlist, "dikeep_readout", sdc, CELLS)
    assert result == []
    assert instances == 15


# refused, each for its own reason

@pytest.mark.parametrize("stem, rule, words", [
    ("flop_rise_into_gpk", "a", ["u_g.A0", "flip-flop output u_dff.Q", "clocked on CLK rise"]),
    ("flop_fall_inverted_clock", "a", ["u_g.A0", "flip-flop output u_dff.Q", "clocked on CLK rise"]),
    ("gpk_inverted_into_gpk", "a", ["u_second.A0", "domino output u_first.OUT", "inverting path through u_inv"]),
    ("fvcdkss_inverted_into_gpk", "a", ["u_g.A0", "latch output u_s.OUT", "through u_inv"]),
    ("fvcdkss_into_fvcdkss", "a", ["u_second.A0", "latch output u_first.OUT", "last domino level"]),
    ("port_without_delay", "a", ["u_g.A0", "input port D_NONE", "no input delay"]),
    ("port_rise_delay", "a", ["u_f.A0", "input port D_RISE through u_buf", "launched on rise of clk"]),
    ("input_undriven", "a", ["u_g.A0", "net floating", "no driver"]),
    ("static_loop", "a", ["u_g.A0", "loop of static cells (ring_a)"]),
    ("gpk_into_rise_port", "b", ["u_g.OUT", "output port Q_RISE", "captured on rise of clk"]),
    ("gpk_into_free_port", "b", ["u_g.OUT", "output port Q_NONE through u_inv", "no output delay"]),
    ("gpk_into_flop_rise", "b", ["u_g.OUT", "flip-flop input u_dff.D", "clocked on CLK rise"]),
    ("fvcdkss_into_flop_fall", "c", ["u_s.OUT", "flip-flop input u_dff.D", "clocked on CLK fall"]),
    ("fvcdkss_into_free_port", "c", ["u_s.OUT", "output port Q_NONE", "no output delay"]),
    ("clock_inverted", "d", ["u_g.CLK", "inverted CLK (through u_ck_n)"]),
    ("clock_from_data", "d", ["u_s.CLK", "port D_FALL, which is no clock"]),
    ("clock_from_domino", "d", ["u_second.CLK", "u_first.OUT"]),
])
def test_refused(stem, rule, words):
    result = findings(stem)
    assert len(result) == 1, result
    assert result[0].startswith(f"rule {rule}: ")
    for word in words:
        assert word in result[0]


def test_other_clock():
    result = findings("two_clocks", sdc=CASES / "two_clocks.sdc", libraries=())
    assert len(result) == 1, result
    assert result[0].startswith("rule a: u_second.A0 comes from domino output u_first.OUT")
    assert "another clock" in result[0]


def test_two_drivers():
    result = findings("two_drivers")
    assert result == ["netlist: net both has 2 drivers (u_one.Y, u_two.Y)"]


# sdc

@pytest.mark.parametrize("sdc", ["sdc_replaced", "sdc_data_edges", "sdc_false_path_constant", "sdc_continued"])
def test_sdc_read(sdc):
    assert findings("pass_fvcdkss_port", sdc=CASES / f"{sdc}.sdc") == []


@pytest.mark.parametrize("sdc, words", [
    ("sdc_added", "launched on fall of clk, rise of clk"),
    ("sdc_replaced_rise", "launched on rise of clk"),
    ("sdc_min_rise", "launched on rise of clk"),
    ("sdc_false_path", "set_false_path on port Q_RISE, which is not a constant port"),
    ("sdc_virtual", "launched on fall of board"),
])
def test_sdc_refused(sdc, words):
    result = findings("pass_fvcdkss_port", sdc=CASES / f"{sdc}.sdc")
    assert len(result) == 1, result
    assert words in result[0]


@pytest.mark.parametrize("sdc, words", [
    ("sdc_unknown_command", "sdc_unknown_command.sdc:5: invalid command name \"set_case_analysis\""),
    ("sdc_unfinished", "sdc_unfinished.sdc:4: command not complete"),
    ("sdc_no_port", "sdc_no_port.sdc:5: get_ports HIT: no such port"),
    ("sdc_reference_pin", "option -reference_pin is not read"),
    ("sdc_no_clock", "no such clock"),
    ("sdc_unbraced", "invalid command name \"*\""),
    ("sdc_absent", "sdc_absent.sdc: cannot read SDC"),
    ("sdc_empty", "sdc_empty.sdc: no create_clock"),
])
def test_sdc_unreadable(sdc, words):
    assert words in unreadable("pass_fvcdkss_port", sdc=CASES / f"{sdc}.sdc")


# netlist and library inputs

@pytest.mark.parametrize("stem, words", [
    ("garbled", "garbled.v:5: ERROR: syntax error"),
    ("unknown_cell", "nokit_inv_1' referenced"),
    ("absent", "no such netlist"),
])
def test_netlist_unreadable(stem, words):
    assert words in unreadable(stem)


def test_yosys_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert "yosys did not run" in unreadable("pass_chain")


def test_flop_without_liberty():
    assert "case_dff_rise' referenced" in unreadable("flop_rise_into_gpk", libraries=())


@pytest.mark.parametrize("library, words", [
    ("case_garbled.lib", "not a Liberty file"),
    ("case_gated.lib", "cannot read clocked_on 'CLK & EN'"),
    ("absent.lib", "absent.lib"),
])
def test_liberty_unreadable(library, words):
    assert words in unreadable("pass_chain", libraries=(FLOPS, CASES / library))


def test_flop_named_as_recipe(tmp_path):
    library = tmp_path / "clash.lib"
    library.write_text(FLOPS.read_text().replace("case_dff_fall", "dikeep_inv_1"))
    assert "both a recipe and a Liberty flip-flop" in unreadable("pass_chain", libraries=(library,))


def test_unateness():
    assert phase.unateness("!A", ["A"]) == {"A": {phase.NEGATIVE}}
    assert phase.unateness("A", ["A"]) == {"A": {phase.POSITIVE}}
    assert phase.unateness("!(A & B) | C", ["A", "B", "C"]) == {
        "A": {phase.NEGATIVE}, "B": {phase.NEGATIVE}, "C": {phase.POSITIVE}}
    assert phase.unateness("A & !B | !A & B", ["A", "B"]) == {
        "A": {phase.POSITIVE, phase.NEGATIVE}, "B": {phase.POSITIVE, phase.NEGATIVE}}


# command line

def test_command_line(capsys):
    common = ["--sdc", str(SDC), "--cells", str(CELLS), "--lib", str(FLOPS)]
    assert phase.main(["--netlist", str(CASES / "pass_chain.v"), "--top", "pass_chain"] + common) == 0
    assert capsys.readouterr().out == "phase: pass_chain, 17 instances, 0 findings\n"

    netlist = str(CASES / "gpk_inverted_into_gpk.v")
    assert phase.main(["--netlist", netlist, "--top", "gpk_inverted_into_gpk"] + common) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith(f"{netlist}: rule a: u_second.A0")
    assert lines[1] == "phase: gpk_inverted_into_gpk, 6 instances, 1 findings"

    assert phase.main(["--netlist", str(CASES / "garbled.v"), "--top", "garbled"] + common) == 1
    assert "syntax error" in capsys.readouterr().err

    with pytest.raises(SystemExit) as exit:
        phase.main(["--netlist", netlist])
    assert exit.value.code == 1
