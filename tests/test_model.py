import math

import pytest

from lodoubler import model


# PHASE NOISE

def test_doubling_adds_six_db():
    assert model.doubled_phase_noise_dbc(-150.0) == pytest.approx(-150.0 + 6.0206, abs=1e-4)


def test_floor_adds_as_power():
    assert model.doubled_phase_noise_dbc(-150.0 - 20 * math.log10(2), -150.0) == pytest.approx(-150.0 + 10 * math.log10(2))
    assert model.doubled_phase_noise_dbc(-200.0, -131.0) == pytest.approx(-131.0, abs=1e-5)
