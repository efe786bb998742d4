"""Generated schematics equal what their scripts write now"""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
GENERATORS = sorted(path.stem for path in (ROOT / "xschem" / "generate").glob("*.py")
                    if path.stem != "sheet")


def test_generators_are_found():
    assert {"dickson", "clock_driver"} <= set(GENERATORS)


@pytest.mark.parametrize("cell", GENERATORS)
def test_schematic_matches_its_generator(cell, tmp_path):
    fresh = tmp_path / f"{cell}.sch"
    subprocess.run([sys.executable, str(ROOT / "xschem" / "generate" / f"{cell}.py"), str(fresh)],
                   check=True, cwd=ROOT)
    assert fresh.read_text() == (ROOT / "xschem" / f"{cell}.sch").read_text()
