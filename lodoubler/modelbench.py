"""Model bench: the error model fitted to block simulations at one corner, against the whole circuit."""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy

from lodoubler import model
from lodoubler.records import RecordError, read_record
from lodoubler.spectrum import harmonics

SUFFIXES = {"meg": 1e6, "t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
FAILURE = re.compile(r"error|aborted|timestep too small|singular matrix", re.IGNORECASE)

# ERRORS
# name, keyword of the model, unit, unit in the model's terms, search bound, budget points
ERRORS = [
    ("amplitude imbalance", "amplitude_db", "dB", 1.0, 6.0, (0.05, 0.1, 0.2)),
    ("phase imbalance", "phase_deg", "degrees", 1.0, 45.0, (0.5, 1.0, 2.0)),
    ("threshold offset", "offset", "mV", 1e-3, 0.05, (1.0, 2.0, 4.0)),
    ("beta mismatch", "beta", "%", 1e-2, 0.5, (0.5, 1.0, 2.0)),
]
LIMIT_NAMES = {"amplitude_db": "amplitude_db", "phase_deg": "phase_deg", "offset": "offset_mv", "beta": "beta_pct"}


class BenchError(Exception):
    """A simulation that failed or left a record missing."""


# DECKS

def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def lo_drive(deck):
    """Peak amplitude and frequency of the lo_p source's sine in a deck's text."""
    for line in deck.splitlines():
        fields = line.split(None, 3)
        if fields and fields[0].lower() == "vlop":
            match = re.search(r"sin\s*\(([^)]*)\)", line, re.IGNORECASE)
            if match:
                arguments = match.group(1).split()
                if len(arguments) >= 3:
                    return spice_number(arguments[1]), spice_number(arguments[2])
    raise ValueError("no sine on vlop in the harmonics deck")


def render(template, root, header, netlist, substitutions=None):
    """The template with the corner's header and cells included under its title line."""
    title, _, body = template.partition("\n")
    body = body.replace("$ROOT", str(root))
    for name, value in (substitutions or {}).items():
        body = body.replace(name, value)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def simulate(directory, name, deck, records):
    """Run one deck in ngspice and check that it wrote every record."""
    directory = pathlib.Path(directory)
    for record in records:
        (directory / record).unlink(missing_ok=True)
    (directory / f"{name}.sp").write_text(deck)
    log = directory / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory, stdout=stream,
                                stderr=subprocess.STDOUT, check=False)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in log.read_text(errors="replace").splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{name}: {line.strip()} ({log})")
    for record in records:
        if not (directory / record).is_file():
            raise BenchError(f"{name}: no record {record} ({log})")


# RECORDS

def read_sweep(path):
    scale, (value,) = read_record(path, 1)
    if len(scale) < 3:
        raise RecordError(f"{path}: {len(scale)} points, a sweep needs at least 3")
    return scale, value


def read_transfers(path, vectors, frequencies):
    """Complex vectors of an AC record, written as real and imaginary parts, at the given frequencies."""
    scale, values = read_record(path, 2 * vectors)
    rows = []
    for frequency in frequencies:
        matches = numpy.nonzero(numpy.abs(scale - frequency) <= 1e-6 * frequency)[0]
        if len(matches) == 0:
            raise RecordError(f"{path}: no point at {frequency:.6g} Hz")
        rows.append(matches[0])
    return [values[2 * vector][rows] + 1j * values[2 * vector + 1][rows] for vector in range(vectors)]


def rejection_limit(limits, row):
    with open(limits, "rb") as stream:
        table = tomllib.load(stream)
    for spec in table.get("spec", []):
        if spec.get("name") == row and "min" in spec:
            return float(spec["min"])
    raise ValueError(f"{limits}: no row {row} with a lower bound")


# MODEL

def fit_pair(directory, amplitude):
    """Vov0 and eta from the core's DC sweeps."""
    side, source = read_sweep(directory / "model_differential.dat")
    common, follow = read_sweep(directory / "model_common.dat")
    eta = model.fit_body_factor(common, follow)
    differential = 2 * side
    shift = source - numpy.interp(0.0, differential, source)
    return model.fit_overdrive(differential, shift, eta, span=2 * amplitude), eta


def chain_transfers(directory, f0):
    frequencies = f0 * numpy.arange(1, model.HARMONICS + 1)
    (differential,) = read_transfers(directory / "model_gates_differential.dat", 1, frequencies[:1])
    (common,) = read_transfers(directory / "model_gates_common.dat", 1, frequencies[:1])
    source, gate, drain, out = read_transfers(directory / "model_chain.dat", 4,
                                              f0 * numpy.arange(1, model.SOURCE_HARMONICS + 1))
    (source_dc,) = read_transfers(directory / "model_source_dc.dat", 1, [1e3])
    gate_low, drain_low = read_transfers(directory / "model_stage_low.dat", 2, [1e8])
    (drain_impedance_low,) = read_transfers(directory / "model_drain_low.dat", 1, [1e8])
    (drain_impedance,) = read_transfers(directory / "model_drain.dat", 1, frequencies)
    for name, value in (("source", source), ("gate", gate), ("drain", drain), ("source at DC", source_dc),
                        ("gate at 100 MHz", gate_low), ("drain impedance", drain_impedance_low)):
        if numpy.any(numpy.abs(value) == 0):
            raise RecordError(f"model_chain: {name} is zero, so no transfer can be taken")
    transfers = {
        "gate_differential": complex(differential[0]),
        "gate_common": complex(common[0]),
        "source": source / source_dc[0],
        "coupling": (gate / source)[:model.HARMONICS],
        "stage": (drain / gate)[:model.HARMONICS],
        "follower": (out / drain)[:model.HARMONICS],
    }

    # stage descriptors from the drain's impedance
    resistance = abs(drain_impedance_low[0])
    gm = abs(drain_low[0] / gate_low[0]) / resistance
    ratio = resistance / abs(drain_impedance[1])
    if ratio <= 1:
        raise RecordError(f"model_drain: |Z| at {frequencies[1]:.4g} Hz is not below its value at 100 MHz")
    stage = {"source_resistance": abs(source_dc[0]), "gm": gm, "output_resistance": resistance,
             "drain_pole": frequencies[1] / math.sqrt(ratio**2 - 1)}
    return transfers, stage


def transistor_h2(directory, f0, periods):
    time, (value,) = read_record(directory / "harmonics.dat", 1)
    return float(harmonics(time, value, f0, periods)[2])


def parameter(name, value, unit, about):
    return {"name": name, "value": round_figure(value), "unit": unit, "about": about}


def round_figure(value):
    return float(f"{value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", required=True, help="the whole circuit's harmonics testbench")
    parser.add_argument("--periods", type=int, required=True, help="input periods in its spectrum")
    parser.add_argument("--core", required=True, help="deck template of the core's DC sweeps")
    parser.add_argument("--chain", required=True, help="deck template of the small-signal runs")
    parser.add_argument("--limits", required=True, help="limits file holding the rejection row")
    parser.add_argument("--row", required=True, help="row whose lower bound is the rejection limit")
    arguments = parser.parse_args(argv)
    root = pathlib.Path.cwd()

    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        harmonics_deck = pathlib.Path(arguments.deck).read_text()
        amplitude, f0 = lo_drive(harmonics_deck)
        target_db = rejection_limit(arguments.limits, arguments.row)

        # one thread for each ngspice run; the kit's models need the hsa compatibility mode
        (directory / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

        # BLOCK SIMULATIONS
        frequencies = {"$F0": f"{f0:.6g}", "$F4": f"{model.HARMONICS * f0:.6g}", "$F8": f"{model.SOURCE_HARMONICS * f0:.6g}"}
        simulate(directory, "model_core", render(pathlib.Path(arguments.core).read_text(), root, header, netlist),
                 ["model_differential.dat", "model_common.dat"])
        simulate(directory, "model_chain",
                 render(pathlib.Path(arguments.chain).read_text(), root, header, netlist, frequencies),
                 ["model_gates_differential.dat", "model_gates_common.dat", "model_chain.dat",
                  "model_source_dc.dat", "model_stage_low.dat", "model_drain_low.dat", "model_drain.dat"])

        # WHOLE CIRCUIT
        simulate(directory, "model_harmonics", render(harmonics_deck, root, header, netlist), ["harmonics.dat"])

        # FIT
        vov0, eta = fit_pair(directory, amplitude)
        transfers, stage = chain_transfers(directory, f0)
        doubler = model.Doubler(vov0, eta, amplitude, **transfers)
        tones = numpy.abs(doubler.output_tones())
        h2_transistor = transistor_h2(directory, f0, arguments.periods)
        if not h2_transistor > 0:
            raise RecordError("harmonics.dat: no second harmonic at the output")

        # LIMITS AND BUDGET
        limits, budget = {}, []
        for error, keyword, unit, scale, bound, points in ERRORS:
            limits[LIMIT_NAMES[keyword]] = doubler.limit(keyword, target_db, bound) / scale
            for point in points:
                rejection = doubler.output_rejection_db(**{keyword: point * scale})
                budget.append({"error": error, "value": point, "unit": unit, "rejection_db": round_figure(rejection)})
    except (BenchError, RecordError, ValueError, OSError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    h2_model = float(tones[1])
    h2_error = abs(20 * math.log10(h2_model / h2_transistor))
    # R6: the first term of the series and the quasi-static pair, each through the same impedance and chain
    transfer = abs(transfers["source"][1] * doubler.chain()[1])
    first_term = amplitude**2 * abs(transfers["gate_differential"])**2 / (4 * vov0 * (1 + eta)) * transfer
    quasi_static = abs(doubler.source_tones()[1]) * transfer
    print(f"note: h2 at the output from the first term of the series {first_term * 1e3:.4g} mV, from the exact "
          f"quasi-static pair {quasi_static * 1e3:.4g} mV, with src's node solved {h2_model * 1e3:.4g} mV",
          file=sys.stderr)

    f2 = f"{2 * f0 / 1e9:.3g} GHz"
    parameters = [
        parameter("vov0_v", vov0, "V", "pair overdrive, fitted to the core's DC sweep of the differential input"),
        parameter("eta", eta, "", "body factor with the tail's output conductance, from src against the LO common mode"),
        parameter("lo_amplitude_v", amplitude, "V", "LO peak per side at the 50 Ohm sources, from the harmonics testbench"),
        parameter("gate_amplitude_v", amplitude * abs(transfers["gate_differential"]), "V",
                  f"LO peak per side at the gates at {f0 / 1e9:.3g} GHz"),
        parameter("source_resistance_ohm", stage["source_resistance"], "Ohm", "src's impedance at DC"),
        parameter("source_gain_h2", abs(transfers["source"][1]), "",
                  f"src's impedance at {f2} over its DC value, the source pole"),
        parameter("coupling_h2", abs(transfers["coupling"][1]), "", f"C_c's division into the gain stage's gate at {f2}"),
        parameter("gm_ms", stage["gm"] * 1e3, "mS", "gain stage transconductance, gain over drn's resistance at 100 MHz"),
        parameter("output_resistance_ohm", stage["output_resistance"], "Ohm", "drn's resistance at 100 MHz"),
        parameter("drain_pole_ghz", stage["drain_pole"] / 1e9, "GHz", f"one-pole reading of drn's impedance at {f2}"),
        parameter("stage_gain_h2", abs(transfers["stage"][1]), "", f"gain stage, gate to drn, at {f2}"),
        parameter("follower_gain_h2", abs(transfers["follower"][1]), "",
                  f"follower, drn to out into 100 fF with the top level's wire loads, at {f2}"),
    ]
    result = {
        "corner": os.environ["SIGNOFF_CORNER"],
        "h2_model_mv": round_figure(h2_model * 1e3),
        "h2_transistor_mv": round_figure(h2_transistor * 1e3),
        "h2_error_db": round_figure(h2_error),
        "parameters": parameters,
        "harmonics_model_mv": {f"h{k}": round_figure(tone * 1e3) for k, tone in enumerate(tones, start=1)},
        "limits": {name: round_figure(value) for name, value in limits.items()},
        "budget": budget,
    }
    (directory / "model.json").write_text(json.dumps(result, indent=1) + "\n")

    print(f"h2_error_db = {h2_error:.6g}")
    print(f"h2_model_mv = {h2_model * 1e3:.6g}")
    print(f"h2_transistor_mv = {h2_transistor * 1e3:.6g}")
    print(f"vov0_v = {vov0:.6g}")
    print(f"eta = {eta:.6g}")
    for name, value in limits.items():
        print(f"limit_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
