import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from mearung.characterise import build_gmid, default_folder, table_path  # noqa: E402
from mearung.kits import TABLE_CORNERS, load_kit  # noqa: E402
from mearung import pelgrom  # noqa: E402

KIT = "sky130"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def kit():
    return load_kit(KIT)


@pytest.fixture(scope="session")
def char_folder(kit):
    """gm/ID tables of both devices at every table corner, built once when missing."""
    folder = default_folder(KIT)
    for kind in ("nmos", "pmos"):
        for corner in TABLE_CORNERS:
            if not table_path(folder, KIT, kind, corner).is_file():
                build_gmid(kit, kind, corner, folder, folder / "runs")
    return folder


@pytest.fixture(scope="session")
def pelgrom_path(kit):
    folder = default_folder(KIT)
    path = folder / "pelgrom.json"
    if not path.is_file():
        pelgrom.characterise(kit, folder)
    return path
