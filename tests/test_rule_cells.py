# ===========================================================================
#  test_rule_cells.py     Rule checks over the cells of a configuration
# ===========================================================================

import pytest
from test_rules import box, nplus, tie, write

from nahwake.layout.layers import METAL1
from nahwake.rules import cells


def config(tmp_path, library, extra=(), layout='layout = "{folder}/{{cell}}.gds"'):
    lines = ["[library]", f"cells = {list(library)!r}".replace("'", '"'),
             layout.format(folder=tmp_path)]
    for name in extra:
        lines += ["[[cell]]", f'name = "{name}"']
    path = tmp_path / "block.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def strip(far):
    """A tie at the origin and an N+ area whose far corner lies far um from
    the tie's corner (1, 1), 3:4 in x and y."""
    return tie(0, 0, 1, 1) + nplus(2, 2, 1 + 0.6 * far, 1 + 0.8 * far)


def rails(space):
    """Two 0.31 um Metal1 lines over a 2 um run, space um apart."""
    return [(METAL1, box(0, 0, 0.31, 2)), (METAL1, box(0.31 + space, 0, 0.62 + space, 2))]


def main(capsys, path):
    code = cells.main([str(path)])
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    return code, figures, out, err


# ---------------------------------------------------------------------------
#  Cell list
# ---------------------------------------------------------------------------
def test_cells_of_the_library_and_the_cell_entries_once_each(tmp_path):
    path = config(tmp_path, ["alpha", "beta"], extra=["beta", "gamma"])
    assert [name for name, _ in cells.drawn_cells(path)] == ["alpha", "beta", "gamma"]
    assert cells.drawn_cells(path)[2][1] == tmp_path / "gamma.gds"


@pytest.mark.parametrize("text", ["", "[library\ncells = [", '[library]\ncells = ["alpha"]\n'])
def test_a_garbled_empty_or_layoutless_configuration_fails(tmp_path, text):
    path = tmp_path / "block.toml"
    path.write_text(text)
    with pytest.raises(cells.RuleError):
        cells.drawn_cells(path)


def test_a_missing_configuration_fails(tmp_path, capsys):
    code, figures, out, err = main(capsys, tmp_path / "none.toml")
    assert code == cells.ERROR and not figures and "does not exist" in err


# ---------------------------------------------------------------------------
#  Worst over the cells
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", [("near", "far"), ("far", "near")])
def test_worst_lu_b_is_the_farthest_cell_in_either_order(tmp_path, capsys, order):
    write(tmp_path / "near.gds", strip(12.0), name="near")
    write(tmp_path / "far.gds", strip(19.9), name="far")
    code, figures, out, err = main(capsys, config(tmp_path, order))
    assert code == cells.PASS, out + err
    assert float(figures["lu_b_um"]) == pytest.approx(19.9, abs=0.005)
    assert "worst LU.b in far" in out


@pytest.mark.parametrize("far, code", [(19.9, cells.PASS), (20.1, cells.FAIL)])
def test_lu_b_just_inside_or_past_the_limit(tmp_path, capsys, far, code):
    write(tmp_path / "one.gds", strip(far), name="one")
    result, figures, out, err = main(capsys, config(tmp_path, ["one"]))
    assert result == code, out + err
    assert ("rules: LU.b fails" in out) == (code == cells.FAIL)


@pytest.mark.parametrize("order", [("wide", "tight"), ("tight", "wide")])
def test_violations_add_over_the_cells_in_either_order(tmp_path, capsys, order):
    write(tmp_path / "wide.gds", strip(5.0) + rails(0.22), name="wide")
    write(tmp_path / "tight.gds", strip(5.0) + rails(0.21), name="tight")
    code, figures, out, err = main(capsys, config(tmp_path, order))
    assert code == cells.FAIL
    assert int(figures["wide_metal_violations"]) == 1
    assert float(figures["wide_metal_margin_um"]) == pytest.approx(-0.01, abs=1e-6)
    assert "tight: violation M1.e, 0.210 um" in out and "wide: violation" not in out
    assert "rules: wide-metal spacing fails" in out


def test_a_cell_without_n_plus_reports_none_and_is_no_distance(tmp_path, capsys):
    write(tmp_path / "metal.gds", rails(0.5), name="metal")
    write(tmp_path / "one.gds", strip(7.0), name="one")
    code, figures, out, err = main(capsys, config(tmp_path, ["metal", "one"]))
    assert code == cells.PASS, out + err
    assert "metal: no N+ area outside an NWell" in out
    assert float(figures["lu_b_um"]) == pytest.approx(7.0, abs=0.005)


def test_no_n_plus_in_any_cell_fails(tmp_path, capsys):
    write(tmp_path / "metal.gds", rails(0.5), name="metal")
    code, figures, out, err = main(capsys, config(tmp_path, ["metal"]))
    assert code == cells.ERROR and not figures


def test_a_missing_cell_layout_fails(tmp_path, capsys):
    write(tmp_path / "one.gds", strip(7.0), name="one")
    code, figures, out, err = main(capsys, config(tmp_path, ["one", "lost"]))
    assert code == cells.ERROR and not figures and "lost" in err
