import numpy
import pytest

from lodoubler import settling

RAMP_END = 1e-6


def trace(exit_time, stop=10e-6, level=80e-6, step=5e-9):
    """Zero until 0.6 us, a rise to 10% over the reference until exit_time, then the reference."""
    time = numpy.arange(0, stop + step / 2, step)
    value = numpy.where(time < 0.6e-6, 0.0, 1.1 * level)
    return time, numpy.where(time >= exit_time, level, value)


def test_settled_before_ramp_end_is_zero():
    time, value = trace(0.7e-6)
    assert settling.settle_time(time, value, 80e-6, RAMP_END, 10e-6) == 0.0


def test_leaving_band_at_1p3_us_is_0p3_us():
    time, value = trace(1.3e-6)
    assert settling.settle_time(time, value, 80e-6, RAMP_END, 10e-6) == pytest.approx(0.3e-6, abs=5e-9)


def test_hung_bias_is_not_settled():
    time = numpy.linspace(0, 10e-6, 2001)
    value = numpy.full_like(time, 0.05 * 80e-6)
    with pytest.raises(settling.NotSettled):
        settling.settle_time(time, value, 80e-6, RAMP_END, 10e-6)


def test_zero_reference_fails():
    time, value = trace(1.3e-6)
    with pytest.raises(ValueError):
        settling.settle_time(time, value, 0.0, RAMP_END, 10e-6)


def test_worst_vector_either_order():
    time, early = trace(1.1e-6)
    _, late = trace(1.6e-6)
    windows = [(RAMP_END, 10e-6)]
    for values in ([early, late], [late, early]):
        worst, misses = settling.worst_settling(time, values, [80e-6, 80e-6], windows, 0.02)
        assert worst == pytest.approx(0.6e-6, abs=5e-9)
        assert misses == []


def test_second_window_counts_from_its_own_start():
    time, first = trace(1.2e-6, stop=17e-6)
    second = first.copy()
    second[(time > 10e-6) & (time < 12.9e-6)] = 0.0
    windows = [(RAMP_END, 10e-6), (12e-6, 17e-6)]
    worst, _ = settling.worst_settling(time, [second], [80e-6], windows, 0.02)
    assert worst == pytest.approx(0.9e-6, abs=5e-9)
    worst, _ = settling.worst_settling(time, [first], [80e-6], windows, 0.02)
    assert worst == pytest.approx(0.2e-6, abs=5e-9)


def test_cli_hung_bias_prints_window_length(tmp_path, capsys):
    time = numpy.linspace(0, 10e-6, 2001)
    numpy.savetxt(tmp_path / "startup.dat", numpy.column_stack([time, numpy.full_like(time, 4e-6)]))
    numpy.savetxt(tmp_path / "reference.dat", [[0.0, 80e-6]])
    status = settling.main(["--record", str(tmp_path / "startup.dat"), "--reference", str(tmp_path / "reference.dat"),
                            "--vectors", "1", "--window", "1e-6:10e-6"])
    captured = capsys.readouterr()
    assert status == 0
    assert captured.out == "settle_us = 9\n"
    assert "not settled" in captured.err


def test_cli_garbled_reference_prints_no_figure(tmp_path, capsys):
    time, value = trace(1.3e-6)
    numpy.savetxt(tmp_path / "startup.dat", numpy.column_stack([time, value]))
    (tmp_path / "reference.dat").write_text("0.0 8.0e-5x\n")
    status = settling.main(["--record", str(tmp_path / "startup.dat"), "--reference", str(tmp_path / "reference.dat"),
                            "--vectors", "1", "--window", "1e-6:10e-6"])
    assert status != 0
    assert capsys.readouterr().out == ""
