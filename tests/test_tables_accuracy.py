# ===========================================================================
#  test_tables_accuracy.py  Worst-error pick of the table accuracy probe
# ===========================================================================

import math

import pytest

from nahwake import tables_accuracy


def row(name, id_error, gm_error):
    return ((name,), {"id": id_error, "gm": gm_error})


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_magnitude_in_either_order(order):
    rows = [row("small", 0.01, -0.02), row("large", -0.03, 0.005)][::order]
    assert tables_accuracy.worst(rows, "id")[0] == ("large",)
    assert tables_accuracy.worst(rows, "gm")[0] == ("small",)


def test_worst_of_no_rows_fails():
    with pytest.raises(ValueError, match="no rows"):
        tables_accuracy.worst([], "id")


def test_worst_with_a_missing_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        tables_accuracy.worst([row("bad", math.nan, 0.0), row("good", 0.01, 0.0)], "id")


def test_missing_tables_fail(tmp_path, capsys):
    assert tables_accuracy.main(["--tables", str(tmp_path / "absent"), "--work", str(tmp_path / "work")]) == 1
    assert "does not exist" in capsys.readouterr().err
