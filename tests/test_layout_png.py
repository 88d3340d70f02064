import os
import subprocess
from pathlib import Path

import matplotlib.image
import pytest

ROOT = Path(__file__).resolve().parents[1]

SQUARE = """
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("square")
cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 10, 10))
layout.write("{path}")
"""


def klayout(script, environment):
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", **environment)
    return subprocess.run(["klayout", "-zz", "-r", str(script)], env=env, cwd=ROOT, capture_output=True, text=True)


def test_draws_a_small_image(tmp_path):
    gds = tmp_path / "square.gds"
    png = tmp_path / "square.png"
    writer = tmp_path / "square.py"
    writer.write_text(SQUARE.format(path=gds))
    assert klayout(writer, {}).returncode == 0

    result = klayout(ROOT / "layout" / "png.py", {"TIA_GDS": str(gds), "TIA_PNG": str(png)})
    assert result.returncode == 0, result.stderr
    assert png.stat().st_size < 150_000
    pixels = matplotlib.image.imread(png)
    assert pixels.shape[:2] == (900, 900)
    assert (pixels[..., :3] < 0.9).any()
    assert (pixels[..., :3] > 0.99).all(axis=-1).any()


def test_missing_layout_fails(tmp_path):
    result = klayout(ROOT / "layout" / "png.py", {"TIA_GDS": str(tmp_path / "none.gds"), "TIA_PNG": str(tmp_path / "none.png")})
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


@pytest.mark.parametrize("name", ["tia.py", "png.py"])
def test_scripts_exist(name):
    assert (ROOT / "layout" / name).is_file()
