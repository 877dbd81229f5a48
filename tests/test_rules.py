import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from lauwin import params
from lauwin.layout import layers, lna
from lauwin.layout.guard_ring import guard_ring

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "rules/lna.lydrc"


def run_deck(layout_path, report=None, folder=ROOT):
    """Run the rule deck as make rules does; return (exit code, stdout + stderr)."""
    assert shutil.which("klayout"), "klayout is not on the path"
    command = ["klayout", "-b", "-r", str(DECK), "-rd", f"input={layout_path}"]
    if report:
        command += ["-rd", f"report={report}"]
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("block") / "lna.gds"
    lna.build(params.read(ROOT / "designs/lna/lna.param")).layout.write(str(path))
    return path


def edited(built, folder, change):
    """A copy of the built block with `change(layout, top)` applied."""
    layout = db.Layout()
    layout.read(str(built))
    change(layout, layout.top_cell())

    # The MIM top-plate cuts are most of the block's shapes and the deck leaves them out of
    # its nets, so the edited copies drop them to keep the test short.
    for cell in layout.each_cell():
        if not cell.shapes(layout.layer(*layers.CAPM)).is_empty():
            cell.shapes(layout.layer(*layers.VIA3)).clear()
    path = folder / "edited.gds"
    layout.write(str(path))
    return path


def device_box(top, name):
    """The placed bounding box of a cell instance in the top cell, in um."""
    boxes = [instance.dbbox() for instance in top.each_inst() if instance.cell.name == name]
    assert len(boxes) == 1, f"expected one instance of {name}"
    return boxes[0]


def remove_pair_ring(layout, top):
    layout.delete_cell(layout.cell("ring_pair").cell_index())


def cut_gap(width):
    def change(layout, top):
        ring = layout.cell("ring_pair")
        box = ring.bbox()
        middle = box.center().x
        gap = db.Box(middle - width // 2, box.top - 2000, middle + width - width // 2, box.top)
        shapes = ring.shapes(layout.layer(*layers.TAP))
        tap = db.Region(shapes) - db.Region(gap)
        shapes.clear()
        shapes.insert(tap)
    return change


def rings_around(*devices):
    """Swap the pair ring for one new ring around each group of devices."""
    def change(layout, top):
        boxes = [[device_box(top, name) for name in group] for group in devices]
        remove_pair_ring(layout, top)
        for index, group in enumerate(boxes):
            inner = group[0]
            for box in group[1:]:
                inner += box
            part = guard_ring(layout, f"ring_test{index}", inner, lna.RING)
            top.insert(db.DCellInstArray(part.cell.cell_index(), db.DCplxTrans()))
    return change


def drop_ring_contacts(layout, top):
    layout.cell("ring_pair").shapes(layout.layer(*layers.MCON)).clear()


def test_built_block_passes(built, tmp_path):
    # relative paths as make passes them, the report in a folder apart from the layout
    (tmp_path / "gds").mkdir()
    (tmp_path / "rules").mkdir()
    shutil.copy(built, tmp_path / "gds/lna.gds")
    code, out = run_deck("gds/lna.gds", "rules/lna.lyrdb", folder=tmp_path)
    assert code == 0, out
    assert "input pair (2 devices on outp, outn) inside one closed p-tap ring tied to vss" in out
    assert (tmp_path / "rules/lna.lyrdb").is_file()
    assert "ERROR" not in out


def test_gap_in_ring_fails(built, tmp_path):
    # one grid step, the narrowest gap the generator can draw
    path = edited(built, tmp_path, cut_gap(5))
    code, out = run_deck(path, tmp_path / "gap.lyrdb")
    assert code == 1, out
    for net in ("outp", "outn"):
        assert f"guard ring: {net} device at" in out
    assert out.count("lies in no closed p-tap ring, the p-tap around it is open") == 2
    assert "2 violations" in out
    assert "ring_open" in (tmp_path / "gap.lyrdb").read_text()


# The device left outside the ring must be named, whichever of the two it is. Only the new ring
# around Mcg is also reported as not tied to vss.
@pytest.mark.parametrize("ringed, left_out, ringed_net, violations", [("mcg", "outn", "outp", 2),
                                                                      ("mcs", "outp", "outn", 1)])
def test_ring_around_one_device_fails(built, tmp_path, ringed, left_out, ringed_net, violations):
    path = edited(built, tmp_path, rings_around([ringed]))
    code, out = run_deck(path)
    assert code == 1, out
    assert f"guard ring: {left_out} device at" in out
    assert f"guard ring: {ringed_net} device at" not in out
    assert out.count("lies in no closed p-tap ring, no p-tap ring surrounds it") == 1
    assert f"{violations} violations" in out


def test_separate_rings_fail(built, tmp_path):
    path = edited(built, tmp_path, rings_around(["mcg"], ["mcs"]))
    code, out = run_deck(path)
    assert code == 1, out
    assert "outp and outn devices lie in 2 separate p-tap rings instead of one" in out
    assert "lies in no closed" not in out


def test_no_ring_fails(built, tmp_path):
    path = edited(built, tmp_path, remove_pair_ring)
    code, out = run_deck(path)
    assert code == 1, out
    assert out.count("lies in no closed p-tap ring, no p-tap ring surrounds it") == 2


def test_untied_ring_fails(built, tmp_path):
    path = edited(built, tmp_path, drop_ring_contacts)
    code, out = run_deck(path)
    assert code == 1, out
    assert "around the input pair is not tied to vss" in out
    assert "1 violations" in out


def test_missing_layout_fails(tmp_path):
    code, out = run_deck(tmp_path / "none.gds")
    assert code == 1, out
    assert "none.gds: no such layout" in out


def test_report_folder_missing_fails(built, tmp_path):
    code, out = run_deck(built, tmp_path / "none/lna.lyrdb")
    assert code == 1, out
    assert "folder missing or not writable" in out


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "bad.gds").write_text("not a layout\n")
    code, out = run_deck(tmp_path / "bad.gds")
    assert code == 1, out
    assert "bad.gds: unreadable layout" in out

