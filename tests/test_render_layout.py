"""Layout picture script"""

import pathlib
import struct
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay
import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "tools" / "render_layout.py"


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def png_size(path):
    data = pathlib.Path(path).read_bytes()[:24]
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and data[12:16] == b"IHDR"
    return struct.unpack(">II", data[16:24])


def write_cell(path, tops=1):
    """A unit of diff, poly and met1 placed twice in each top cell, 20 um by 11 um, with a label."""
    layout = db.Layout()
    layout.dbu = 0.001
    unit = layout.create_cell("unit")
    unit.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 8000, 10000))
    unit.shapes(layout.layer(66, 20)).insert(db.Box(3500, -500, 4500, 10500))
    unit.shapes(layout.layer(68, 20)).insert(db.Box(1000, 1000, 2000, 9000))
    for index in range(tops):
        top = layout.create_cell(f"top{index}")
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(0, -500)))
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(12000, -500)))
        top.shapes(layout.layer(68, 5)).insert(db.Text("out", db.Trans(1500, 5000)))
    layout.write(str(path))
    return path


def test_small_cell_renders(tmp_path):
    out = tmp_path / "doc" / "layout.png"
    result = run("--gds", write_cell(tmp_path / "small.gds"), "--out", out, "--width", 400)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert png_size(out) == (400, 220)
    assert result.stdout.strip() == f"{out}: 400 x 220 px, cell top0 20.00 x 11.00 um"
    assert not [name for name in out.parent.iterdir() if name != out]

    pixels = lay.PixelBuffer.read_png(str(out))
    drawn = sum(pixels.pixel(x, y) & 0xFFFFFF != 0xFFFFFF for x in range(400) for y in range(220))
    print("drawn pixels", drawn)
    assert drawn > 400 * 220 // 20


def test_same_picture_twice(tmp_path):
    gds = write_cell(tmp_path / "small.gds")
    pictures = []
    for index in range(2):
        out = tmp_path / f"picture{index}.png"
        assert run("--gds", gds, "--out", out, "--width", 300).returncode == 0
        pictures.append(out.read_bytes())
    print("picture bytes", len(pictures[0]))
    assert pictures[0] == pictures[1]


def test_narrowest_width(tmp_path):
    gds = write_cell(tmp_path / "small.gds")
    out = tmp_path / "narrow.png"
    assert run("--gds", gds, "--out", out, "--width", 16).returncode == 0
    assert png_size(out)[0] == 16
    result = run("--gds", gds, "--out", out, "--width", 15)
    print(result.stderr)
    assert result.returncode != 0
    assert not out.exists()


def failure(tmp_path, gds):
    out = tmp_path / "layout.png"
    out.write_bytes(b"stale picture")
    result = run("--gds", gds, "--out", out)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert len(result.stderr.strip().splitlines()) == 1
    assert result.stdout == ""
    assert not out.exists()
    assert not list(tmp_path.glob("*.part"))
    return result.stderr


def test_missing_gds_fails(tmp_path):
    assert "no GDS" in failure(tmp_path, tmp_path / "absent.gds")


@pytest.mark.parametrize("damage", ["junk", "cut"])
def test_garbled_gds_fails(tmp_path, damage):
    gds = tmp_path / "garbled.gds"
    if damage == "junk":
        gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file " * 20)
    else:
        whole = write_cell(tmp_path / "whole.gds").read_bytes()
        gds.write_bytes(whole[: len(whole) // 2])
    assert "can't read" in failure(tmp_path, gds)


@pytest.mark.parametrize("tops", [0, 2])
def test_not_one_top_cell_fails(tmp_path, tops):
    gds = tmp_path / f"tops{tops}.gds"
    if tops:
        write_cell(gds, tops)
    else:
        db.Layout().write(str(gds))
    assert f"holds {tops} " in failure(tmp_path, gds)


def test_empty_top_cell_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("gilbert")
    layout.write(str(gds))
    assert "no area" in failure(tmp_path, gds)
