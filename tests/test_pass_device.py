# ===========================================================================
#  test_pass_device.py    Geometry of the pass device layout
# ===========================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import pytest
from test_layout import new_layout, off_grid, region

from nahwake.layout import pass_device as cell_module
from nahwake.layout.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2,
                                   METAL2_PIN, NWELL, PSD, VIA1, layer, um)
from nahwake.layout.pmos import pmos

SIZES = Path(__file__).resolve().parents[1] / "build" / "sizes" / "pass_device.json"


@pytest.fixture(scope="module")
def sizes():
    if not SIZES.exists():
        pytest.fail("build/sizes/pass_device.json is missing: run make sizes first")
    return json.loads(SIZES.read_text())


def device(sizes, role):
    return next(entry for entry in sizes["devices"] if entry["role"] == role)


@pytest.fixture(scope="module")
def drawn(sizes):
    layout = new_layout()
    return layout, cell_module.draw(layout, sizes)


def gates(cell):
    """(length, width) of each gate region of a cell, in dbu."""
    overlap = region(cell, ACTIV) & region(cell, GATPOLY)
    return [(polygon.bbox().width(), polygon.bbox().height()) for polygon in overlap.each()]


def transistors(cell):
    """The strapped row and the pull-up placed in the cell."""
    placed = {inst.cell.name.endswith("_strapped"): inst for inst in cell.each_inst()
              if inst.cell.name.startswith("pmos")}
    return placed[True], placed[False]


# ---------------------------------------------------------------------------
#  Devices against the sizes file
# ---------------------------------------------------------------------------
def test_fingers_and_width_match_the_sizes_file(sizes, drawn):
    layout, result = drawn
    row, pull = transistors(result.cell)
    assert len(gates(result.cell)) == len(gates(row.cell)) + len(gates(pull.cell))
    for inst, entry in ((row, device(sizes, "pass")), (pull, device(sizes, "pullup"))):
        found = gates(inst.cell)
        assert len(found) == entry["ng"]
        assert sum(width for length, width in found) == um(entry["w"])
        assert {length for length, width in found} == {um(entry["l"])}
        assert len({width for length, width in found}) == 1


def test_cell_is_on_grid_in_one_well(drawn):
    layout, result = drawn
    assert off_grid(result.cell) == []
    well = region(result.cell, NWELL)
    assert well.count() == 1
    assert (region(result.cell, PSD).sized(130) - well).is_empty()
    assert region(result.cell, PSD).count() == 1


# ---------------------------------------------------------------------------
#  Straps
# ---------------------------------------------------------------------------
def test_straps_run_the_row_and_are_wide(drawn):
    layout, result = drawn
    fingers, pullup = (inst.cell.bbox_per_layer(layer(layout, ACTIV)).transformed(inst.trans)
                       for inst in transistors(result.cell))
    assert pullup.left > fingers.right
    for net in ("VDD", "VOUT"):
        (level, strap), = result.pins[net]
        assert level == 2
        assert strap.height() >= um(cell_module.STRAP_MIN)
        assert strap.left <= fingers.left and strap.right >= fingers.right


def test_every_column_has_vias_to_its_own_strap(sizes, drawn):
    layout, result = drawn
    pass_mos = device(sizes, "pass")
    vias = region(result.cell, VIA1)
    columns = {}
    for net in ("VDD", "VOUT"):
        (level, strap), = result.pins[net]
        inside = vias & db.Region(strap)
        columns[net] = {polygon.bbox().center().x for polygon in inside.each()}
    assert len(columns["VDD"]) == pass_mos["ng"] // 2 + 1
    assert len(columns["VOUT"]) == (pass_mos["ng"] + 1) // 2
    assert not columns["VDD"] & columns["VOUT"]


def test_gate_bar_is_contacted_along_its_length(sizes):
    pass_mos = device(sizes, "pass")
    layout = new_layout()
    cell, terminals = pmos(layout, pass_mos["w"], pass_mos["l"], pass_mos["ng"], strapped=True)
    bar = terminals["g"]
    on_bar = region(cell, CONT) & db.Region(bar)
    assert on_bar.count() >= pass_mos["ng"]
    assert on_bar.bbox().width() > bar.width() * 0.9

    # No Metal1 of a column reaches the gate bar
    metal = region(cell, METAL1)
    pieces = [polygon for polygon in metal.each() if polygon.touches(bar)]
    assert len(pieces) == 1 and pieces[0].bbox() == bar
    assert sorted(terminals) == ["drains", "g", "s", "sources"]
    assert len(terminals["sources"]) + len(terminals["drains"]) == pass_mos["ng"] + 1


# ---------------------------------------------------------------------------
#  Ports
# ---------------------------------------------------------------------------
def test_every_port_is_labelled_on_metal2(sizes, drawn):
    layout, result = drawn
    texts = {shape.text.string for shape in result.cell.shapes(layer(layout, METAL2_PIN)).each(db.Shapes.STexts)}
    assert texts == set(sizes["ports"])
    metal = region(result.cell, METAL2)
    for net in sizes["ports"]:
        assert result.pins[net]
        for level, box in result.pins[net]:
            assert level == 2
            assert (db.Region(box) - metal).is_empty()


def test_unlabelled_drawing_keeps_its_pins(sizes):
    layout = new_layout()
    result = cell_module.draw(layout, sizes, labels=False)
    assert result.cell.shapes(layer(layout, METAL2_PIN)).is_empty()
    assert sorted(result.pins) == sorted(sizes["ports"])


def test_command_line(tmp_path, capsys):
    out = tmp_path / "pass_device.gds"
    assert cell_module.main(["pass_device", str(SIZES), str(out)]) == 0
    assert out.stat().st_size > 0
    assert "um2" in capsys.readouterr().out
    assert cell_module.main(["pass_device", str(SIZES)]) == 2


# ---------------------------------------------------------------------------
#  Refused sizes
# ---------------------------------------------------------------------------
def changed(sizes, role, change):
    data = copy.deepcopy(sizes)
    change(next(entry for entry in data["devices"] if entry["role"] == role))
    return data


@pytest.mark.parametrize("role, change", [
    ("pullup", lambda entry: entry["pins"].update(d="VOUT")),       # pull-up off the gate
    ("pass", lambda entry: entry["pins"].update(s="VOUT")),         # source off the well
    ("pass", lambda entry: entry["pins"].update(b="VOUT")),         # body off VDD
    ("pullup", lambda entry: entry.update(role="pass")),            # two pass devices
    ("pass", lambda entry: entry.update(ng=40)),                    # 2 um fingers, straps too narrow
])
def test_bad_sizes_fail(sizes, role, change):
    with pytest.raises(ValueError):
        cell_module.draw(new_layout(), changed(sizes, role, change))
