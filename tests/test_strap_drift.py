import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from layout import straps

ROOT = Path(__file__).resolve().parents[1]
SMALL = ROOT / "tests" / "cases" / "straps_small"


def drawn_against_committed(layout, schematics=ROOT / "spice", target=ROOT / "spice" / "straps.sp"):
    records = [straps.record_path(layout, cell) for cell in straps.CELLS]
    missing = [straps.shown(path) for path in records if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make gds first")
    result = subprocess.run([sys.executable, "-m", "layout.straps", "--check", "--layout", str(layout),
                             "--schematics", str(schematics), "--straps", str(target)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr


def test_committed_straps_follow_the_drawings():
    drawn_against_committed(ROOT / "build" / "layout")


# The comparison itself, on the small case, outside the listed miss.
def test_comparison_passes_on_the_small_case():
    drawn_against_committed(SMALL, SMALL, SMALL / "straps.sp")


@pytest.mark.parametrize("cell", straps.CELLS)
def test_comparison_fails_without_a_record(tmp_path, cell):
    folder = tmp_path / "layout"
    shutil.copytree(SMALL, folder)
    (folder / f"{cell}.straps.json").unlink()
    with pytest.raises(pytest.fail.Exception, match=f"{cell}.straps.json missing"):
        drawn_against_committed(folder, folder, folder / "straps.sp")


def test_comparison_fails_on_a_drifted_value(tmp_path):
    folder = tmp_path / "layout"
    shutil.copytree(SMALL, folder)
    target = folder / "straps.sp"
    target.write_text(target.read_text().replace("l_strap_tank = 1.3993p", "l_strap_tank = 1.4993p"))
    with pytest.raises(AssertionError, match="l_strap_tank"):
        drawn_against_committed(folder, folder, target)
