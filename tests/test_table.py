import pytest

from hagstone.table import TableError, read_table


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
