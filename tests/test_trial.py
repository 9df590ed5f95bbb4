from pathlib import Path

import pytest

from dikeep import build, route

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TRIALS = CASES / "trials"


def test_or16_trial_routes(tmp_path):
    gds, abstract = build.write("dikeep_or16_gpk_1", out=tmp_path, folder=ROOT / "cells")
    assert gds.stat().st_size > 0
    assert "SIZE 20.64 BY 7.56" in abstract.read_text()


@pytest.mark.xfail(raises=route.RoutingError, strict=True,
                   reason="listed miss: one trunk a net cannot route the latch's cross-coupled storage and clock nets")
def test_latch_trial_routes(tmp_path):
    build.write("dikeep_latch_trial", out=tmp_path, folder=TRIALS)


@pytest.mark.xfail(raises=route.RoutingError, strict=True,
                   reason="listed miss: track assignment is proved infeasible, with or without OUT marked dynamic: "
                          "with its placement, OUT's n and p diffusions share one column, and a Metal1 connection "
                          "between them walls DYN off from the gate column of MOP and MON, so no Metal1 route exists")
def test_or16_fvcdkss_routes(tmp_path):
    build.write("dikeep_or16_fvcdkss_1", out=tmp_path, folder=TRIALS)


@pytest.mark.xfail(raises=route.RoutingError, strict=True,
                   reason="listed miss: without a spare track, a cell of one gate column has no room for a two-edge input pin beside the output verticals")
def test_inverter_routes(tmp_path):
    build.write("dikeep_inv_rated", out=tmp_path, folder=CASES / "generator")


def test_inverter_routes_with_spare_track(tmp_path):
    gds, abstract = build.write("dikeep_inv_spare", out=tmp_path, folder=CASES / "generator")
    assert "SIZE 2.4 BY 7.56" in abstract.read_text()
