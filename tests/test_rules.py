# ===========================================================================
#  test_rules.py          LU.b and wide-metal checks on planted layouts
# ===========================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from nahwake.layout.layers import (ACTIV, IND, METAL1, METAL2, METAL3,
                                   METAL4, METAL5, NWELL, PSD, TOPMETAL2)
from nahwake.rules import lu_b, wide_metal

ROOT = Path(__file__).resolve().parents[1]
TOP = "planted"

# Turns that put the neighbour right of, above, left of and below the
# wide line drawn along y at the origin.
SIDES = {
    "right": db.DTrans(db.DTrans.R0),
    "above": db.DTrans(db.DTrans.R90),
    "left":  db.DTrans(db.DTrans.R180),
    "below": db.DTrans(db.DTrans.R270),
}


# ---------------------------------------------------------------------------
#  Helpers
# ---------------------------------------------------------------------------
def write(path, shapes, name=TOP):
    """A GDS of one cell holding shapes, a list of (pair, DBox in um)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for pair, box in shapes:
        cell.shapes(layout.layer(*pair)).insert(box)
    layout.write(str(path))
    return path


def run(module, capsys, path, *options, top=TOP):
    code = module.main([str(path), top, *options])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    """The key = value lines of a check's output."""
    found = {}
    for line in out.splitlines():
        if " = " in line:
            key, value = line.split(" = ", 1)
            found.setdefault(key, []).append(value)
    return {key: values if len(values) > 1 else values[0] for key, values in found.items()}


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2)


def tie(x1, y1, x2, y2):
    return [(ACTIV, box(x1, y1, x2, y2)), (PSD, box(x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, box(x1, y1, x2, y2))]


# ---------------------------------------------------------------------------
#  LU.b distances
# ---------------------------------------------------------------------------
# The tie is 1 um square at the origin and the N+ area's far corner lies
# 3:4 from the tie's corner (1, 1), so 0.6 d and 0.8 d away in x and y.
# d = 19.9 gives (1 + 11.94, 1 + 15.92) and d = 20.1 gives (1 + 12.06,
# 1 + 16.08).
@pytest.mark.parametrize("far, corner, code", [
    (19.9, (12.94, 16.92), 0),
    (20.1, (13.06, 17.08), 1),
])
def test_lu_b_corner(tmp_path, capsys, far, corner, code):
    path = write(tmp_path / "corner.gds", tie(0, 0, 1, 1) + nplus(2, 2, *corner))
    result, out, err = run(lu_b, capsys, path)
    assert result == code, out + err
    found = figures(out)
    assert float(found["lu_b_um"]) == pytest.approx(far, abs=0.005)
    assert found["lu_b_at"] == f"{corner[0]:.3f} {corner[1]:.3f}"


# Ties at both ends of an N+ strip, so the farthest point is the middle of
# the strip, which is no vertex. Ties [0, 1] and [1 + 2d, 2 + 2d] put it at
# x = 1 + d, d from both, on every y of the strip; the lowest is reported.
@pytest.mark.parametrize("far, code", [(19.9, 0), (20.1, 1)])
def test_lu_b_between_two_ties(tmp_path, capsys, far, code):
    right = 1 + 2 * far
    shapes = tie(0, 0, 1, 1) + tie(right, 0, right + 1, 1) + nplus(1.2, 0, right - 0.2, 1)
    path = write(tmp_path / "between.gds", shapes)
    result, out, err = run(lu_b, capsys, path)
    assert result == code, out + err
    found = figures(out)
    assert float(found["lu_b_um"]) == pytest.approx(far, abs=0.005)
    x, y = (float(value) for value in found["lu_b_at"].split())
    assert x == pytest.approx(1 + far, abs=0.005)
    assert y == 0.0


# Two N+ areas on either side of a 1 um tie at the origin. The near one's
# far corner lies 9 and 12 um from a tie corner (15 um), the far one's
# 11.94 and 15.92 um (19.9 um). The far one wins in either drawing order
# and on either side.
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("far_left", [False, True])
def test_lu_b_worst_place_in_any_order(tmp_path, capsys, swap, far_left):
    if far_left:
        far, near, corner = nplus(-11.94, 2, -1, 16.92), nplus(2, 2, 10, 13), (-11.94, 16.92)
    else:
        far, near, corner = nplus(2, 2, 12.94, 16.92), nplus(-9, 2, -1, 13), (12.94, 16.92)
    areas = far + near if swap else near + far
    path = write(tmp_path / "two.gds", tie(0, 0, 1, 1) + areas)
    result, out, err = run(lu_b, capsys, path)
    assert result == 0, out + err
    found = figures(out)
    assert float(found["lu_b_um"]) == pytest.approx(19.9, abs=0.005)
    assert found["lu_b_at"] == f"{corner[0]:.3f} {corner[1]:.3f}"


def test_lu_b_ignores_n_activ_in_nwell(tmp_path, capsys):
    shapes = tie(0, 0, 1, 1) + nplus(30, 0, 31, 1) + [(NWELL, box(29, -1, 32, 2))]
    path = write(tmp_path / "well.gds", shapes)
    result, out, err = run(lu_b, capsys, path)
    assert result == 0, out + err
    assert figures(out)["lu_b_um"] == "none"
    assert f"lu_b: no N+ area outside an NWell in {TOP}" in out


def test_lu_b_without_tie_fails(tmp_path, capsys):
    path = write(tmp_path / "bare.gds", nplus(0, 0, 1, 1))
    result, out, err = run(lu_b, capsys, path)
    assert result == 1
    assert figures(out)["lu_b_um"] == "inf"


# ---------------------------------------------------------------------------
#  Wide-metal spaces
# ---------------------------------------------------------------------------
def pair(metal, wide, length, space, neighbour, side="right", run=None):
    """A wide line of width wide along y and a neighbour of width neighbour
    space away over a run (um), the pair turned to side. Returns the
    shapes and the middle of the gap."""
    run = length if run is None else run
    turn = SIDES[side]
    shapes = [(metal, turn * box(0, 0, wide, length)),
              (metal, turn * box(wide + space, 0, wide + space + neighbour, run))]
    middle = turn * db.DPoint(wide + space / 2, min(length, run) / 2)
    return shapes, middle


def measured(tmp_path, capsys, shapes, count):
    """The wide-metal check's figures on shapes, with its exit status and
    violation count held to count."""
    path = write(tmp_path / "pair.gds", shapes)
    result, out, err = run(wide_metal, capsys, path)
    assert result == (1 if count else 0), out + err
    found = figures(out)
    assert found["wide_metal_violations"] == str(count)
    return found


def place(point):
    return f"{point.x:.3f} {point.y:.3f}"


# A 0.31 um line is wide on Metal1 (above 0.3 um), so its 0.22 um rule
# holds beside a 0.2 um neighbour over a 5 um run, and 0.40 um is wide on
# Metal3 (above 0.39 um), so 0.24 um holds. margin = space - rule.
@pytest.mark.parametrize("metal, name, width, rule, label", [
    (METAL1, "Metal1", 0.31, 0.22, "M1.e"),
    (METAL3, "Metal3", 0.40, 0.24, "M3.e"),
])
@pytest.mark.parametrize("side", sorted(SIDES))
@pytest.mark.parametrize("below, count", [(0.01, 1), (0.0, 0)])
def test_wide_line_space(tmp_path, capsys, metal, name, width, rule, label, side, below, count):
    space = round(rule - below, 3)
    shapes, middle = pair(metal, width, 5.0, space, 0.2, side)
    found = measured(tmp_path, capsys, shapes, count)
    assert found[f"wide_metal_space_um.{name}"] == (
        f"{space:.3f} rule {label} {rule:.3f} margin {space - rule:.3f} at {place(middle)}")
    if count:
        assert found["wide_metal_violation"] == f"{label} {space:.3f} below {rule:.3f} at {place(middle)}"


# A 0.30 um line is not wider than 0.3 um, so 0.21 um beside it is no
# wide-line space.
def test_metal1_line_of_exactly_the_width_is_not_wide(tmp_path, capsys):
    shapes, _ = pair(METAL1, 0.30, 5.0, 0.21, 0.2)
    path = write(tmp_path / "narrow.gds", shapes)
    result, out, err = run(wide_metal, capsys, path)
    assert result == 0, out + err
    found = figures(out)
    assert found["wide_metal_violations"] == "0"
    assert found["wide_metal_space_um.Metal1"] == "none (no line wider than 0.3 um)"


# The run must be above 1 um: 0.99 um of neighbour beside the 5 um wide
# line has no rule, 1.01 um has. The short piece is the neighbour in one
# case and the wide line in the other.
@pytest.mark.parametrize("short", ["neighbour", "wide"])
@pytest.mark.parametrize("run_length, count", [(0.99, 0), (1.01, 1)])
def test_metal1_parallel_run(tmp_path, capsys, short, run_length, count):
    if short == "neighbour":
        shapes, _ = pair(METAL1, 0.31, 5.0, 0.21, 0.2, run=run_length)
    else:
        shapes, _ = pair(METAL1, 0.31, run_length, 0.21, 0.2, run=5.0)
    found = measured(tmp_path, capsys, shapes, count)
    if not count:
        assert found["wide_metal_space_um.Metal1"].startswith("none (no neighbour within 2.4 um")


# A 10.01 um line over a 10.01 um run needs 0.6 um on every lower metal;
# 0.59 um passes the 0.22 or 0.24 um rule but not 0.6 um.
@pytest.mark.parametrize("level, metal", [(1, METAL1), (2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5)])
@pytest.mark.parametrize("side", ["left", "above"])
@pytest.mark.parametrize("space, count", [(0.59, 1), (0.60, 0)])
def test_ten_micron_rule(tmp_path, capsys, level, metal, side, space, count):
    shapes, middle = pair(metal, 10.01, 12.0, space, 0.3, side, run=10.01)
    found = measured(tmp_path, capsys, shapes, count)
    # margin = space - 0.6
    assert found[f"wide_metal_space_um.Metal{level}"] == (
        f"{space:.3f} rule M{level}.f 0.600 margin {space - 0.6:.3f} at {place(middle)}")


# TopMetal2 5.01 um wide over a 50.1 um run needs 5 um.
@pytest.mark.parametrize("side", sorted(SIDES))
@pytest.mark.parametrize("space, count", [(4.99, 1), (5.0, 0)])
def test_topmetal2_wide_line(tmp_path, capsys, side, space, count):
    shapes, middle = pair(TOPMETAL2, 5.01, 50.1, space, 2.0, side)
    found = measured(tmp_path, capsys, shapes, count)
    # margin = space - 5.0
    assert found["wide_metal_space_um.TopMetal2"] == (
        f"{space:.3f} rule TM2.bR 5.000 margin {space - 5.0:.3f} at {place(middle)}")


def test_topmetal2_in_inductor_is_not_wide(tmp_path, capsys):
    shapes, _ = pair(TOPMETAL2, 5.01, 50.1, 4.99, 2.0)
    path = write(tmp_path / "ind.gds", shapes + [(IND, box(-1, -1, 13, 52))])
    result, out, err = run(wide_metal, capsys, path)
    assert result == 0, out + err
    assert figures(out)["wide_metal_space_um.TopMetal2"] == "none (no line wider than 5 um)"


# Two Metal1 pairs 20 um apart at 0.25 and 0.23 um: the 0.23 um pair is
# reported, whichever is drawn first and whichever lies left.
@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("closer_left", [False, True])
def test_wide_metal_worst_place_in_any_order(tmp_path, capsys, swap, closer_left):
    wide_space, close_space = 0.25, 0.23
    shapes_wide, _ = pair(METAL1, 0.31, 5.0, wide_space, 0.2)
    shapes_close, middle = pair(METAL1, 0.31, 5.0, close_space, 0.2)
    shift = db.DTrans(db.DVector(20, 0))
    if closer_left:
        shapes_wide = [(metal, shift * shape) for metal, shape in shapes_wide]
    else:
        shapes_close = [(metal, shift * shape) for metal, shape in shapes_close]
        middle = shift * middle
    shapes = shapes_close + shapes_wide if swap else shapes_wide + shapes_close
    path = write(tmp_path / "two.gds", shapes)
    result, out, err = run(wide_metal, capsys, path)
    assert result == 0, out + err
    assert figures(out)["wide_metal_space_um.Metal1"] == f"0.230 rule M1.e 0.220 margin 0.010 at {place(middle)}"


def test_wide_metal_two_wide_lines_count_once(tmp_path, capsys):
    shapes = [(METAL2, box(0, 0, 0.5, 5)), (METAL2, box(0.7, 0, 1.2, 5))]
    path = write(tmp_path / "both.gds", shapes)
    result, out, err = run(wide_metal, capsys, path)
    assert result == 1, out + err
    assert figures(out)["wide_metal_violations"] == "1"


# ---------------------------------------------------------------------------
#  Refused inputs
# ---------------------------------------------------------------------------
def garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 40)
    return path


def truncated(path):
    whole = write(path.with_name("whole.gds"), tie(0, 0, 1, 1) + nplus(2, 2, 5, 5))
    data = whole.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def no_cell(path):
    db.Layout().write(str(path))
    return path


def empty_cell(path):
    return write(path, [])


INPUTS = {
    "missing file": lambda path: path,
    "garbled file": garbled,
    "truncated file": truncated,
    "layout without cells": no_cell,
    "empty cell": empty_cell,
}


@pytest.mark.parametrize("module", [lu_b, wide_metal])
@pytest.mark.parametrize("kind", sorted(INPUTS))
def test_bad_layout_fails(tmp_path, capsys, module, kind):
    path = INPUTS[kind](tmp_path / "bad.gds")
    result, out, err = run(module, capsys, path)
    assert result == 2
    assert out == ""
    assert err.strip()


@pytest.mark.parametrize("module", [lu_b, wide_metal])
def test_missing_top_cell_fails(tmp_path, capsys, module):
    path = write(tmp_path / "cell.gds", tie(0, 0, 1, 1) + [(METAL1, box(0, 0, 1, 1))])
    result, out, err = run(module, capsys, path, top="absent")
    assert result == 2
    assert out == ""
    assert "no cell absent" in err


def nokit_lyp(path, entries):
    properties = "".join(f"<properties><name>{name}</name><source>{source}</source></properties>"
                         for name, source in entries)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"<?xml version='1.0' encoding='UTF-8'?><layer-properties>{properties}</layer-properties>")
    return path


# The made-up kit nokit draws Activ on 2/0 and Metal1 on 9/0 and lacks the
# rest of the layers each check reads.
NOKIT = [("Activ.drawing", "2/0"), ("Metal1.drawing", "9/0"), ("pSD.drawing", "14/0")]


@pytest.mark.parametrize("module", [lu_b, wide_metal])
@pytest.mark.parametrize("route", ["option", "environment"])
def test_layer_map_of_another_kit_fails(tmp_path, capsys, monkeypatch, module, route):
    lyp = nokit_lyp(tmp_path / "nokit" / "nokit.lyp", NOKIT)
    path = write(tmp_path / "cell.gds", tie(0, 0, 1, 1) + [(METAL1, box(0, 0, 1, 1))])
    if route == "option":
        result, out, err = run(module, capsys, path, "--lyp", str(lyp))
    else:
        monkeypatch.setenv("NAHWAKE_LYP", str(lyp))
        result, out, err = run(module, capsys, path)
    assert result == 2
    assert out == ""
    assert "layer map does not match" in err


@pytest.mark.parametrize("module", [lu_b, wide_metal])
@pytest.mark.parametrize("text", [None, "<layer-properties><properties>", "<layer-properties/>"])
def test_unreadable_layer_map_fails(tmp_path, capsys, module, text):
    lyp = tmp_path / "nokit" / "nokit.lyp"
    if text is not None:
        lyp.parent.mkdir(parents=True)
        lyp.write_text(text)
    path = write(tmp_path / "cell.gds", tie(0, 0, 1, 1) + [(METAL1, box(0, 0, 1, 1))])
    result, out, err = run(module, capsys, path, "--lyp", str(lyp))
    assert result == 2
    assert out == ""
    assert err.strip()


def test_kit_without_pdk_root_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.delenv("NAHWAKE_LYP", raising=False)
    path = write(tmp_path / "cell.gds", tie(0, 0, 1, 1))
    result, out, err = run(lu_b, capsys, path)
    assert result == 2
    assert "PDK_ROOT" in err


# ---------------------------------------------------------------------------
#  Command line
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name, shapes, code, key", [
    ("lu_b", tie(0, 0, 1, 1) + nplus(2, 2, 13.06, 17.08), 1, "lu_b_um = 20.100"),
    ("wide_metal", [(METAL1, box(0, 0, 0.31, 5)), (METAL1, box(0.52, 0, 0.72, 5))], 1,
     "wide_metal_violations = 1"),
])
def test_module_runs_from_the_shell(tmp_path, name, shapes, code, key):
    path = write(tmp_path / "cell.gds", shapes)
    done = subprocess.run([sys.executable, "-m", f"nahwake.rules.{name}", str(path), TOP],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == code, done.stdout + done.stderr
    assert key in done.stdout.splitlines()

    missing = subprocess.run([sys.executable, "-m", f"nahwake.rules.{name}", str(tmp_path / "none.gds"), TOP],
                             cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert missing.returncode == 2
    assert missing.stdout == ""
