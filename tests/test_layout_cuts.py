import json
import math
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PATH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# Scripts whose every cut array that carries current is checked by rules.cuts.
SCRIPTS = ("output_stage", "pad_protection")

# CENSUS
# Prepended to a copy of a layout script: counts the cut arrays as they are
# drawn, and lists each one whose own count then goes to rules.cuts.
CENSUS = '''import json as _json
import os as _os
import sys as _sys
_sys.path.insert(0, _os.path.dirname(_os.path.abspath(__file__)))
import draw as _draw
import rules as _rules
_last = {"call": -1, "layer": None, "count": None}
_checked = []


def _counted(method):
    def drawn(self, layer, *box):
        count = method(self, layer, *box)
        _last.update(call=_last["call"] + 1, layer=layer, count=count)
        return count
    return drawn


def _census(layer, count, current, table=_rules.MA_PER_CUT, what=""):
    if layer == _last["layer"] and count == _last["count"] and layer in table:
        _checked.append({"call": _last["call"], "layer": layer, "count": count, "current": current,
                         "per_cut": table[layer]})
        with open(_os.environ["CUT_CENSUS"], "w") as handle:
            _json.dump(_checked, handle)
    return _check(layer, count, current, table, what)


_check = _rules.cuts
_draw.Drawing.vias = _counted(_draw.Drawing.vias)
_draw.Drawing.cut_grid = _counted(_draw.Drawing.cut_grid)
_rules.cuts = _census
'''

# PLANTED
PLANTED = '''# Deliberate test bug: cut array number CALL of this script keeps only KEEP
# of its cuts, which is below the current rule that the script checks it by.
import os as _os
import sys as _sys
_sys.path.insert(0, _os.path.dirname(_os.path.abspath(__file__)))
import draw as _draw
_calls = [0]


def _thinned(method):
    def drawn(self, layer, *box):
        call = _calls[0]
        _calls[0] += 1
        if call != CALL:
            return method(self, layer, *box)
        kept = []
        full = self.box

        def cut(layer, *corners):
            if len(kept) < KEEP:
                kept.append(corners)
                full(layer, *corners)
        self.box = cut
        try:
            method(self, layer, *box)
        finally:
            del self.box
        return len(kept)
    return drawn


_draw.Drawing.vias = _thinned(_draw.Drawing.vias)
_draw.Drawing.cut_grid = _thinned(_draw.Drawing.cut_grid)
'''


def klayout(folder, script, environment=None):
    """Run a script as the Makefile does, from folder, and return its output."""
    assert shutil.which("klayout"), "klayout is not installed"
    result = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=folder, capture_output=True, text=True,
                            timeout=600, env={**os.environ, "KLAYOUT_PATH": str(KLAYOUT_PATH), **(environment or {})})
    return result.returncode, result.stdout + result.stderr


def copied(tmp_path, name, prelude=""):
    layout = tmp_path / "layout"
    if not layout.exists():
        shutil.copytree(ROOT / "layout", layout, ignore=shutil.ignore_patterns("__pycache__"))
    script = layout / f"{name}_{'edited' if prelude else 'copy'}.py"
    script.write_text(prelude + (ROOT / "layout" / f"{name}.py").read_text())
    return script


@pytest.mark.parametrize("name", SCRIPTS)
def test_script_stops_when_a_cut_array_falls_below_its_rule(tmp_path, name):
    gds = tmp_path / "build" / "gds" / f"{name}.gds"

    # every checked array, from a census run
    census = tmp_path / "census.json"
    census.write_text("[]")
    code, output = klayout(tmp_path, copied(tmp_path, name, CENSUS), {"CUT_CENSUS": str(census)})
    assert gds.is_file(), output
    checked = json.loads(census.read_text())
    assert checked, f"no cut array of {name} is checked against its rule"

    # the first of them one cut short of its rule
    first = checked[0]
    keep = math.ceil(first["current"] / first["per_cut"] - 1e-9) - 1
    assert 0 <= keep < first["count"]
    shutil.rmtree(tmp_path / "build")
    prelude = PLANTED.replace("CALL", str(first["call"])).replace("KEEP", str(keep))
    code, output = klayout(tmp_path, copied(tmp_path, name, prelude))
    assert not gds.exists(), output
    assert f"{keep} {first['layer']} carry {keep * first['per_cut']:.1f} mA, under {first['current']} mA" in output

    # the unedited copy draws
    code, output = klayout(tmp_path, copied(tmp_path, name))
    assert code == 0, output
    assert gds.is_file(), output
