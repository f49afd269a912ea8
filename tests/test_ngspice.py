import re
import shutil

import pytest

from mantle.ngspice import NgspiceError, read_columns, read_values, run

HEADER = " v(mid)          v(top)          i(v1)          \n"
ROWS = (" 7.50000000e-01  1.00000000e+00 -2.50000000e-04 \n"
        " 3.75000000e-01  5.00000000e-01 -1.25000000e-04 \n")

DIVIDER = """two resistors
V1 top 0 1
R1 top mid 1k
R2 mid 0 3k
.control
set wr_vecnames
set wr_singlescale
op
wrdata divider.dat v(mid) v(top)
{extra}.endc
.end
"""


def written(tmp_path, text, name="out.dat"):
    path = tmp_path / name
    path.write_text(text)
    return path


# WRDATA FILES
def test_columns_are_read_by_name(tmp_path):
    path = written(tmp_path, HEADER + ROWS)
    assert read_columns(path, ("i(v1)", "v(mid)")) == {"i(v1)": [-2.5e-4, -1.25e-4], "v(mid)": [0.75, 0.375]}


def test_header_repeated_by_appendwrite_is_skipped(tmp_path):
    path = written(tmp_path, HEADER + ROWS + HEADER + ROWS)
    assert read_columns(path, ("v(top)",)) == {"v(top)": [1.0, 0.5, 1.0, 0.5]}


def test_duplicate_column_takes_the_first(tmp_path):
    path = written(tmp_path, " gate  drain  gate\n 0.01  0.02  0.03\n 0.04  0.05  0.06\n")
    assert read_columns(path, ("gate", "drain")) == {"gate": [0.01, 0.04], "drain": [0.02, 0.05]}


def test_blank_lines_are_ignored(tmp_path):
    path = written(tmp_path, "\n" + HEADER + "\n" + ROWS + "\n\n")
    assert read_columns(path, ("v(mid)",)) == {"v(mid)": [0.75, 0.375]}


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    ("\n  \n", "is empty"),
    (HEADER, "holds a header and no values"),
    (HEADER + HEADER, "holds a header and no values"),
    (" v(top)  i(v1)\n 1.0  2.0\n", "has no column 'v(mid)'"),
    (HEADER + " 7.5e-01  1.0e+00\n", "line 2 has 2 values for 3 columns"),
    (HEADER + ROWS + " 7.5e-01  1.0e+00  1.0e-04  2.0\n", "line 4 has 4 values for 3 columns"),
    (HEADER + " 7.5e-01  1.0e-0x  1.0e-04\n", "line 2 holds a value that is not a number"),
    (HEADER + " 7.5e-01  nan  1.0e-04\n", "line 2 holds a value that is not finite"),
    (HEADER + ROWS + " inf  1.0e+00  1.0e-04\n", "line 4 holds a value that is not finite"),
    (HEADER + " 7.5e-01  -inf  1.0e-04\n", "line 2 holds a value that is not finite"),
])
def test_garbled_wrdata_file_is_an_error_naming_it(tmp_path, text, message):
    path = written(tmp_path, text)
    with pytest.raises(NgspiceError, match=re.escape(str(path)) + ": " + re.escape(message)):
        read_columns(path, ("v(mid)", "v(top)"))


TIMED = " time  v(mid)\n 1.0e-06  0.75\n 2.0e-06  0.375\n"


def test_a_rising_column_that_rises_is_read(tmp_path):
    path = written(tmp_path, TIMED + " 2.000001e-06  0.5\n")
    assert read_columns(path, ("v(mid)",), rising="time") == {"v(mid)": [0.75, 0.375, 0.5]}


@pytest.mark.parametrize("text, message", [
    (TIMED + " 2.0e-06  0.5\n", "line 4 does not rise in time"),
    (TIMED + " 1.5e-06  0.5\n", "line 4 does not rise in time"),
    (" time  v(mid)\n 3.0e-06  0.75\n 2.0e-06  0.375\n 1.0e-06  0.5\n", "line 3 does not rise in time"),
    (" v(mid)\n 0.75\n", "has no column 'time'"),
], ids=["row written twice", "time falls", "time runs backwards", "no time column"])
def test_a_rising_column_that_does_not_rise_is_an_error_naming_the_line(tmp_path, text, message):
    path = written(tmp_path, text)
    with pytest.raises(NgspiceError, match=re.escape(str(path)) + ": " + re.escape(message)):
        read_columns(path, ("v(mid)",), rising="time")


def test_missing_wrdata_file_is_an_error_naming_it(tmp_path):
    path = tmp_path / "absent.dat"
    with pytest.raises(NgspiceError, match=re.escape(str(path)) + ": ngspice wrote no such file"):
        read_columns(path, ("v(mid)",))


def test_wrdata_file_that_is_not_text_is_an_error(tmp_path):
    path = tmp_path / "out.dat"
    path.write_bytes(HEADER.encode() + b"\xff\xfe\n")
    with pytest.raises(NgspiceError, match=re.escape(str(path)) + ": cannot be read"):
        read_columns(path, ("v(mid)",))


# BATCH RUNS
@pytest.fixture
def batch(tmp_path, monkeypatch):
    """A run folder, with PDK_ROOT set to an empty folder: the decks here load no kit."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = tmp_path / "kit"
    kit.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    folder = tmp_path / "run"
    folder.mkdir()
    return folder


def deck(folder, extra=""):
    path = folder / "divider.sp"
    path.write_text(DIVIDER.format(extra=extra))
    return path


def test_small_deck_runs_and_leaves_a_log(batch):
    output = run(deck(batch), batch)
    assert "two resistors" in output
    assert (batch / "divider.log").read_text() == output
    assert read_columns(batch / "divider.dat", ("v(mid)", "v(top)")) == {"v(mid)": [0.75], "v(top)": [1.0]}


def test_error_that_ngspice_survives_fails_the_run(batch):
    path = deck(batch, "let x = v(nosuchnode)\n")
    with pytest.raises(NgspiceError, match=re.escape(str(batch / "divider.sp")) + ": ngspice reported: "):
        run(path, batch)
    assert "nosuchnode" in (batch / "divider.log").read_text()


def test_missing_deck_fails_the_run(batch):
    with pytest.raises(NgspiceError, match=re.escape(str(batch / "absent.sp")) + ": ngspice exited 1"):
        run(batch / "absent.sp", batch)


def test_ngspice_missing_from_path_fails(batch, tmp_path, monkeypatch):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(NgspiceError, match="ngspice is not on PATH"):
        run(deck(batch), batch)
    assert not (batch / "divider.log").exists()


@pytest.mark.parametrize("value", [None, ""], ids=["unset", "empty"])
def test_pdk_root_unset_fails(batch, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT")
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(NgspiceError, match="PDK_ROOT is not set"):
        run(deck(batch), batch)
    assert not (batch / "divider.log").exists()


# ECHOED VALUES
def test_echoed_values_with_an_optional_name(tmp_path):
    path = tmp_path / "run.meas"
    path.write_text("a 1\n\nb -2.5e-3\nc 4\n")
    assert read_values(path, ("a", "b"), ("c", "d")) == {"a": 1.0, "b": -2.5e-3, "c": 4.0}


@pytest.mark.parametrize("text, message", [
    ("a 1\n", "has no b"),
    ("a 1\nb 2\ne 3\n", "line 3 is not one known name"),
    ("a 1\nb 2\nb 3\n", "line 3 gives b a second time"),
    ("a 1\nb two\n", "line 2 holds a value that is not a number"),
    ("a 1\nb nan\n", "line 2 holds a value that is not finite"),
    ("a 1 2\nb 2\n", "line 1 is not one known name"),
], ids=["required missing", "unknown name", "twice", "word", "nan", "two values"])
def test_echoed_values_refused(tmp_path, text, message):
    path = tmp_path / "run.meas"
    path.write_text(text)
    with pytest.raises(NgspiceError, match=message):
        read_values(path, ("a", "b"), ("c",))


def test_echoed_values_missing_file(tmp_path):
    with pytest.raises(NgspiceError, match="ngspice wrote no such file"):
        read_values(tmp_path / "run.meas", ("a",))
