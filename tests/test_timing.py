from pathlib import Path

import pytest

from dikeep import timing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timing"
SIM = CASES / "sim"
SDF = SIM / "readout.sdf"


def run(*arguments):
    return timing.main([str(argument) for argument in arguments])


# sta reports

@pytest.mark.parametrize("name, check, worst", [
    ("setup_short_tt.rpt", "setup", 0.001),
    ("hold_short_ss.rpt", "hold", 0.001),
    ("borrow_short_ss.rpt", "setup", 0.001),
    ("clock_slew_short_ss.rpt", "hold", 0.001),
])
def test_slack_just_met_passes(name, check, worst):
    report = timing.read(CASES / name)
    assert report.findings == []
    assert report.worst(check).margin == pytest.approx(worst, abs=1e-9)
    assert run(CASES / name) == 0


@pytest.mark.parametrize("name, line", [
    ("setup_over_tt.rpt", "tt: setup at FLAG[2], slack -0.001 ns from CLK"),
    ("hold_over_ss.rpt", "ss: hold at u_s16/A7, slack -0.001 ns from HIT[32]"),
    ("hold_over_ff.rpt", "ff: hold at u_s16/A7, slack -0.001 ns from HIT[32]"),
    ("borrow_over_ss.rpt", "ss: setup at u_s16/A7, slack -0.001 ns from HIT[32]"),
    ("cap_over_ss.rpt", "ss: max capacitance at u_g16/OUT, 0.065 pF against a limit of 0.064 pF"),
    ("slew_over_tt.rpt", "tt: max slew at u_s8/OUT, 3.001 ns against a limit of 3.000 ns"),
    ("clock_slew_over_ss.rpt", "ss: max slew at u_s16/CLK, 0.501 ns against the clock limit 0.500 ns"),
])
def test_slack_just_violated_fails(name, line, capsys):
    assert line in timing.read(CASES / name).findings
    assert run(CASES / name) == 1
    assert f"timing: {line}" in capsys.readouterr().out


def test_borrowing_latch_keeps_its_margin():
    report = timing.read(CASES / "borrow_short_ss.rpt")
    latch = [path for path in report.paths if path.end == "u_s16/A7" and path.max_borrow is not None]
    assert latch and all(path.slack == 0.0 for path in latch)
    assert min(path.margin for path in latch) == pytest.approx(0.001, abs=1e-9)


@pytest.mark.parametrize("name, words", [
    ("truncated_tt.rpt", "no section 'endpoints'"),
    ("no_tns_tt.rpt", "no section 'tns'"),
    ("no_slack_tt.rpt", "has no slack line"),
    ("garbled_slack_tt.rpt", "unparsed slack line"),
    ("no_paths_tt.rpt", "no setup path"),
    ("half_borrow_tt.rpt", "half its borrowing figures"),
    ("worst_left_out_tt.rpt", "FLAG[2] at 0.001 has no path"),
    ("missing_tt.rpt", "no such report"),
    ("limit_no_slack_ss.rpt", "max capacitance at u_g16/OUT has no slack line"),
    ("clock_slew_garbled_ss.rpt", "does not agree with the limit 0.500"),
    ("no_clock_slew_tt.rpt", "no section 'clock slew'"),
])
def test_unreadable_report_fails(name, words, capsys):
    with pytest.raises(timing.Unreadable, match=words.replace("[", r"\[").replace("]", r"\]")):
        timing.read(CASES / name)
    assert run(CASES / name) == 1
    assert words in capsys.readouterr().err


@pytest.mark.parametrize("name, words", [
    ("unannotated_tt.rpt", "tt: 2 drivers without parasitics (u_g16/OUT, clkbuf_0_CLK/Y)"),
    ("unconstrained_tt.rpt", "tt: check_setup: Warning: There is 1 unconstrained endpoint."),
])
def test_incomplete_analysis_fails(name, words):
    assert words in timing.read(CASES / name).findings
    assert run(CASES / name) == 1


def test_one_bad_corner_fails_both(capsys):
    assert run(CASES / "setup_short_tt.rpt", CASES / "hold_over_ss.rpt") == 1
    out = capsys.readouterr().out
    assert "tt: 4 paths, worst setup slack 0.001 ns" in out
    assert "ss: hold at u_s16/A7, slack -0.001 ns" in out


def test_reports_required():
    with pytest.raises(SystemExit) as raised:
        run()
    assert raised.value.code == 1


def path(check, slack, end, max_borrow=None, actual_borrow=None):
    return timing.TimingPath(check, "CLK", end, slack, slack < 0, max_borrow, actual_borrow)


@pytest.mark.parametrize("slacks", [(0.5, 0.7), (0.7, 0.5)])
def test_worst_in_either_order(slacks):
    paths = [path("setup", slack, f"u_{index}/A0") for index, slack in enumerate(slacks)]
    paths += [path("hold", slack + 1, f"u_{index}/A1") for index, slack in enumerate(slacks)]
    report = timing.Report("tt", paths, [])
    assert report.worst("setup").slack == 0.5
    assert report.worst("hold").slack == 1.5


@pytest.mark.parametrize("order", [0, 1])
def test_worst_weighs_borrowing_by_its_margin(order):
    borrowing = path("setup", 0.0, "u_s8/A0", 5.2, 2.9)
    plain = path("setup", 2.2, "FLAG[0]")
    paths = [borrowing, plain] if order == 0 else [plain, borrowing]
    assert timing.Report("tt", paths, []).worst("setup") is plain
    paths[paths.index(plain)] = plain = path("setup", 2.4, "FLAG[0]")
    assert timing.Report("tt", paths, []).worst("setup") is borrowing
    assert borrowing.margin == pytest.approx(2.3)


# gate-level simulation

def simulate(log, compile_log=None):
    arguments = ["--sim", SIM / log, "--sdf", SDF]
    if compile_log:
        arguments += ["--compile", SIM / compile_log]
    return run(*arguments)


def test_clean_simulation_passes(capsys):
    findings, checks, lost = timing.judge_simulation(SIM / "clean.log", SDF, SIM / "compile_clean.log")
    assert (findings, checks, lost) == ([], 1194, 2)
    assert simulate("clean.log", "compile_clean.log") == 0
    assert "1194 checks, 0 findings" in capsys.readouterr().out


@pytest.mark.parametrize("log, words", [
    ("mismatch.log", "1 mismatches in 1194 checks"),
    ("unknown.log", "9.000 ns: FLAG[0] is x, expected 0"),
    ("no_checks.log", "no checks made"),
    ("no_sdf.log", "Unable to open SDF file"),
    ("not_annotated.log", "the testbench annotated no SDF"),
    ("internal_net.log", "wire delay u_g8/OUT -> u_s8/A0 not annotated"),
    ("port_lost.log", "no wire delay from port HIT[0] annotated"),
    ("vpi_count.log", "1 VPI intermodpath errors against 2 SDF ones"),
    ("chosen_value.log", "Chosen value not defined"),
])
def test_bad_simulation_fails(log, words):
    findings, _, _ = timing.judge_simulation(SIM / log, SDF)
    assert any(words in finding for finding in findings)
    assert simulate(log) == 1


def test_compile_warning_fails():
    findings, _, _ = timing.judge_simulation(SIM / "clean.log", SDF, SIM / "compile_warning.log")
    assert findings[0] == "compile: ../build/block/6_final.v:98: warning: Port 3 (A1) of module dikeep_or8_gpk_1 expects 1 bit(s), given 2."
    assert len(findings) == 2
    assert simulate("clean.log", "compile_warning.log") == 1


@pytest.mark.parametrize("log, sdf, words", [
    ("unfinished.log", SDF, "the simulation did not finish"),
    ("missing.log", SDF, "no such file"),
    ("clean.log", SIM / "missing.sdf", "no such file"),
    ("clean.log", CASES / "setup_short_tt.rpt", "no INTERCONNECT entries"),
])
def test_unreadable_simulation_fails(log, sdf, words):
    with pytest.raises(timing.Unreadable, match=words):
        timing.judge_simulation(SIM / log, sdf)
    assert run("--sim", SIM / log, "--sdf", sdf) == 1


def test_simulation_needs_its_sdf():
    with pytest.raises(SystemExit) as raised:
        run("--sim", SIM / "clean.log")
    assert raised.value.code == 1
