import pytest

from lodoubler import spectrum
from lodoubler.records import RecordError, read_record

GOOD = "0.0 1.0 0.0 2.0\n1.0e-9 1.5 1.0e-9 2.5\n2.0e-9 1.2 2.0e-9 2.2\n"


def write(tmp_path, text):
    path = tmp_path / "record.dat"
    path.write_text(text)
    return path


def test_good_record(tmp_path):
    time, (first, second) = read_record(write(tmp_path, GOOD), 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(second) == [2.0, 2.5, 2.2]


def test_repeated_time_point_keeps_later(tmp_path):
    time, (value,) = read_record(write(tmp_path, "0 1\n1e-9 2\n1e-9 3\n2e-9 4\n"), 1)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert list(value) == [1.0, 3.0, 4.0]


@pytest.mark.parametrize("text", [
    "",
    GOOD + "3.0e-9 1.1 3.0e-9\n",
    GOOD.replace("1.5", "1.5q"),
    GOOD + "1.5e-9 1.0 1.5e-9 2.0\n",
    GOOD.replace("2.5", "nan"),
    GOOD.replace("1.0e-9 2.5", "1.1e-9 2.5"),
], ids=["empty", "truncated", "garbled", "decreasing", "nan", "scales differ"])
def test_bad_record_fails(tmp_path, text):
    with pytest.raises(RecordError):
        read_record(write(tmp_path, text), 2)


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "none.dat", 1)


def test_cli_fails_on_garbled_record(tmp_path, capsys):
    path = write(tmp_path, "0 0.9\n1e-12 0.9x\n")
    assert spectrum.main([str(path), "--f0", "1.2e9", "--periods", "8"]) != 0
    assert capsys.readouterr().out == ""
