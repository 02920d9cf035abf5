import pytest

from hagstone.table import TableError, read_point, read_raw_last, read_table


def write(cases, name, text):
    path = cases / name
    path.write_text(text)
    return path


def test_reads_two_vectors(cases):
    path = write(cases, "two_vectors.txt",
                 " 0.0 0.1 0.0 1.8\n 1e-9 0.2 1e-9 1.7\n 2e-9 0.3 2e-9 1.6\n")
    table = read_table(path, ["a", "b"])
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]
    assert list(table["a"]) == [0.1, 0.2, 0.3]
    assert list(table["b"]) == [1.8, 1.7, 1.6]


def test_missing_file_fails(cases):
    with pytest.raises(TableError):
        read_table(cases / "absent.txt", ["a"])


def test_ragged_row_fails(cases):
    path = write(cases, "ragged.txt", "0 1 0 2\n1e-9 1 1e-9\n")
    with pytest.raises(TableError):
        read_table(path, ["a", "b"])


def test_garbled_field_fails(cases):
    path = write(cases, "garbled.txt", "0 1\n1e-9 x1.0\n")
    with pytest.raises(TableError):
        read_table(path, ["a"])


def test_backwards_time_fails(cases):
    path = write(cases, "backwards.txt", "0 1\n2e-9 1\n1e-9 1\n")
    with pytest.raises(TableError):
        read_table(path, ["a"])


def test_empty_file_fails(cases):
    path = write(cases, "empty.txt", "")
    with pytest.raises(TableError):
        read_table(path, ["a"])


def test_not_a_number_fails(cases):
    path = write(cases, "nan.txt", "0 1\n1e-9 nan\n")
    with pytest.raises(TableError):
        read_table(path, ["a"])


# Operating points written by wrdata

def test_reads_an_operating_point(cases):
    path = write(cases, "point.txt", " 0.3 2.5e-10 0.3 -1.2e-13 0.3 0.25\n")
    point = read_point(path, ["row", "bitlines", "q"])
    assert point == {"row": 2.5e-10, "bitlines": -1.2e-13, "q": 0.25}


def test_point_with_two_rows_fails(cases):
    path = write(cases, "two_points.txt", "0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(TableError):
        read_point(path, ["a", "b"])


def test_short_point_fails(cases):
    path = write(cases, "short_point.txt", "0.3 1e-10 0.3\n")
    with pytest.raises(TableError):
        read_point(path, ["a", "b"])


def test_garbled_point_fails(cases):
    path = write(cases, "garbled_point.txt", "0.3 1e-1O 0.3 2\n")
    with pytest.raises(TableError):
        read_point(path, ["a", "b"])


def test_missing_point_fails(cases):
    with pytest.raises(TableError):
        read_point(cases / "absent_point.txt", ["a"])


# ASCII raw files written by ngspice

RAW = """Title: two nodes
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(q)\tvoltage
\t2\ti(vdd)\tcurrent
Values:
 0\t0.000000e+00
\t3.000000e-01
\t-1.000000e-12
 1\t4.000000e-06
\t2.500000e-01
\t-2.000000e-12
"""


def test_reads_the_last_raw_point(cases):
    path = write(cases, "two_points.raw", RAW)
    assert read_raw_last(path) == {"time": 4e-6, "v(q)": 0.25, "i(vdd)": -2e-12}


def test_raw_with_a_lost_value_fails(cases):
    path = write(cases, "lost_value.raw", RAW.replace("\t2.500000e-01\n", ""))
    with pytest.raises(TableError):
        read_raw_last(path)


def test_raw_with_a_wrong_count_fails(cases):
    path = write(cases, "wrong_count.raw", RAW.replace("No. Points: 2", "No. Points: 3"))
    with pytest.raises(TableError):
        read_raw_last(path)


def test_raw_with_a_garbled_value_fails(cases):
    path = write(cases, "garbled_value.raw", RAW.replace("2.500000e-01", "2.5OOOOOe-01"))
    with pytest.raises(TableError):
        read_raw_last(path)


def test_raw_without_variables_fails(cases):
    path = write(cases, "no_variables.raw", RAW.split("Variables:\n")[0])
    with pytest.raises(TableError):
        read_raw_last(path)


def test_missing_raw_fails(cases):
    with pytest.raises(TableError):
        read_raw_last(cases / "absent.raw")
