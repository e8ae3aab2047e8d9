# ------------------------------------------------------------------------------
# tests/test_latchup.py    layout/latchup.py on small layouts
# ------------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import latchup  # noqa: E402

CASES = tomllib.loads((ROOT / "tests" / "cases" / "latchup" / "cases.toml").read_text())["case"]


def draw(case, path):
    """The case's boxes in a cell of their own, written to path"""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    activ, psd, nwell = (layout.layer(*layer) for layer in (latchup.ACTIV, latchup.PSD, latchup.NWELL))
    for box in case["nactiv"]:
        cell.shapes(activ).insert(db.DBox(*box))
    for box in case["ties"]:
        cell.shapes(activ).insert(db.DBox(*box))
        cell.shapes(psd).insert(db.DBox(*box))
    for box in case.get("nwell", []):
        cell.shapes(nwell).insert(db.DBox(*box))
    layout.write(str(path))
    return layout, cell


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_case(case, tmp_path):
    path = tmp_path / "case.gds"
    layout, cell = draw(case, path)
    nactiv, ties = latchup.shapes(layout, cell)
    assert len(list(latchup.beyond(nactiv, ties, latchup.LU_B, layout.dbu).each())) == case["parts"]
    worst = latchup.farthest(nactiv, ties, layout.dbu)
    if math.isinf(case["farthest"]):
        assert math.isinf(worst)
    else:
        assert worst == pytest.approx(case["farthest"], abs=0.02)
    assert latchup.check(str(path)) == (case["parts"] == 0)
    assert latchup.main([str(path)]) == (0 if case["parts"] == 0 else 1)


def test_missing_file_fails(tmp_path):
    assert latchup.main([str(tmp_path / "absent.gds")]) == 2


def test_no_file_fails():
    assert latchup.main([]) == 2


def test_planted_tie_dropped(tmp_path):
    """pga_output drawn with one tail row's tie dropped must fail"""
    kit = os.environ.get("PDK_ROOT")
    assert kit, "PDK_ROOT is not set"
    assert shutil.which("klayout"), "klayout is not on PATH"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patch = ROOT / "tests" / "faults" / "output_lower_tail_tie_dropped.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "pga_output.gds"
    environment = dict(os.environ, LAYOUT_GDS=str(gds),
                       KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run(["klayout", "-zz", "-r", "layout/pga_output.py"], cwd=tmp_path,
                   env=environment, check=True, timeout=300)
    layout = db.Layout()
    layout.read(str(gds))
    nactiv, ties = latchup.shapes(layout, layout.top_cell())
    parts = list(latchup.beyond(nactiv, ties, latchup.LU_B, layout.dbu).each())
    assert parts
    assert all(part.bbox().to_dtype(layout.dbu).top < 0 for part in parts)
    assert latchup.main([str(gds)]) == 1
