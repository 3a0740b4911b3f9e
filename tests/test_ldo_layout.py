# ===========================================================================
#  test_ldo_layout.py     Regulator floorplan and channel routing
# ===========================================================================

import json
import shutil
from pathlib import Path

import klayout.db as db
import pytest

from nahwake.layout import ldo
from nahwake.layout.layers import METAL4, METAL5_PIN, METAL5_TEXT, VIA4, layer, um

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "build" / "sizes"
PORTS = ["VDD", "VSS", "EN", "VREF", "VOUT", "VSENSE"]


def sizes_folder():
    if not (SIZES / "ldo.json").is_file():
        pytest.fail("build/sizes/ldo.json is missing: run make sizes first")
    return SIZES


@pytest.fixture(scope="module")
def drawn():
    layout = ldo.ldo(sizes_folder())
    return layout, layout.top_cell()


def shapes(cell, pair, recursive=False):
    index = layer(cell.layout(), pair)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


# ---------------------------------------------------------------------------
#  Block
# ---------------------------------------------------------------------------
def test_every_port_is_labelled_on_the_left_edge(drawn):
    layout, top = drawn
    labels = {}
    for shape in top.shapes(layer(layout, METAL5_TEXT)).each():
        labels[shape.text.string] = shape.text.x
    assert sorted(labels) == sorted(PORTS)
    pins = shapes(top, METAL5_PIN)
    assert all(box.left == 0 for box in (polygon.bbox() for polygon in pins.each()))
    assert pins.count() == len(PORTS)


def test_every_instance_is_placed_once_and_cload_lies_over_the_cells_without_mim(drawn):
    layout, top = drawn
    names = sorted(layout.cell(instance.cell_index).name for instance in top.each_inst())
    assert names == sorted(["cgm_bias", "error_amp", "pass_device", "divider", "ccomp", "cload", "gate_boost"])
    boxes = {layout.cell(instance.cell_index).name: instance.bbox() for instance in top.each_inst()}
    roof = boxes["cload"]
    for name in ("pass_device", "cgm_bias", "error_amp", "divider"):
        assert roof.contains(boxes[name].p1) and roof.contains(boxes[name].p2), name
    for name in ("gate_boost", "ccomp"):
        assert not roof.overlaps(boxes[name]), name


def test_top_level_metal4_runs_only_vertically(drawn):
    layout, top = drawn
    for polygon in shapes(top, METAL4).merged().each():
        box = polygon.bbox()
        assert polygon.is_box() and box.height() >= box.width(), str(box)


def test_pass_device_has_two_power_wires_on_each_strap(drawn):
    layout, top = drawn
    wide = [polygon.bbox() for polygon in shapes(top, METAL4).merged().each()
            if polygon.bbox().width() == um(ldo.POWER_WIRE)]
    assert len(wide) == 8    # pass VDD and VOUT, cload PLUS and MINUS, two each


# ---------------------------------------------------------------------------
#  Pieces
# ---------------------------------------------------------------------------
def test_via4_array_count_by_hand():
    # (1.5 - 2 * 0.05 + 0.29) / (0.19 + 0.29) = 3.5, so 3 across;
    # (3.0 - 0.1 + 0.29) / 0.48 = 6.6, so 6 along: 18 cuts.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("t")
    ldo.via4_array(cell, db.Box(0, 0, um(1.5), um(3.0)))
    assert cell.shapes(layer(layout, VIA4)).size() == 18
    with pytest.raises(ValueError):
        ldo.via4_array(cell, db.Box(0, 0, um(0.25), um(3.0)))


def test_junction_of_a_signal_needs_its_pad_inside_the_box():
    box = db.Box(0, 0, um(0.29), um(0.5))
    centre = um(0.29) // 2
    assert ldo.junction(2, box, centre, um(ldo.SIGNAL_WIRE)) is not None
    assert ldo.junction(2, box, centre + um(0.01), um(ldo.SIGNAL_WIRE)) is None


def test_power_junction_on_topmetal1_keeps_the_via_enclosure():
    box = db.Box(0, 0, um(10), um(3))
    meet = ldo.junction(6, box, um(5), um(ldo.POWER_WIRE))
    assert meet.bottom == um(ldo.TOP_CUT_TM1)
    assert meet.top == meet.bottom + um(ldo.JUNCTION_HEIGHT)
    assert ldo.junction(6, box, um(0.9), um(ldo.POWER_WIRE)) is None


def test_tracks_put_the_two_supplies_side_by_side():
    tracks, top = ldo.track_heights(["tap", "VOUT", "VSS", ldo.PASS_SUPPLY, "VDD", "gate"])
    order = sorted(tracks, key=lambda net: tracks[net][0])
    assert order[:2] == ["VDD", ldo.PASS_SUPPLY]
    assert tracks["VOUT"][1] == um(ldo.POWER_TRACK) and tracks["tap"][1] == um(ldo.SIGNAL_TRACK)
    assert top == max(centre + width // 2 for centre, width in tracks.values())


# ---------------------------------------------------------------------------
#  Sizes
# ---------------------------------------------------------------------------
def copy_sizes(tmp_path):
    folder = tmp_path / "sizes"
    shutil.copytree(sizes_folder(), folder, ignore=shutil.ignore_patterns("runs"))
    return folder


def test_missing_sizes_fail(tmp_path):
    folder = copy_sizes(tmp_path)
    (folder / "divider.json").unlink()
    with pytest.raises(ValueError, match="divider.json: missing"):
        ldo.load(folder)


def test_garbled_sizes_fail(tmp_path):
    folder = copy_sizes(tmp_path)
    (folder / "ldo.json").write_text("{ not json")
    with pytest.raises(ValueError, match="not JSON"):
        ldo.load(folder)


def test_unknown_cell_or_doubled_role_fails(tmp_path):
    folder = copy_sizes(tmp_path)
    top = json.loads((folder / "ldo.json").read_text())
    top["devices"][0]["cell"] = "nokit_cell"
    (folder / "ldo.json").write_text(json.dumps(top))
    with pytest.raises(ValueError, match="unknown cell"):
        ldo.load(folder)
    top = json.loads((SIZES / "ldo.json").read_text())
    top["devices"][1]["role"] = top["devices"][0]["role"]
    (folder / "ldo.json").write_text(json.dumps(top))
    with pytest.raises(ValueError, match="exactly one instance"):
        ldo.load(folder)
