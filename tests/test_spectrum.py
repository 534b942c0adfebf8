import math

import numpy
import pytest

from lodoubler import band, spectrum
from lodoubler.records import RecordError

F0 = 1.2e9
TONES = {0: 0.9, 1: 3e-3, 2: 80e-3, 3: 1e-3, 4: 2e-3}


def tone(time, tones=TONES, phase=0.3):
    value = numpy.full_like(time, tones[0])
    for k, amplitude in tones.items():
        if k:
            value += amplitude * numpy.cos(2 * math.pi * k * F0 * time + k * phase)
    return value


def uneven_time(stop, step=2e-12, seed=7):
    steps = numpy.random.default_rng(seed).uniform(0.3, 1.0, int(stop / step * 1.6)) * step
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time[time <= stop]


def write_record(path, time, *values):
    columns = []
    for value in values:
        columns += [time, value]
    numpy.savetxt(path, numpy.column_stack(columns))
    return path


def test_known_tones_are_recovered():
    time = uneven_time(12 / F0)
    found = spectrum.harmonics(time, tone(time), F0, periods=8)
    for k, amplitude in TONES.items():
        assert found[k] == pytest.approx(amplitude, rel=5e-3)


def test_window_ends_off_period_boundary():
    time = uneven_time(10.37 / F0)
    found = spectrum.harmonics(time, tone(time, phase=1.1), F0, periods=8)
    assert found[2] == pytest.approx(80e-3, rel=5e-3)
    assert found[4] == pytest.approx(2e-3, rel=5e-3)


def plain_projection(time, value, k, periods=8):
    start = time[-1] - periods / F0
    grid = start + (numpy.arange(periods * 512) + 0.5) / (512 * F0)
    sampled = numpy.interp(grid, time, value)
    return 2 * abs(numpy.mean(sampled * numpy.exp(-2j * math.pi * k * F0 * (grid - start))))


def test_tones_on_a_settling_baseline():
    time = uneven_time(12 / F0)
    drift = 20e-3 * numpy.exp(-time / 12e-9)
    value = tone(time) + drift
    found = spectrum.harmonics(time, value, F0, periods=8)
    for k in range(1, 5):
        assert found[k] == pytest.approx(TONES[k], rel=2e-3)

    # the drift alone moves a plain projection's h1 by five times the tolerance
    assert abs(plain_projection(time, value, 1) / TONES[1] - 1) > 0.01
    window = time >= time[-1] - 8 / F0
    assert found[0] == pytest.approx(TONES[0] + numpy.mean(drift[window]), abs=0.2e-3)


def test_settling_baseline_either_sign():
    time = uneven_time(12 / F0)
    for sign in (1, -1):
        value = tone(time, phase=2.0) + sign * 15e-3 * numpy.exp(-time / 12e-9)
        found = spectrum.harmonics(time, value, F0, periods=8)
        assert found[1] == pytest.approx(TONES[1], rel=2e-3)
        assert found[2] == pytest.approx(TONES[2], rel=2e-3)


def test_record_shorter_than_window_fails():
    time = uneven_time(5 / F0)
    with pytest.raises(RecordError):
        spectrum.harmonics(time, tone(time), F0, periods=8)


def test_coarse_sampling_fails():
    time = numpy.linspace(0, 10 / F0, 200)
    with pytest.raises(RecordError):
        spectrum.harmonics(time, tone(time), F0, periods=8)


def test_cli_prints_figures(tmp_path, capsys):
    time = uneven_time(10 / F0)
    record = write_record(tmp_path / "out.dat", time, tone(time))
    assert spectrum.main([str(record), "--f0", str(F0), "--periods", "8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == ["h2_mv", "h1_rejection_db", "h3_rejection_db", "h4_rejection_db"]
    assert float(figures["h2_mv"]) == pytest.approx(80, rel=5e-3)
    assert float(figures["h1_rejection_db"]) == pytest.approx(20 * math.log10(80 / 3), abs=0.05)
    assert float(figures["h3_rejection_db"]) == pytest.approx(20 * math.log10(80 / 1), abs=0.05)
    assert float(figures["h4_rejection_db"]) == pytest.approx(20 * math.log10(80 / 2), abs=0.05)


def test_cli_missing_record_prints_no_figure(tmp_path, capsys):
    assert spectrum.main([str(tmp_path / "none.dat"), "--f0", str(F0), "--periods", "8"]) != 0
    assert capsys.readouterr().out == ""


def test_band_window_either_order(tmp_path, capsys):
    records = []
    for number, (f0, level) in enumerate([(0.8e9, 50e-3), (1.2e9, 100e-3)]):
        time = uneven_time(10 / f0, step=2e-12 * 1.2e9 / f0)
        value = 0.9 + level * numpy.cos(2 * math.pi * 2 * f0 * time)
        records.append(f"{write_record(tmp_path / f'{number}.dat', time, value)}:{f0}")
    for order in (records, records[::-1]):
        assert band.main(["--periods", "8", *order]) == 0
        lines = capsys.readouterr().out.splitlines()
        assert lines[0] == "h2_window_db = 6.0206"
        assert lines[1].startswith("h2_top_mv = ")
        assert float(lines[1].split(" = ")[1]) == pytest.approx(100, rel=5e-3)


def test_band_top_is_the_highest_frequency(tmp_path, capsys):
    records = []
    for number, (f0, level) in enumerate([(1.25e9, 40e-3), (0.8e9, 90e-3), (1.0e9, 70e-3)]):
        time = uneven_time(10 / f0, step=2e-12 * 1.2e9 / f0)
        value = 0.9 + level * numpy.cos(2 * math.pi * 2 * f0 * time)
        records.append(f"{write_record(tmp_path / f'{number}.dat', time, value)}:{f0}")
    for order in (records, records[::-1]):
        assert band.main(["--periods", "8", *order]) == 0
        figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(figures["h2_top_mv"]) == pytest.approx(40, rel=5e-3)
        assert float(figures["h2_window_db"]) == pytest.approx(20 * math.log10(90 / 40), abs=0.01)


def test_band_needs_two_records(tmp_path):
    time = uneven_time(10 / F0)
    record = write_record(tmp_path / "one.dat", time, tone(time))
    assert band.main(["--periods", "8", f"{record}:{F0}"]) != 0
    with pytest.raises(ValueError):
        band.window_db([1.0])
