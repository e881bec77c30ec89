import struct
import subprocess
import sys

import klayout.db as db

SCRIPT = "doc/plot_layout.py"


def plot(gds, png):
    return subprocess.run([sys.executable, SCRIPT, str(gds), str(png)], capture_output=True, text=True)


def small_gds(path, empty=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    if not empty:
        finger = layout.create_cell("finger")
        finger.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 4000))         # Activ
        top.insert(db.CellInstArray(finger.cell_index(), db.Trans(), db.Vector(2000, 0), db.Vector(0, 0), 3, 1))
        top.shapes(layout.layer(8, 0)).insert(db.Box(0, 5000, 6000, 6000))        # Metal1
        top.shapes(layout.layer(8, 25)).insert(db.Text("d", db.Trans(db.Point(100, 5500))))
    layout.write(str(path))


def test_writes_a_small_png(tmp_path):
    small_gds(tmp_path / "small.gds")
    result = plot(tmp_path / "small.gds", tmp_path / "small.png")
    assert result.returncode == 0, result.stderr
    assert "top: 6.00 x 6.00 um" in result.stdout
    data = (tmp_path / "small.png").read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", data[16:24])
    assert max(width, height) == 800
    assert 0 < len(data) < 300_000


def test_missing_gds_fails(tmp_path):
    result = plot(tmp_path / "missing.gds", tmp_path / "out.png")
    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert not (tmp_path / "out.png").exists()


def test_unreadable_gds_fails(tmp_path):
    (tmp_path / "garbled.gds").write_bytes(b"not a layout\n" * 10)
    result = plot(tmp_path / "garbled.gds", tmp_path / "out.png")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    small_gds(tmp_path / "empty.gds", empty=True)
    result = plot(tmp_path / "empty.gds", tmp_path / "out.png")
    assert result.returncode == 1
    assert "empty" in result.stderr
