import pytest

from lodoubler import settlecompare

HEADER = "row,where,value,unit,netlist\n"


def values_file(tmp_path, lines, name="values.csv"):
    path = tmp_path / name
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def sample_lines(settle, sample, h2, rejections):
    lines = [f"h2_output_mismatch,ss_hot settle={settle} sample {sample},{h2},mV,layout"]
    for row, value in zip(settlecompare.REJECTION_ROWS, rejections):
        lines.append(f"{row},ss_hot settle={settle} sample {sample},{value},dB,layout")
    return lines


def test_known_differences(tmp_path, capsys):
    lines = (sample_lines("4.9e-08", 1, 50.0, (30.0, 70.0, 40.0))
             + sample_lines("2e-08", 1, 50.0 * 10 ** (0.05 / 20), (30.2, 69.0, 40.1))
             + sample_lines("4.9e-08", 2, 60.0, (25.0, 72.0, 41.0))
             + sample_lines("2e-08", 2, 60.0 * 10 ** (-0.02 / 20), (24.9, 72.3, 41.0)))
    path = values_file(tmp_path, lines)
    values = settlecompare.read_samples(path, ("h2_output_mismatch", *settlecompare.REJECTION_ROWS))
    table = settlecompare.compare(values, "4.9e-08", "2e-08")
    assert [entry["sample"] for entry in table] == [1, 2]
    assert table[0]["h2_output_mismatch"] == pytest.approx(0.05, abs=1e-9)
    assert table[1]["h2_output_mismatch"] == pytest.approx(-0.02, abs=1e-9)
    assert table[0]["h3_rejection"] == pytest.approx(-1.0)
    assert table[1]["fundamental_rejection"] == pytest.approx(-0.1)

    assert settlecompare.main([str(path), "--reference", "4.9e-08", "--candidate", "2e-08"]) == 0
    out = capsys.readouterr().out
    assert "h2_worst_db = 0.05\n" in out
    assert "h3_rejection_worst_db = 1\n" in out
    assert out.rstrip().endswith("outside bounds: h3_rejection")


def test_worst_is_taken_in_either_order(tmp_path, capsys):
    first = sample_lines("4.9e-08", 1, 50.0, (30.0, 70.0, 40.0)) + sample_lines("2e-08", 1, 50.0, (30.3, 70.0, 40.0))
    second = sample_lines("4.9e-08", 2, 50.0, (30.0, 70.0, 40.0)) + sample_lines("2e-08", 2, 50.0, (29.6, 70.0, 40.0))
    for order in (first + second, second + first):
        path = values_file(tmp_path, order)
        assert settlecompare.main([str(path), "--reference", "4.9e-08", "--candidate", "2e-08"]) == 0
        out = capsys.readouterr().out
        assert "fundamental_rejection_worst_db = 0.4\n" in out
        assert out.rstrip().endswith("within bounds")


def test_missing_sample_fails(tmp_path, capsys):
    lines = sample_lines("4.9e-08", 1, 50.0, (30.0, 70.0, 40.0)) + sample_lines("2e-08", 1, 50.0, (30.0, 70.0, 40.0))
    lines += sample_lines("4.9e-08", 2, 50.0, (30.0, 70.0, 40.0))
    path = values_file(tmp_path, lines)
    assert settlecompare.main([str(path), "--reference", "4.9e-08", "--candidate", "2e-08"]) == 1
    assert "sample 2" in capsys.readouterr().err


def test_garbled_and_absent_files_fail(tmp_path):
    lines = sample_lines("4.9e-08", 1, 50.0, (30.0, 70.0, 40.0)) + sample_lines("2e-08", 1, "fifty", (30.0, 70.0, 40.0))
    assert settlecompare.main([str(values_file(tmp_path, lines)), "--reference", "4.9e-08", "--candidate", "2e-08"]) == 1
    assert settlecompare.main([str(tmp_path / "none.csv"), "--reference", "4.9e-08", "--candidate", "2e-08"]) == 1
    headless = tmp_path / "headless.csv"
    headless.write_text("1,2,3\n")
    assert settlecompare.main([str(headless), "--reference", "4.9e-08", "--candidate", "2e-08"]) == 1


def test_no_reference_sample_fails(tmp_path):
    path = values_file(tmp_path, sample_lines("2e-08", 1, 50.0, (30.0, 70.0, 40.0)))
    with pytest.raises(settlecompare.ValuesError):
        settlecompare.compare(settlecompare.read_samples(path, ("h2_output_mismatch", *settlecompare.REJECTION_ROWS)),
                              "4.9e-08", "2e-08")
