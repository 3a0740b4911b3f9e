# ===========================================================================
#  test_divider.py        Geometry and ratio of the divider layout
# ===========================================================================

import copy
import json
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
from test_layout import new_layout, off_grid, region

from nahwake.layout import divider as cell_module
from nahwake.layout.layers import (ACTIV, CONT, GATPOLY, METAL1, METAL1_PIN,
                                   METAL1_TEXT, METAL2, METAL2_PIN,
                                   METAL2_TEXT, POLYRES, PSD, SALBLOCK, VIA1,
                                   layer, um)

SIZES = Path(__file__).resolve().parents[1] / "build" / "sizes" / "divider.json"


@pytest.fixture(scope="module")
def sizes():
    if not SIZES.exists():
        pytest.fail("build/sizes/divider.json is missing: run make sizes first")
    return json.loads(SIZES.read_text())


@pytest.fixture(scope="module")
def drawn(sizes):
    layout = new_layout()
    return layout, cell_module.draw(layout, sizes)


def bodies(cell):
    """Drawn rppd bodies, one box each, from left to right and bottom up."""
    boxes = [polygon.bbox() for polygon in region(cell, POLYRES).each()]
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


# ---------------------------------------------------------------------------
#  Nets of the unit heads
# ---------------------------------------------------------------------------
def head_nets(layout, cell):
    """For each body, the names of the nets at its two heads, from an
    extraction of poly heads, contacts, Metal1, Via1 and Metal2 with the
    port labels. Unlabelled nets are named by their cluster id."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    poly = extractor.make_layer(layer(layout, GATPOLY), "poly")
    body = extractor.make_layer(layer(layout, POLYRES), "body")
    heads = poly - body
    extractor.register(heads, "heads")
    stack = [heads,
             extractor.make_layer(layer(layout, CONT), "cont"),
             extractor.make_layer(layer(layout, METAL1), "metal1"),
             extractor.make_layer(layer(layout, VIA1), "via1"),
             extractor.make_layer(layer(layout, METAL2), "metal2")]
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    labels = {"metal1": (stack[2], METAL1_PIN, METAL1_TEXT), "metal2": (stack[4], METAL2_PIN, METAL2_TEXT)}
    for name, (metal, *pairs) in labels.items():
        for pair in pairs:
            extractor.connect(metal, extractor.make_text_layer(layer(layout, pair), f"{name}_{pair[1]}"))
    extractor.extract_netlist()

    def name(point):
        net = extractor.probe_net(heads, point)
        assert net is not None, f"no head at {point}"
        return net.name or f"n{net.cluster_id}"

    nets = []
    for box in bodies(cell):
        middle = box.center().y
        nets.append((name(db.Point(box.left - 100, middle)), name(db.Point(box.right + 100, middle))))
    return nets


def tap_ratio(units):
    """V(TAP)/V(VSENSE) of the network of (net, net, resistance) units with
    VSS grounded."""
    nodes = sorted({net for one, two, value in units for net in (one, two)} - {"VSS", "VSENSE"})
    index = {net: position for position, net in enumerate(nodes)}
    conductance = np.zeros((len(nodes), len(nodes)))
    current = np.zeros(len(nodes))
    for one, two, value in units:
        for here, there in ((one, two), (two, one)):
            if here in index:
                conductance[index[here], index[here]] += 1 / value
                if there in index:
                    conductance[index[here], index[there]] -= 1 / value
                elif there == "VSENSE":
                    current[index[here]] += 1 / value
    voltages = np.linalg.solve(conductance, current)
    return voltages[index["TAP"]]


# ---------------------------------------------------------------------------
#  Units against the sizes file
# ---------------------------------------------------------------------------
def test_bodies_match_the_sizes_file(sizes, drawn):
    layout, result = drawn
    found = bodies(result.cell)
    assert len(found) == len(sizes["devices"])
    (w, l), = {(entry["w"], entry["l"]) for entry in sizes["devices"]}
    salblock = region(result.cell, SALBLOCK)
    for box in found:
        assert box.width() == um(l)
        assert box.height() == um(w)

        # The model's l runs between the SalBlock edges
        block = (salblock & db.Region(box.enlarged(0, um(0.1)))).bbox()
        assert (block.left, block.right) == (box.left, box.right)


def test_drawn_ratio_is_two_thirds(drawn):
    layout, result = drawn
    units = [(one, two, box.width() / box.height())
             for (one, two), box in zip(head_nets(layout, result.cell), bodies(result.cell))]
    between = {frozenset((one, two)) for one, two, value in units}
    assert frozenset(("VSENSE", "TAP")) in between
    assert sum(1 for one, two, value in units if {one, two} == {"VSS"}) == 2
    assert tap_ratio(units) == pytest.approx(2 / 3, rel=1e-9)


def test_units_follow_the_schematic_chain(sizes, drawn):
    layout, result = drawn
    nets = head_nets(layout, result.cell)
    internal = [name for pair in nets for name in pair if name not in sizes["ports"]]
    assert len(set(internal)) == 1 and len(internal) == 2
    dummies = [pair for pair in nets if set(pair) == {"VSS"}]
    assert len(dummies) == sum(entry["role"] == "dummy" for entry in sizes["devices"])


# ---------------------------------------------------------------------------
#  Tie, ports and grid
# ---------------------------------------------------------------------------
def test_tie_strip_runs_under_the_units(drawn):
    layout, result = drawn
    assert off_grid(result.cell) == []
    body = region(result.cell, POLYRES).bbox()
    tie = region(result.cell, ACTIV) & region(result.cell, PSD)
    assert tie.count() == 1
    strip = tie.bbox()
    assert strip.top < body.bottom
    assert strip.left <= body.left and strip.right >= body.right
    (level, box) = result.pins["VSS"][0]
    assert level == 1 and (db.Region(box) - region(result.cell, METAL1)).is_empty()


def test_ports_are_labelled_where_the_pins_are(sizes, drawn):
    layout, result = drawn
    texts = set()
    for pair in (METAL1_PIN, METAL2_PIN):
        texts |= {shape.text.string for shape in result.cell.shapes(layer(layout, pair)).each(db.Shapes.STexts)}
    assert texts == set(sizes["ports"])
    assert [level for level, box in result.pins["VSENSE"]] == [2]
    assert [level for level, box in result.pins["TAP"]] == [2]


def test_command_line(tmp_path, capsys):
    out = tmp_path / "divider.gds"
    assert cell_module.main(["divider", str(SIZES), str(out)]) == 0
    assert out.stat().st_size > 0
    assert "um2" in capsys.readouterr().out
    assert cell_module.main(["divider", str(SIZES)]) == 2


# ---------------------------------------------------------------------------
#  Refused sizes
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, change", [
    ("R1", lambda entry: entry.update(l=29.4)),               # unequal units
    ("RDA", lambda entry: entry["pins"].update({"2": "TAP"})),  # dummy off VSS
    ("R2A", lambda entry: entry["pins"].update(bn="TAP")),      # body off the substrate
    ("R2B", lambda entry: entry["pins"].update({"2": "TAP"})),  # no chain
])
def test_bad_sizes_fail(sizes, name, change):
    data = copy.deepcopy(sizes)
    change(next(entry for entry in data["devices"] if entry["name"] == name))
    with pytest.raises(ValueError):
        cell_module.draw(new_layout(), data)
