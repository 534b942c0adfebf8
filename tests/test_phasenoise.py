import math

import numpy
import pytest

from lodoubler import phasenoise

F0 = 1.2e9


def write_carrier(path, amplitude):
    time = numpy.arange(0, 10 / F0, 2e-12)
    value = 0.9 + amplitude * numpy.cos(2 * math.pi * 2 * F0 * time) + 5e-3 * numpy.cos(2 * math.pi * F0 * time)
    numpy.savetxt(path, numpy.column_stack([time, value]))


def test_known_floor(tmp_path, capsys):
    write_carrier(tmp_path / "carrier.dat", 0.1)
    numpy.savetxt(tmp_path / "noise.dat", [[2.41e9, 1e-8]])
    assert phasenoise.main(["--carrier", str(tmp_path / "carrier.dat"), "--noise", str(tmp_path / "noise.dat"),
                            "--f0", "1.2e9", "--periods", "8", "--offset", "10e6"]) == 0
    figure = float(capsys.readouterr().out.split(" = ")[1])
    assert figure == pytest.approx(-140.0, abs=0.01)


def test_density_is_voltage_not_power():
    assert phasenoise.phase_noise_dbc(1e-8, 0.1) == pytest.approx(-140.0)
    assert phasenoise.phase_noise_dbc(2e-8, 0.1) == pytest.approx(-140.0 + 6.0206, abs=1e-3)


def test_missing_offset_point_fails(tmp_path, capsys):
    write_carrier(tmp_path / "carrier.dat", 0.1)
    numpy.savetxt(tmp_path / "noise.dat", [[2.40e9, 1e-8]])
    assert phasenoise.main(["--carrier", str(tmp_path / "carrier.dat"), "--noise", str(tmp_path / "noise.dat"),
                            "--f0", "1.2e9", "--periods", "8", "--offset", "10e6"]) != 0
    assert capsys.readouterr().out == ""
