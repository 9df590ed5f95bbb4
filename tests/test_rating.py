import dataclasses
from pathlib import Path

import pytest

from dikeep import rating, schematic
from dikeep.template import HV

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rating"
GENERATOR_CASES = ROOT / "tests" / "cases" / "generator"
RATED = [{"name": "tt", "vdd": 3.3}, {"name": "ss", "vdd": 3.0}]


def findings(name, corners=RATED):
    return rating.check([CASES / name], corners=corners)


@pytest.mark.parametrize("name", ["length_rated.sp", "length_unit_letters.sp", "supply_rated.sp", "supply_corner.sp"])
def test_rated_passes(name):
    assert findings(name) == []


@pytest.mark.parametrize("name, line, words", [
    ("length_nmos_short.sp", 2, "under the rated 0.60 um"),
    ("length_pmos_short.sp", 2, "under the rated 0.50 um"),
    ("length_missing.sp", 2, "without l"),
    ("length_param.sp", 4, "l=lshort is under"),
    ("length_no_unit.sp", 2, "unit missing"),
    ("continuation.sp", 2, "l=0.59u is under"),
    ("continuation_orphan.sp", 2, "continuation line with nothing to continue"),
    ("supply_over.sp", 2, "3.31 V is above 3.3 V"),
    ("supply_pulse_over.sp", 2, "3.31 V is above 3.3 V"),
    ("supply_param_over.sp", 3, "3.31 V is above 3.3 V"),
    ("supply_alter.sp", 4, "not judged"),
    ("model_nokit.sp", 2, "nokit_nmos is not sg13_hv_nmos"),
    ("model_lv.sp", 2, "sg13_lv_pmos is not a 3.3 V device"),
    ("model_undefined.sp", 2, "defined in none of the files"),
    ("garbled_terminals.sp", 2, "needs four terminals"),
    ("garbled_size.sp", 2, "unknown parameter abc"),
    ("unit_unknown.sp", 2, "unknown unit suffix"),
    ("element_b.sp", 2, "Bvdd: element B (behavioural source) is not judged"),
    ("element_e.sp", 3, "Evdd: element E (voltage-controlled voltage source) is not judged"),
    ("element_h.sp", 3, "Hvdd: element H (current-controlled voltage source) is not judged"),
    ("element_d.sp", 3, "DCLAMP: element D is not judged"),
])
def test_refused(name, line, words):
    result = findings(name)
    assert len(result) == 1, result
    assert result[0].line == line
    assert words in result[0].message


def test_corner_supply():
    result = findings("supply_corner.sp", corners=[{"name": "hot", "vdd": 3.31}])
    assert [finding.line for finding in result] == [2, 3]
    assert "at hot" in result[0].message
    assert findings("supply_corner.sp", corners=[])


def test_missing_file():
    result = rating.check([CASES / "absent.sp"], corners=RATED)
    assert len(result) == 1 and "cannot read file" in result[0].message


def test_empty_list():
    with pytest.raises(ValueError):
        rating.check([], corners=RATED)


def test_command_line(capsys):
    rated = str(CASES / "limits_rated.toml")
    assert rating.main(["--limits", rated, str(CASES / "length_rated.sp")]) == 0
    assert capsys.readouterr().out.endswith("rating: 1 files, 4 devices, 0 findings\n")

    corner = str(CASES / "supply_corner.sp")
    assert rating.main(["--limits", str(CASES / "limits_over.toml"), corner]) == 1
    assert capsys.readouterr().out.startswith(f"{corner}:2: VDD: level 3.31 V at hot")

    with pytest.raises(SystemExit) as exit:
        rating.main(["--limits", rated])
    assert exit.value.code == 1


def test_library_schematics():
    schematics = sorted(ROOT.glob("cells/*.sp"))
    assert schematics, f"no schematics under {ROOT / 'cells'}, so nothing was rated"
    trials = sorted(ROOT.glob("tests/cases/trials/*.sp"))
    assert "dikeep_latch_trial" in {path.stem for path in trials}, trials
    schematics += trials
    corners = rating.read_corners(ROOT / "signoff" / "dikeep.limits.toml")
    assert rating.check(schematics, corners=corners) == []


# one reader and one statement of the rated lengths

def test_generator_reads_as_rating():
    path = GENERATOR_CASES / "dikeep_inv_spaced.sp"
    cell = schematic.load("dikeep_inv_spaced", GENERATOR_CASES)
    assert {device.name: (device.width, device.length) for device in cell.devices} == {"XMP": (1.0, 0.5), "XMN": (0.6, 0.6)}
    assert rating.check([path]) == []


def test_rated_lengths_from_template(monkeypatch):
    longer = dataclasses.replace(HV, nmos_length_min=0.65)
    for module in (schematic, rating):
        monkeypatch.setattr(module, "HV", longer, raising=False)
    assert [finding.line for finding in findings("length_rated.sp")] == [3, 5]
    with pytest.raises(schematic.SchematicError, match=r"XMN l=0.6u is under the rated 0.65u"):
        schematic.load("dikeep_inv_rated", GENERATOR_CASES)


# passives and current sources are taken as written, so a node that a current source lifts
# through a resistor is not judged
@pytest.mark.xfail(strict=True, reason="listed miss: a current source into a resistor drives a node above 3.3 V and the check does not solve for node voltages")
def test_current_into_resistor_refused():
    result = findings("current_into_resistor.sp")
    assert len(result) == 1, result
    assert "above 3.3 V" in result[0].message
