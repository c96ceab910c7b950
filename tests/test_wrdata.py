# ----------------------------------------------------------------------------
# test_wrdata.py : wrdata table reader
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from wrdata import read_table


class TableFault(Exception):
    pass


def test_columns_by_name(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time  V(out)  i(vdd)\n 0 1 2\n\n 1e-12 3 4\n")
    table = read_table(path, ("v(out)", "time"), 2, TableFault)
    assert np.allclose(table["v(out)"], [1, 3])
    assert np.allclose(table["time"], [0, 1e-12])


@pytest.mark.parametrize("text, reason", [
    ("time v\n0 1\n1 x\n", "line 3: non-numeric"),
    ("time v\n0 1\n1 2 3\n", "line 3: 3 fields"),
    ("time w\n0 1\n1 2\n", "missing column v"),
    ("time v\n0 1\n", "1 rows, at least 2"),
    ("time v\n0 1\n1 nan\n", "NaN"),
    ("", "empty file"),
])
def test_faults_raise_the_given_error(tmp_path, text, reason):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(TableFault, match=reason):
        read_table(path, ("time", "v"), 2, TableFault)


def test_missing_file(tmp_path):
    with pytest.raises(TableFault, match="not found"):
        read_table(tmp_path / "none.txt", ("time",), 1, TableFault)
