import json
from pathlib import Path

import pytest

from dikeep import characterise, midpoint, schematic, spice
from dikeep.midpoint import MidpointError

ROOT = Path(__file__).resolve().parent.parent
TT = spice.corner("tt")
SLEWS = [0.1, 0.3]
LOADS = [0.01, 0.05]
TABLE = [[1.0, 3.0], [2.0, 6.0]]


# interpolation

def test_bilinear_by_hand():
    assert midpoint.interpolate(TABLE, SLEWS, LOADS, 0.2, 0.03) == pytest.approx((1.0 + 3.0 + 2.0 + 6.0) / 4)
    assert midpoint.interpolate(TABLE, SLEWS, LOADS, 0.1, 0.05) == pytest.approx(3.0)
    assert midpoint.interpolate(TABLE, SLEWS, LOADS, 0.3, 0.02) == pytest.approx(2.0 + 4.0 * 0.25)


@pytest.mark.parametrize("slew, load", [(0.099, 0.03), (0.301, 0.03), (0.2, 0.0099), (0.2, 0.0501)])
def test_outside_the_table_is_refused(slew, load):
    with pytest.raises(MidpointError, match="outside"):
        midpoint.interpolate(TABLE, SLEWS, LOADS, slew, load)


def test_middles():
    assert midpoint.middles([0.05, 0.1, 0.2]) == pytest.approx([0.075, 0.15])


@pytest.mark.parametrize("found, expected", [
    ([(0.01, "a"), (-0.03, "b")], "b"),
    ([(-0.03, "b"), (0.01, "a")], "b"),
    ([(0.03, "a"), (-0.01, "b")], "a"),
])
def test_worst_by_size_in_either_order(found, expected):
    assert midpoint.worst(found)[1] == expected


def data():
    return {"cell": "case", "slews": SLEWS, "loads": LOADS, "arcs": [{"cell_rise": TABLE}]}


@pytest.mark.parametrize("fresh, share", [(3.0, 0.0), (2.9, 0.1 / 2.9), (3.1, -0.1 / 3.1)])
def test_deviation_of_a_midpoint(fresh, share):
    found = midpoint.deviations(data(), {("a_rise", "cell_rise"): {"cell_rise": [[fresh]]}},
                                {"a_rise": data()["arcs"][0]})
    assert found == [pytest.approx((share, "a_rise cell_rise", 0.2, 0.03))]


def test_non_positive_simulation_is_refused():
    with pytest.raises(MidpointError, match="simulated 0"):
        midpoint.deviations(data(), {("a_rise", "cell_rise"): {"cell_rise": [[0.0]]}}, {"a_rise": data()["arcs"][0]})


def test_missing_and_garbled_tables_fail(tmp_path):
    with pytest.raises(MidpointError, match="cannot read"):
        midpoint.read_tables(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "dikeep_inv_2", "slews": [0.05, ')
    with pytest.raises(MidpointError, match="cannot read"):
        midpoint.read_tables(garbled)
    partial = tmp_path / "partial.json"
    partial.write_text(json.dumps({"cell": "dikeep_inv_2", "corner": "tt", "slews": [0.05]}))
    with pytest.raises(MidpointError, match="no loads"):
        midpoint.read_tables(partial)


def test_side_state_of_a_latch_clock_fall():
    cell = schematic.load("dikeep_or8_fvcdkss_1", ROOT / "cells")
    target = characterise.Target(cell, Path("unused.spice"), cell.ports)
    arc = characterise.clock_arc(target, "fall", ("A0", "A3"))
    assert midpoint.side_state(arc.side(target), target) == (("A0", "A3"), ("A0", "A3"))


# one midpoint of each of the two static cells found optimistic between the old grid's
# points, simulated afresh against the tables that make wrote
def one_midpoint(name, tmp_path, slew_index, load_index):
    path = ROOT / "build" / "char" / "tt" / f"{name}.json"
    netlist = ROOT / "build" / "extracted" / f"{name}.spice"
    if not path.is_file() or not netlist.is_file():
        pytest.fail(f"{path} or {netlist} is missing; run make first")
    tables = midpoint.read_tables(path)
    target = characterise.target(schematic.load(name, ROOT / "cells"), netlist)
    slew = midpoint.middles(tables["slews"])[slew_index]
    load = midpoint.middles(tables["loads"])[load_index]
    arc = characterise.static_arc(target, "A", "rise")
    job = characterise.table_jobs(target, TT, arc, "a_rise", [load], slews=[slew])[0]
    fresh = job.read(spice.run(job.deck, tmp_path, job.names))
    key = "cell_fall" if target.inverting else "cell_rise"
    table = midpoint.interpolate(tables["arcs"][0][key], tables["slews"], tables["loads"], slew, load)
    return table, fresh[key][0]


@pytest.mark.slow
def test_inverter_midpoint_of_the_first_grid_cell(tmp_path):
    table, fresh = one_midpoint("dikeep_inv_2", tmp_path, 0, 0)
    assert abs(table - fresh) <= midpoint.LIMIT * fresh


@pytest.mark.slow
def test_buffer_midpoint(tmp_path):
    table, fresh = one_midpoint("dikeep_buf_4", tmp_path, 2, 1)
    assert abs(table - fresh) <= midpoint.LIMIT * fresh
