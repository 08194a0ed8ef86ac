import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import isolbox

ROOT = Path(__file__).resolve().parents[1]
BOX = "xwell s s VSS isolbox w=9.5u l=68.5u"
MAGIC = ".subckt sf_buffer IN OUT VBSF VBN VDD VSS\nX0 VDD g s s sg13_lv_nmos w=2u l=0.13u\n.ends\n"


@pytest.fixture(scope="module")
def drawing(tmp_path_factory):
    """sf_buffer drawn once by its own script into a folder of its own."""
    folder = tmp_path_factory.mktemp("drawn")
    subprocess.run([sys.executable, str(ROOT / "layout/sf_buffer.py")], cwd=folder, check=True, capture_output=True)
    return folder / "build/gds/sf_buffer.gds"


@pytest.fixture
def block(tmp_path, drawing, monkeypatch):
    """A project folder with the drawing, the schematic and a stand-in for Magic's netlist."""
    (tmp_path / "build/gds").mkdir(parents=True)
    shutil.copy(drawing, tmp_path / "build/gds")
    (tmp_path / "spice").mkdir()
    shutil.copy(ROOT / "spice/sf_buffer.spice", tmp_path / "spice")
    (tmp_path / "build/isolbox/magic").mkdir(parents=True)
    (tmp_path / "build/isolbox/magic/sf_buffer.spice").write_text(MAGIC)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def schematic_with(block, box):
    path = block / "spice/sf_buffer.spice"
    text = path.read_text()
    assert BOX in text
    path.write_text(text.replace(BOX, box))


def test_drawn_box_has_its_size_taps_and_fingers(block):
    wanted = isolbox.instances((block / "spice/sf_buffer.spice").read_text())
    [(length, width, taps, fingers)] = isolbox.drawn("sf_buffer", wanted)
    assert length == pytest.approx(68.5, abs=0.01)
    assert width == pytest.approx(9.5, abs=0.01)
    assert taps == 10
    assert fingers == 90


def test_join_adds_the_box_at_its_drawn_size(block):
    isolbox.join("sf_buffer")
    lines = (block / "build/isolbox/sf_buffer.spice").read_text().splitlines()
    assert "xwell s s VSS isolbox w=9.5u l=68.5u" in lines
    assert lines[-1] == ".ends"
    assert "X0 VDD g s s sg13_lv_nmos w=2u l=0.13u" in lines


@pytest.mark.parametrize("box", ["xwell s s VSS isolbox w=9.5u l=60u", "xwell s s VSS isolbox w=19u l=68.5u"])
def test_a_box_of_another_size_fails(block, box):
    schematic_with(block, box)
    with pytest.raises(SystemExit, match="drawn"):
        isolbox.join("sf_buffer")


def test_a_box_whose_wells_take_two_nets_fails(block):
    schematic_with(block, "xwell s VDD VSS isolbox w=9.5u l=68.5u")
    with pytest.raises(SystemExit, match="two nets"):
        isolbox.join("sf_buffer")


def test_more_fingers_in_the_schematic_fail(block):
    path = block / "spice/sf_buffer.spice"
    path.write_text(path.read_text().replace("xwell", "xm5_9 VDD g s s sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1\nxwell"))
    with pytest.raises(SystemExit, match="gate fingers"):
        isolbox.join("sf_buffer")


def test_a_ring_without_contacts_fails(block):
    gds = block / "build/gds/sf_buffer.gds"
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell("sf_buffer")
    top.flatten(-1, True)
    ring = db.Region(top.begin_shapes_rec(layout.layer(31, 0)))
    contacts = layout.layer(6, 0)
    for shape in list(top.shapes(contacts).each()):
        if not (db.Region(shape.polygon) & ring).is_empty():
            top.shapes(contacts).erase(shape)
    layout.write(str(gds))
    with pytest.raises(SystemExit, match="n-well ring"):
        isolbox.join("sf_buffer")


def test_a_missing_drawing_fails(block):
    (block / "build/gds/sf_buffer.gds").unlink()
    with pytest.raises(RuntimeError, match="Unable to open"):
        isolbox.join("sf_buffer")
