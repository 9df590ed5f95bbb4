import json
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from dikeep import liberty, spice, verilog

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "liberty"
TT = spice.corner("tt")
DOMINO = "dikeep_or8_gpk_1"
LATCH = "dikeep_or8_fvcdkss_1"
INVERTER = "dikeep_inv_1"
TIE = "dikeep_tiehi_1"


def characterised(tmp_path, change=None):
    folder = tmp_path / "char"
    shutil.copytree(CASES, folder)
    if change:
        path = folder / "tt" / f"{DOMINO}.json"
        data = json.loads(path.read_text())
        change(data)
        path.write_text(json.dumps(data))
    return folder


def written(tmp_path, change=None):
    return liberty.write(TT, liberty.read(characterised(tmp_path, change), TT), ROOT / "lef")


def cell_group(text, name):
    library = parse_liberty(text)
    return next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == name)


@pytest.fixture(scope="module")
def library_text(tmp_path_factory):
    return written(tmp_path_factory.mktemp("lib"))


# liberty

def test_domino_function_and_arcs(library_text):
    cell = cell_group(library_text, DOMINO)
    out = cell.get_group("pin", "OUT")
    assert str(out["function"]).strip('"') == "CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7)"
    related = sorted(str(timing["related_pin"]).strip('"') for timing in out.get_groups("timing"))
    assert related == sorted(["CLK"] + [f"A{i}" for i in range(8)])
    assert float(cell["area"]) == pytest.approx(11.52 * 7.56, abs=1e-3)


def test_domino_setup_is_a_fall_constraint(library_text):
    timing = cell_group(library_text, DOMINO).get_group("pin", "A3").get_groups("timing")
    assert [str(t["timing_type"]) for t in timing] == ["setup_rising"]
    assert timing[0].get_groups("fall_constraint") and not timing[0].get_groups("rise_constraint")


def test_latch_group_and_edges(library_text):
    cell = cell_group(library_text, LATCH)
    latch = cell.get_group("latch")
    assert str(latch["enable"]).strip('"') == "CLK"
    kinds = {(str(t["timing_type"]), bool(t.get_groups("rise_constraint")))
             for t in cell.get_group("pin", "A0").get_groups("timing")}
    assert kinds == {("setup_falling", True), ("hold_falling", True), ("setup_rising", False)}
    clock = [t for t in cell.get_group("pin", "OUT").get_groups("timing") if str(t["related_pin"]).strip('"') == "CLK"]
    assert str(clock[0]["timing_type"]) == "rising_edge"


def test_static_function_and_sense(library_text):
    out = cell_group(library_text, INVERTER).get_group("pin", "Y")
    assert str(out["function"]).strip('"') == "!A"
    timing, = out.get_groups("timing")
    assert str(timing["timing_sense"]) == "negative_unate"
    assert timing.get_groups("cell_rise") and timing.get_groups("cell_fall")


def test_tie_is_a_constant_with_no_arcs(library_text):
    cell = cell_group(library_text, TIE)
    out = cell.get_group("pin", "HI")
    assert str(out["function"]).strip('"') == "1" and not out.get_groups("timing")
    assert not cell.get_groups("leakage_power") and float(cell["cell_leakage_power"]) >= 0


def test_table_values_as_given(library_text):
    data = json.loads((CASES / "tt" / f"{DOMINO}.json").read_text())
    timing = [t for t in cell_group(library_text, DOMINO).get_group("pin", "OUT").get_groups("timing")
              if str(t["related_pin"]).strip('"') == "CLK"][0]
    values = timing.get_group("cell_fall").get_array("values")
    assert values.tolist() == data["arcs"][0]["cell_fall"]


def test_opensta_and_yosys_read_it(library_text, tmp_path):
    path = tmp_path / "dikeep.lib"
    path.write_text(library_text)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    result = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip() == "" and result.stderr.strip() == "", result.stdout + result.stderr
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    assert result.returncode == 0 and "arning" not in result.stdout + result.stderr


def test_rebuild_identical(tmp_path):
    assert written(tmp_path / "one") == written(tmp_path / "two")


@pytest.mark.parametrize("change, words", [
    (lambda data: data["capacitance"].pop("A5"), "no capacitance for A5"),
    (lambda data: data["arcs"][0]["cell_rise"].pop(), "cell_rise is not 4 by 4"),
    (lambda data: data["arcs"][0]["rise_transition"][1].append(0.5), "rise_transition is not 4 by 4"),
    (lambda data: data.update(slews=[0.05, 0.2, 0.6, 1.4]), "2 different slews"),
    (lambda data: data.update(max_capacitance=0.0641), "max_capacitance 0.0641 is not the last load 0.064"),
    (lambda data: data.pop("max_capacitance"), "max_capacitance None is not the last load"),
    (lambda data: data.update(corner="ss"), "characterised at ss, not tt"),
    (lambda data: data["constraints"][0].update(type="setup_sometimes"), "constraint type setup_sometimes"),
    (lambda data: data["constraints"][0].update(edge="both"), "constraint edge both"),
    (lambda data: data["constraints"][0].update(pin="OUT"), "constraints on OUT, which are not inputs"),
    (lambda data: [arc.pop(key) for arc in data["arcs"][1:2] for key in list(arc) if key in liberty.TABLES],
     "arc from A0 has no table"),
])
def test_refused(tmp_path, change, words):
    with pytest.raises(liberty.LibertyError, match=words):
        written(tmp_path, change)


def test_garbled_json(tmp_path):
    folder = characterised(tmp_path)
    (folder / "tt" / f"{DOMINO}.json").write_text('{"cell": "dikeep_or8_gpk_1", "corner": ')
    with pytest.raises(liberty.LibertyError, match=DOMINO):
        liberty.read(folder, TT)


def test_no_characterisation(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no characterisation"):
        liberty.read(tmp_path, TT)


def test_command_fails_on_missing_key(tmp_path):
    folder = characterised(tmp_path, lambda data: data.pop("inputs"))
    assert liberty.main(["--char", str(folder), "--lef", str(ROOT / "lef"), "--out", str(tmp_path / "lib"), "--corner", "tt"]) == 1


def test_numbers():
    assert [liberty.number(value) for value in (0, 0.123456, 1234.5, 0.00001234, -0.5)] == \
        ["0", "0.1235", "1234", "0.00001234", "-0.5"]


# verilog

@pytest.fixture(scope="module")
def models(library_text, tmp_path_factory):
    path = tmp_path_factory.mktemp("v") / "dikeep_hv_tt_3v30_25c.lib"
    path.write_text(library_text)
    return verilog.write(path, [DOMINO, LATCH, INVERTER, TIE, "dikeep_fill_1"])


def test_specify_delays_come_from_liberty(models):
    data = json.loads((CASES / "tt" / f"{DOMINO}.json").read_text())
    slew = verilog.nearest(data["slews"], verilog.TYPICAL_SLEW)
    load = verilog.nearest(data["loads"], verilog.TYPICAL_LOAD)
    clock = data["arcs"][0]
    rise, fall = clock["cell_rise"][slew][load], clock["cell_fall"][slew][load]
    assert f"(CLK => OUT) = ({verilog.number(rise)}, {verilog.number(fall)});" in models[DOMINO]
    assert "assign OUT = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);" in models[DOMINO]
    assert "$setup(negedge A0, posedge CLK, 0.12);" in models[DOMINO]


def test_latch_model(models):
    text = models[LATCH]
    assert "always @* if (CLK) IQ = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7;" in text
    assert "$setuphold(negedge CLK, posedge A0, 0.3, 0.05);" in text
    assert "$setup(negedge A0, posedge CLK, 0.1);" in text


def test_static_models(models):
    assert "assign Y = ~A;" in models[INVERTER] and "(A => Y) = (" in models[INVERTER]
    assert "assign HI = 1'b1;" in models[TIE] and "specify" not in models[TIE]


def test_models_compile(models, tmp_path):
    files = []
    for name, text in models.items():
        files.append(tmp_path / f"{name}.v")
        files[-1].write_text(text)
    result = subprocess.run(["iverilog", "-o", str(tmp_path / "a.vvp")] + [str(f) for f in files], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("values, target, index", [
    ([0.05, 0.2, 0.6], 0.1, 0), ([0.6, 0.2, 0.05], 0.1, 2),
    ([0.25, 0.75], 0.5, 0), ([0.75, 0.25], 0.5, 1),
])
def test_nearest_point(values, target, index):
    assert verilog.nearest(values, target) == index


def test_negative_hold_alone_refused():
    with pytest.raises(verilog.VerilogError, match="negative hold on A0"):
        verilog.timing_check("A0", ("negedge", "CLK", "posedge"), {"hold": -0.1}, LATCH)


@pytest.mark.parametrize("limits, line", [
    ({"setup": -0.1}, "$setup(negedge A0, posedge CLK, -0.1);"),
    ({"setup": 0.2}, "$setup(negedge A0, posedge CLK, 0.2);"),
    ({"hold": 0.05}, "$hold(posedge CLK, negedge A0, 0.05);"),
    ({"setup": 0.2, "hold": -0.1}, "$setuphold(posedge CLK, negedge A0, 0.2, -0.1);"),
])
def test_timing_checks(limits, line):
    assert verilog.timing_check("A0", ("posedge", "CLK", "negedge"), limits, DOMINO).strip() == line


def test_missing_cell(tmp_path, library_text):
    path = tmp_path / "dikeep.lib"
    path.write_text(library_text)
    with pytest.raises(verilog.VerilogError, match="no cell dikeep_or16_gpk_1"):
        verilog.write(path, ["dikeep_or16_gpk_1"])


def test_outputs_limit_the_load_to_their_own_axis(library_text):
    for name, pin in ((DOMINO, "OUT"), (LATCH, "OUT"), (INVERTER, "Y"), (TIE, "HI")):
        assert float(cell_group(library_text, name).get_group("pin", pin)["max_capacitance"]) == 0.064


def extended(data):
    data["loads"].append(0.3)
    data["max_capacitance"] = 0.3
    for arc in data["arcs"]:
        for key in liberty.TABLES + ("rise_power", "fall_power"):
            for line in arc.get(key, []):
                line.append(line[-1] * 2)


def test_axis_and_limit_of_each_cell(tmp_path):
    text = written(tmp_path, extended)
    out = cell_group(text, DOMINO).get_group("pin", "OUT")
    assert float(out["max_capacitance"]) == 0.3
    timing = out.get_groups("timing")[0]
    assert [float(value) for value in timing.get_group("cell_rise").get_array("index_2")[0]] == [0.002, 0.008, 0.024, 0.064, 0.3]
    inverter = cell_group(text, INVERTER).get_group("pin", "Y").get_groups("timing")[0]
    assert [float(value) for value in inverter.get_group("cell_rise").get_array("index_2")[0]] == [0.002, 0.008, 0.024, 0.064]


def test_max_transition_at_the_top_of_the_slew_index(library_text):
    assert float(parse_liberty(library_text)["default_max_transition"]) == 1.5
    assert library_text.count("max_transition") == 1
