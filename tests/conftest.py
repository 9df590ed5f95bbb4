from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build"


def built_views(name, folder=BUILT):
    gds = folder / "gds" / f"{name}.gds"
    abstract = folder / "lef" / f"{name}.lef"
    missing = [str(path) for path in (gds, abstract) if not path.is_file()]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not built, run make layouts first", pytrace=False)
    return gds, abstract


# library views as make layouts wrote them
@pytest.fixture(scope="session")
def built():
    return built_views
