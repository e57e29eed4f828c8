import numpy as np
import pytest

from stovik import wrdata
from stovik.cli import InputError


def test_columns_come_back_under_their_names(case):
    table = wrdata.read(case("table_ngspice.txt"))
    assert list(table) == ["time", "v(xdut.vswh)", "iout"]
    assert table["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert table["iout"].tolist() == [1e-11, 2.04e-6, 1.02e-5, 1.02e-5]


def test_scale_listed_again_as_a_vector_merges(case):
    table = wrdata.read(case("table_scale_twice.txt"))
    assert list(table) == ["code", "iout"]
    assert table["code"].tolist() == [0.0, 1.0, 2.0]


def test_twin_columns_that_differ_fail(case):
    with pytest.raises(InputError, match="two different columns named iout"):
        wrdata.read(case("table_twins_differ.txt"))


@pytest.mark.parametrize("name, message", [
    ("table_empty.txt", "empty table"),
    ("table_no_header.txt", "no header line"),
    ("table_header_only.txt", "no rows"),
    ("table_short_row.txt", "line 4: short row, 2 values under 3 names"),
    ("table_long_row.txt", "line 3: long row, 4 values under 3 names"),
    ("table_truncated.txt", "line 5: short row"),
    ("table_garbled.txt", "line 4: '1.02000O00e-05' is not a number"),
    ("table_nan.txt", "line 3: nan is not a finite number"),
    ("table_cut_short.txt", "line 4: 1.020079000 has no exponent, so the number was cut short"),
])
def test_bad_table_fails(case, name, message):
    with pytest.raises(InputError, match=message):
        wrdata.read(case(name))


def test_binary_file_fails(tmp_path):
    path = tmp_path / "run.raw"
    path.write_bytes(b"Binary:\n\xff\xfe\x00\x80")
    with pytest.raises(InputError, match="not a text file"):
        wrdata.read(path)


def test_missing_column_names_the_ones_there(case):
    path = case("table_ngspice.txt")
    with pytest.raises(InputError, match=r"no column code \(columns: time v\(xdut.vswh\) iout\)"):
        wrdata.column(wrdata.read(path), "code", path)


def test_written_values_read_back(write_table):
    time = np.linspace(0, 1e-6, 101)
    current = 1.02e-5 * np.sin(time * 1e7)
    table = wrdata.read(write_table("wave.txt", time=time, iout=current))
    assert np.allclose(table["iout"], current, rtol=1e-8, atol=0)


def test_cli_counts_rows_and_columns(cli, case):
    assert cli("wrdata", case("table_ngspice.txt")).figures == {"rows": 4, "columns": 3}


def test_cli_fails_on_truncated_table(cli, case):
    assert "line 5: short row" in cli("wrdata", case("table_truncated.txt")).error()


def test_cli_fails_on_missing_file(cli, tmp_path):
    assert "No such file" in cli("wrdata", tmp_path / "absent.txt").error()
