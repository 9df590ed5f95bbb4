from pathlib import Path

from dikeep import access, build

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TRIALS = CASES / "trials"


# every signal pin of the drawn cell offers landings on two tracks or more
def check(views, width):
    gds, abstract = views
    assert f"SIZE {width} BY 7.56" in abstract.read_text()
    found = access.landings(*access.read(gds))
    assert found
    for pin, points in found.items():
        assert len({x for x, y in points}) >= 2, pin


# library cells, as make layouts built them

def test_or16_trial_routes(built):
    check(built("dikeep_or16_gpk_1"), "20.64")


def test_or16_fvcdkss_routes(built):
    check(built("dikeep_or16_fvcdkss_1"), "26.4")


# cells of the tests' own, drawn here

def test_latch_trial_routes(tmp_path):
    check(build.write("dikeep_latch_trial", out=tmp_path, folder=TRIALS), "7.2")


def test_inverter_routes(tmp_path):
    check(build.write("dikeep_inv_rated", out=tmp_path, folder=CASES / "generator"), "1.92")


def test_inverter_routes_with_spare_track(tmp_path):
    check(build.write("dikeep_inv_spare", out=tmp_path, folder=CASES / "generator"), "2.4")
