from pathlib import Path

import pytest

from dikeep import build, route

ROOT = Path(__file__).resolve().parents[1]


def test_or16_trial_routes(tmp_path):
    gds, abstract = build.write("dikeep_or16_gpk_1", out=tmp_path, folder=ROOT / "cells")
    assert gds.stat().st_size > 0
    assert "SIZE 20.64 BY 7.56" in abstract.read_text()


@pytest.mark.xfail(raises=route.RoutingError, strict=True,
                   reason="listed miss: one trunk a net cannot route the latch's cross-coupled storage and clock nets")
def test_latch_trial_routes(tmp_path):
    build.write("dikeep_latch_trial", out=tmp_path, folder=ROOT / "tests" / "cases")
