import shutil
from pathlib import Path

import pytest

from dikeep import build, route

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_or16_trial_routes(tmp_path):
    gds, abstract = build.write("dikeep_or16_gpk_1", out=tmp_path, folder=ROOT / "cells")
    assert gds.stat().st_size > 0
    assert "SIZE 20.64 BY 7.56" in abstract.read_text()


@pytest.mark.xfail(raises=route.RoutingError, strict=True,
                   reason="listed miss: one trunk a net cannot route the latch's cross-coupled storage and clock nets")
def test_latch_trial_routes(tmp_path):
    build.write("dikeep_latch_trial", out=tmp_path, folder=CASES)


@pytest.mark.xfail(raises=route.RoutingError, strict=True,
                   reason="listed miss: the OR16 FVCDK-SS output net, held to Metal1, finds no track")
def test_or16_fvcdkss_routes(tmp_path):
    name = "dikeep_or16_fvcdkss_1"
    shutil.copy(ROOT / "cells" / f"{name}.sp", tmp_path)
    shutil.copy(CASES / "trials" / f"{name}.toml", tmp_path)
    build.write(name, out=tmp_path / "build", folder=tmp_path)


@pytest.mark.xfail(raises=route.RoutingError, strict=True,
                   reason="listed miss: without a spare track, a cell of one gate column has no room for a two-edge input pin beside the output verticals")
def test_inverter_routes(tmp_path):
    build.write("dikeep_inv_rated", out=tmp_path, folder=CASES / "generator")


def test_inverter_routes_with_spare_track(tmp_path):
    gds, abstract = build.write("dikeep_inv_spare", out=tmp_path, folder=CASES / "generator")
    assert "SIZE 2.4 BY 7.56" in abstract.read_text()
