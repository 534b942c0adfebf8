"""Error and noise model of the LO frequency doubler."""

import dataclasses
import math

import numpy

HARMONICS = 4
SOURCE_HARMONICS = 8
POINTS = 1024
SOLVE_STEPS = 100
NODE_STEPS = 40
FIT_GRID = 400
FIT_STEPS = 80
LIMIT_STEPS = 60


# PAIR

def source_shift_balanced(differential, vov0, eta):
    """Exact source shift of a matched square-law pair for a differential input v.

    Both on, (1+eta)*x = Vov0 - sqrt(Vov0**2 - v**2/4). Past |v| = sqrt(2)*Vov0 one device is off
    and the other carries the whole tail, so (1+eta)*x = Vov0 - sqrt(2)*Vov0 + |v|/2.
    """
    differential = numpy.abs(numpy.asarray(differential, dtype=float))
    both_on = differential <= math.sqrt(2) * vov0
    overdrive = numpy.where(both_on,
                            numpy.sqrt(numpy.maximum(vov0**2 - differential**2 / 4, 0.0)),
                            math.sqrt(2) * vov0 - differential / 2)
    return (vov0 - overdrive) / (1 + eta)


def pair_excess(gate_p, gate_n, shift, vov0, eta, offset=0.0, beta=0.0):
    """Pair current less the tail, over the pair's conductance at src at the operating point.

    Each side carries (1 +- beta/2)*K*max(0, Vov0 + vg -+ offset/2 - (1+eta)*x)**2 and the tail is
    2*K*Vov0**2 (square law with body factor eta). Gate voltages are taken from their quiescent common
    mode, offset is Vt1 - Vt2 and beta is (beta1 - beta2)/beta. The conductance at src is
    4*K*Vov0*(1+eta), so a small shift x alone gives an excess of -x.
    """
    if not vov0 > 0 or not eta > -1 or not abs(beta) < 2:
        raise ValueError(f"no pair with Vov0 = {vov0}, eta = {eta}, beta mismatch = {beta}")
    gate_p, gate_n = numpy.asarray(gate_p, dtype=float), numpy.asarray(gate_n, dtype=float)
    lift = (1 + eta) * numpy.asarray(shift, dtype=float)
    current = ((1 + beta / 2) * numpy.maximum(vov0 + gate_p - offset / 2 - lift, 0.0)**2
               + (1 - beta / 2) * numpy.maximum(vov0 + gate_n + offset / 2 - lift, 0.0)**2)
    return (current - 2 * vov0**2) / (4 * vov0 * (1 + eta))


def source_shift(gate_p, gate_n, vov0, eta, offset=0.0, beta=0.0):
    """Quasi-static source shift x, where the pair's current sum equals the tail at every point.

    The excess falls as x rises, so bisection finds x. Its bracket runs from both devices off to the
    stronger device alone carrying twice the tail.
    """
    gate_p, gate_n = numpy.broadcast_arrays(numpy.asarray(gate_p, dtype=float), numpy.asarray(gate_n, dtype=float))
    weakest = 1 - abs(beta) / 2
    high = (vov0 + numpy.maximum(gate_p - offset / 2, gate_n + offset / 2)) / (1 + eta)
    low = high - 2 * vov0 / math.sqrt(max(weakest, 1e-12)) / (1 + eta)
    for _ in range(SOLVE_STEPS):
        middle = (low + high) / 2
        above = pair_excess(gate_p, gate_n, middle, vov0, eta, offset, beta) > 0
        low = numpy.where(above, middle, low)
        high = numpy.where(above, high, middle)
    return (low + high) / 2


def source_node(gate_p, gate_n, vov0, eta, source, offset=0.0, beta=0.0):
    """Harmonics 1..n of src over one period, with src's own impedance loading the pair.

    source holds src's impedance at harmonics 1..n over its DC value, Z(k*f0)/Z(0). Everything at src
    other than the pair's conductance then draws y_k = Z(0)/Z(k*f0) - 1 times the shift, in units of
    that conductance, so the node's equation per harmonic is excess_k = y_k*X_k (harmonic balance).
    Each step corrects X_k by the residual over 1 + y_k, the linear part of the node's admittance.
    Harmonics above n are left out of the shift.
    """
    source = numpy.asarray(source, dtype=complex)
    count = len(source)
    admittance = 1 / source - 1
    gate_p, gate_n = numpy.broadcast_arrays(numpy.asarray(gate_p, dtype=float), numpy.asarray(gate_n, dtype=float))
    points = len(gate_p)
    if points < 4 * count:
        raise ValueError(f"{points} points cannot carry {count} harmonics")

    # quasi-static start, band-limited
    spectrum = numpy.fft.rfft(source_shift(gate_p, gate_n, vov0, eta, offset, beta)) / points
    spectrum[count + 1:] = 0
    for _ in range(NODE_STEPS):
        shift = numpy.fft.irfft(spectrum * points, points)
        excess = numpy.fft.rfft(pair_excess(gate_p, gate_n, shift, vov0, eta, offset, beta)) / points
        residual = excess[1:count + 1] - admittance * spectrum[1:count + 1]
        spectrum[0] += excess[0].real
        spectrum[1:count + 1] += residual / (1 + admittance)
    if max(abs(excess[0]), numpy.max(numpy.abs(residual))) > 1e-9 * numpy.max(numpy.abs(spectrum)):
        raise ValueError("the source node's harmonic balance did not converge")
    return 2 * spectrum[1:count + 1]


# FIT

def fit_body_factor(common_mode, source):
    """eta from the slope of the source against the gates' common mode, dVs/dVcm = 1/(1+eta)."""
    common_mode, source = _finite_pair(common_mode, source, 3, "common-mode sweep")
    slope = numpy.polyfit(common_mode, source, 1)[0]
    if not 0 < slope <= 1.5:
        raise ValueError(f"common-mode sweep: source follows the gates with a slope of {slope:.4g}")
    return 1 / slope - 1


def fit_overdrive(differential, shift, eta, span):
    """Vov0 whose exact source shift fits a DC sweep over |v| <= span, least squares.

    The fitted value is an effective overdrive: it absorbs the short-channel departure from the
    square law over the span that the LO covers.
    """
    differential, shift = _finite_pair(differential, shift, 5, "differential sweep")
    chosen = numpy.abs(differential) <= span * (1 + 1e-9)
    if numpy.count_nonzero(chosen) < 5 or numpy.ptp(differential[chosen]) < span:
        raise ValueError(f"differential sweep: too few points within +-{span:.3g} V")
    differential, shift = differential[chosen], shift[chosen]

    def error(vov0):
        return float(numpy.sum((source_shift_balanced(differential, vov0, eta) - shift)**2))

    # coarse grid, then golden section around its best point
    grid = numpy.linspace(0.01, 1.0, FIT_GRID)
    best = int(numpy.argmin([error(vov0) for vov0 in grid]))
    low, high = grid[max(best - 1, 0)], grid[min(best + 1, FIT_GRID - 1)]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(FIT_STEPS):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    return (low + high) / 2


def _finite_pair(scale, value, least, what):
    scale = numpy.asarray(scale, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if scale.shape != value.shape or scale.ndim != 1 or len(scale) < least:
        raise ValueError(f"{what}: need at least {least} points of equal length")
    if not (numpy.all(numpy.isfinite(scale)) and numpy.all(numpy.isfinite(value))):
        raise ValueError(f"{what}: NaN or infinite value")
    return scale, value


# SPECTRUM

def tones(values, count=HARMONICS):
    """Complex amplitudes c_1..c_count of one period sampled evenly, values = sum Re(c_k*exp(j*k*w*t))."""
    values = numpy.asarray(values, dtype=float)
    phase = 2 * math.pi * numpy.arange(len(values)) / len(values)
    return numpy.array([2 * numpy.mean(values * numpy.exp(-1j * k * phase)) for k in range(1, count + 1)])


def rejection_db(wanted, unwanted):
    """20 log of wanted over unwanted amplitude; infinite for a zero unwanted tone."""
    if abs(unwanted) == 0:
        return math.inf
    return 20 * math.log10(abs(wanted) / abs(unwanted))


# DOUBLER

@dataclasses.dataclass
class Doubler:
    """The pair, src's impedance and the linear chain behind src.

    gate_differential and gate_common carry the LO from its 50 Ohm sources to the gates at the
    fundamental. source is src's impedance over its DC value at harmonics 1..8. coupling (src to
    gate), stage (gate to drn) and follower (drn to out) complete the chain to the 100 fF load at
    harmonics 1..4.
    """

    vov0: float
    eta: float
    amplitude: float
    gate_differential: complex = 1.0
    gate_common: complex = 1.0
    source: numpy.ndarray = dataclasses.field(default_factory=lambda: numpy.ones(SOURCE_HARMONICS, complex))
    coupling: numpy.ndarray = dataclasses.field(default_factory=lambda: numpy.ones(HARMONICS, complex))
    stage: numpy.ndarray = dataclasses.field(default_factory=lambda: numpy.ones(HARMONICS, complex))
    follower: numpy.ndarray = dataclasses.field(default_factory=lambda: numpy.ones(HARMONICS, complex))

    def gates(self, amplitude_db=0.0, phase_deg=0.0):
        """Gate voltages over one period, from the sources' amplitude and phase imbalance.

        The sources give lo_p = A*r*sin(wt + phi/2) and lo_n = -(A/r)*sin(wt - phi/2), r = 10**(dB/40).
        Their differential and common-mode parts reach the gates through their own transfers.
        """
        ratio = 10 ** (amplitude_db / 40)
        half = math.radians(phase_deg) / 2
        phasor_p = self.amplitude * ratio * complex(math.cos(half), math.sin(half))
        phasor_n = -self.amplitude / ratio * complex(math.cos(half), -math.sin(half))
        differential = self.gate_differential * (phasor_p - phasor_n) / 2
        common = self.gate_common * (phasor_p + phasor_n) / 2
        carrier = numpy.exp(2j * math.pi * numpy.arange(POINTS) / POINTS)
        return numpy.imag((common + differential) * carrier), numpy.imag((common - differential) * carrier)

    def source_tones(self, amplitude_db=0.0, phase_deg=0.0, offset=0.0, beta=0.0):
        """Harmonics 1..4 of the quasi-static source shift, before src's impedance acts."""
        gate_p, gate_n = self.gates(amplitude_db, phase_deg)
        return tones(source_shift(gate_p, gate_n, self.vov0, self.eta, offset, beta))

    def node_tones(self, amplitude_db=0.0, phase_deg=0.0, offset=0.0, beta=0.0):
        """Harmonics 1..4 at src, loaded by its own impedance."""
        gate_p, gate_n = self.gates(amplitude_db, phase_deg)
        return source_node(gate_p, gate_n, self.vov0, self.eta, self.source, offset, beta)[:HARMONICS]

    def chain(self):
        """src to out."""
        return self.coupling * self.stage * self.follower

    def output_tones(self, **errors):
        """Harmonics 1..4 at the output."""
        return self.node_tones(**errors) * self.chain()

    def output_rejection_db(self, **errors):
        harmonics = self.output_tones(**errors)
        return rejection_db(harmonics[1], harmonics[0])

    def source_rejection_db(self, **errors):
        harmonics = self.node_tones(**errors)
        return rejection_db(harmonics[1], harmonics[0])

    def limit(self, error, target_db, upper):
        """Value of one error, alone, at which the output's fundamental rejection falls to target_db."""
        if self.output_rejection_db(**{error: upper}) > target_db:
            raise ValueError(f"rejection stays above {target_db} dB for {error} up to {upper}")
        low, high = 0.0, upper
        for _ in range(LIMIT_STEPS):
            middle = (low + high) / 2
            if self.output_rejection_db(**{error: middle}) > target_db:
                low = middle
            else:
                high = middle
        return (low + high) / 2


# PHASE NOISE

def doubled_phase_noise_dbc(lo_dbc, floor_dbc=None):
    """Output SSB phase noise from the LO's and the circuit's own additive floor, both in dBc/Hz.

    Doubling doubles the phase deviation, so the LO's phase noise rises by 20*log10(2) = 6.02 dB.
    The floor is the circuit's additive noise from .noise, which misses the noise that the squaring
    folds onto the carrier, so the sum is a lower bound.
    """
    doubled = lo_dbc + 20 * math.log10(2)
    if floor_dbc is None:
        return doubled
    return 10 * math.log10(10 ** (doubled / 10) + 10 ** (floor_dbc / 10))
