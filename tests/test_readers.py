from pathlib import Path

import numpy as np
import pytest

from dersa.readers import DataError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_columns_by_name():
    data = read_wrdata(CASES / "wrdata_good.dat")
    assert list(data) == ["time", "i_elec", "v(a)"]
    np.testing.assert_allclose(data["time"], [0, 1e-10, 2e-10, 4e-10], rtol=0, atol=0)
    np.testing.assert_allclose(data["i_elec"], [0, 1e-7, 2e-7, 4e-7], rtol=1e-12)
    np.testing.assert_allclose(data["v(a)"], [0, 1e-4, 2e-4, 4e-4], rtol=1e-12)


@pytest.mark.parametrize("case, message", [
    ("missing.dat", "no such file"),
    ("wrdata_empty.dat", "empty"),
    ("wrdata_header_only.dat", "no data rows"),
    ("wrdata_no_header.dat", "header"),
    ("wrdata_repeated_name.dat", "repeated"),
    ("wrdata_short_row.dat", "line 4 has 2 values"),
    ("wrdata_text_cell.dat", "line 5 holds a value that is not a number"),
    ("wrdata_nan.dat", "line 3 holds a value that is not finite"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(DataError, match=message):
        read_wrdata(CASES / case)


def test_a_folder_is_not_a_file():
    with pytest.raises(DataError):
        read_wrdata(CASES)
