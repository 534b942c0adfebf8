import math
import pathlib

import numpy
import pytest

from lodoubler import model, modelbench
from lodoubler.records import RecordError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VOV0 = 0.2
ETA = 0.25


def doubler(amplitude=0.1, vov0=VOV0, **transfers):
    return model.Doubler(vov0, ETA, amplitude, **transfers)


# PHASE NOISE

def test_doubling_adds_six_db():
    assert model.doubled_phase_noise_dbc(-150.0) == pytest.approx(-150.0 + 6.0206, abs=1e-4)


def test_floor_adds_as_power():
    assert model.doubled_phase_noise_dbc(-150.0 - 20 * math.log10(2), -150.0) == pytest.approx(-150.0 + 10 * math.log10(2))
    assert model.doubled_phase_noise_dbc(-200.0, -131.0) == pytest.approx(-131.0, abs=1e-5)


# PAIR

def test_solver_meets_balanced_closed_form_on_both_branches():
    differential = numpy.linspace(-0.6, 0.6, 241)
    solved = model.source_shift(differential / 2, -differential / 2, VOV0, ETA)
    assert numpy.max(numpy.abs(solved - model.source_shift_balanced(differential, VOV0, ETA))) < 1e-12


def test_one_device_off_carries_the_whole_tail():
    differential = 0.5
    shift = model.source_shift(differential / 2, -differential / 2, VOV0, ETA)
    assert shift == pytest.approx((differential / 2 - (math.sqrt(2) - 1) * VOV0) / (1 + ETA), abs=1e-12)
    on = VOV0 + differential / 2 - (1 + ETA) * shift
    assert on**2 == pytest.approx(2 * VOV0**2, rel=1e-9)
    assert VOV0 - differential / 2 - (1 + ETA) * shift < 0


def test_one_device_off_with_beta_mismatch():
    beta = 0.1
    shift = model.source_shift(0.3, -0.3, VOV0, ETA, beta=beta)
    on = VOV0 + 0.3 - (1 + ETA) * shift
    assert (1 + beta / 2) * on**2 == pytest.approx(2 * VOV0**2, rel=1e-9)


def test_series_meets_exact_at_large_overdrive():
    amplitude, vov0 = 0.1, 2.0
    exact = abs(doubler(amplitude, vov0).source_tones()[1])
    assert exact == pytest.approx(amplitude**2 / (4 * vov0 * (1 + ETA)), rel=1e-3)


def test_series_is_low_at_small_overdrive():
    amplitude, vov0 = 0.1, 0.15
    exact = abs(doubler(amplitude, vov0).source_tones()[1])
    series = amplitude**2 / (4 * vov0 * (1 + ETA))
    assert 20 * math.log10(exact / series) > 0.5


def test_balanced_pair_leaks_no_fundamental():
    loaded = doubler(source=numpy.linspace(1.0, 0.4, 8) * numpy.exp(-0.3j), coupling=numpy.full(4, 0.9),
                     stage=numpy.full(4, -10.0 + 2j), follower=numpy.full(4, 0.9))
    for tones in (loaded.source_tones(), loaded.node_tones(), loaded.output_tones()):
        assert abs(tones[0]) < 1e-9 * abs(tones[1])


# ERRORS

def test_offset_gives_closed_form_source_rejection():
    amplitude, offset = 0.02, 0.05e-3
    tones = doubler(amplitude).source_tones(offset=offset)
    assert abs(tones[1]) / abs(tones[0]) == pytest.approx(amplitude / (2 * offset), rel=2e-3)


def test_offset_and_beta_mismatch_set_the_fundamental_phase():
    pair = doubler()
    lo_p = model.tones(pair.gates()[0])[0]
    weak_p = pair.source_tones(offset=1e-3)[0]
    strong_p = pair.source_tones(beta=0.01)[0]
    assert (weak_p * lo_p.conjugate()).real < 0
    assert (strong_p * lo_p.conjugate()).real > 0


def test_beta_mismatch_is_an_offset_of_vov0_times_beta():
    pair = doubler(0.02)
    beta = 0.002
    assert pair.source_tones(beta=beta)[0] == pytest.approx(pair.source_tones(offset=-VOV0 * beta)[0], rel=1e-2)


def test_phase_imbalance_leaks_through_the_common_mode():
    amplitude, phase = 0.1, 1.0
    leak = abs(doubler(amplitude).source_tones(phase_deg=phase)[0])
    assert leak == pytest.approx(amplitude * math.sin(math.radians(phase) / 2) / (1 + ETA), rel=1e-6)


def test_amplitude_imbalance_leaks_through_the_common_mode():
    amplitude, imbalance = 0.1, 0.2
    ratio = 10 ** (imbalance / 40)
    leak = abs(doubler(amplitude).source_tones(amplitude_db=imbalance)[0])
    assert leak == pytest.approx(amplitude * (ratio - 1 / ratio) / 2 / (1 + ETA), rel=1e-6)


def test_gate_transfers_scale_each_part():
    amplitude, phase = 0.1, 1.0
    leak = abs(doubler(amplitude, gate_common=2.0).source_tones(phase_deg=phase)[0])
    assert leak == pytest.approx(2 * amplitude * math.sin(math.radians(phase) / 2) / (1 + ETA), rel=1e-6)
    halved = abs(doubler(amplitude, gate_differential=0.5).source_tones()[1])
    assert halved == pytest.approx(abs(doubler(amplitude / 2).source_tones()[1]), rel=1e-9)


# SOURCE NODE

def test_node_without_load_is_quasi_static():
    pair = doubler()
    assert pair.node_tones(offset=1e-3) == pytest.approx(pair.source_tones(offset=1e-3), rel=1e-6)


def test_node_applies_its_impedance_at_each_harmonic():
    source = numpy.array([0.9 - 0.1j, 0.5 - 0.3j, 0.7, 0.3 - 0.2j, 0.6, 0.5, 0.4, 0.3])
    pair = doubler(0.002, source=source)
    quasi_static = pair.source_tones(offset=1e-4)
    node = pair.node_tones(offset=1e-4)
    assert node[0] == pytest.approx(quasi_static[0] * source[0], rel=1e-3)
    assert node[1] == pytest.approx(quasi_static[1] * source[1], rel=1e-3)


def test_output_applies_the_chain_at_each_harmonic():
    chain = numpy.array([1.0, 2.0, 3.0, 4.0j])
    pair = doubler(coupling=chain, follower=numpy.full(4, 0.5))
    assert pair.output_tones(offset=1e-3) == pytest.approx(pair.node_tones(offset=1e-3) * chain * 0.5, rel=1e-12)


# FIT

def test_fit_recovers_overdrive_and_body_factor():
    vov0, eta = 0.19, 0.27
    common = numpy.linspace(1.06, 1.14, 9)
    eta_fitted = model.fit_body_factor(common, 0.24 + (common - 1.1) / (1 + eta))
    differential = numpy.linspace(-0.3, 0.3, 121)
    shift = model.source_shift_balanced(differential, vov0, eta)
    assert eta_fitted == pytest.approx(eta, rel=1e-9)
    assert model.fit_overdrive(differential, shift, eta_fitted, span=0.2) == pytest.approx(vov0, rel=1e-6)


def test_fit_refuses_bad_sweeps():
    with pytest.raises(ValueError):
        model.fit_body_factor([1.0, 1.1, numpy.nan], [0.2, 0.3, 0.4])
    with pytest.raises(ValueError):
        model.fit_body_factor([1.0, 1.1], [0.2, 0.3])
    with pytest.raises(ValueError):
        model.fit_overdrive(numpy.linspace(-0.05, 0.05, 11), numpy.zeros(11), ETA, span=0.2)


# LIMITS

def test_offset_limit_meets_its_target():
    pair = doubler(0.02)
    limit = pair.limit("offset", 22.0, 0.05)
    assert pair.output_rejection_db(offset=limit) == pytest.approx(22.0, abs=1e-6)
    assert limit == pytest.approx(0.02 / (2 * 10 ** (22 / 20)), rel=1e-2)


def test_phase_limit_follows_the_chain_tilt():
    flat = doubler().limit("phase_deg", 22.0, 45.0)
    tilted = doubler(coupling=numpy.array([2.0, 1.0, 1.0, 1.0])).limit("phase_deg", 22.0, 45.0)
    assert tilted == pytest.approx(flat / 2, rel=1e-2)


def test_limit_beyond_its_bound_fails():
    with pytest.raises(ValueError):
        doubler().limit("offset", 22.0, 1e-4)


# BENCH INPUTS

def test_spice_numbers():
    assert modelbench.spice_number("1.2g") == pytest.approx(1.2e9)
    assert modelbench.spice_number("10meg") == pytest.approx(1e7)
    assert modelbench.spice_number("0.1") == pytest.approx(0.1)
    assert modelbench.spice_number("5pF") == pytest.approx(5e-12)
    with pytest.raises(ValueError):
        modelbench.spice_number("volts")


def test_lo_drive_of_the_harmonics_deck():
    amplitude, frequency = modelbench.lo_drive((ROOT / "benches" / "harmonics.sp").read_text())
    assert amplitude == pytest.approx(0.1)
    assert frequency == pytest.approx(1.2e9)
    with pytest.raises(ValueError):
        modelbench.lo_drive("title\nvlop a b dc 1.1\n.end\n")


def test_render_includes_header_and_cells_under_the_title():
    deck = modelbench.render("title\n.include $ROOT/x.sp\nac lin 4 $F0 $F4\n", "/root", "h.spice", "c.spice",
                             {"$F0": "1e9", "$F4": "4e9"})
    assert deck.splitlines() == ["title", ".include h.spice", ".include c.spice", ".include /root/x.sp",
                                 "ac lin 4 1e9 4e9"]


def test_rejection_limit_is_read_from_its_row():
    assert modelbench.rejection_limit(ROOT / "signoff" / "doubler.limits.toml", "fundamental_rejection") == 22.0
    with pytest.raises(ValueError):
        modelbench.rejection_limit(ROOT / "signoff" / "doubler.limits.toml", "nokit_rejection")


# BLOCK RESULTS

@pytest.mark.parametrize("name", ["model_empty.dat", "model_nan.dat", "model_garbled.dat", "model_absent.dat"])
def test_bad_sweep_fails(name):
    with pytest.raises(RecordError):
        modelbench.read_sweep(CASES / name)


def test_transfer_missing_a_harmonic_fails():
    (source,) = modelbench.read_transfers(CASES / "model_two_points.dat", 1, [1.2e9, 2.4e9])
    assert source[1] == pytest.approx(26.396289929 - 14.56353124j)
    with pytest.raises(RecordError, match="3.6e"):
        modelbench.read_transfers(CASES / "model_two_points.dat", 1, [1.2e9, 2.4e9, 3.6e9])


def test_missing_block_result_fails(tmp_path):
    (tmp_path / "model_differential.dat").write_text((CASES / "model_nan.dat").read_text().replace("nan", "0.25"))
    with pytest.raises(RecordError, match="model_common"):
        modelbench.fit_pair(tmp_path, 0.1)


def test_failed_simulation_fails(tmp_path):
    with pytest.raises(modelbench.BenchError):
        modelbench.simulate(tmp_path, "broken", "broken\nr1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n",
                            ["broken.dat"])
    with pytest.raises(modelbench.BenchError, match="no record"):
        modelbench.simulate(tmp_path, "silent", "silent\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\n.endc\n.end\n",
                            ["silent.dat"])


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main(["--deck", "benches/harmonics.sp", "--periods", "8", "--core", "x", "--chain", "y",
                            "--limits", "signoff/doubler.limits.toml", "--row", "fundamental_rejection"]) == 1
