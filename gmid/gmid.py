#!/usr/bin/env python3
"""gm/ID tables of nfet_01v8 and pfet_01v8 at the five corners, made in ngspice."""

import argparse
import concurrent.futures
import os
import pathlib
import subprocess
import sys

import numpy

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBRARY = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 85),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 85),
}
LENGTHS = [0.15, 0.18, 0.25, 0.5, 0.6, 1.0]
WIDTH = 5.0                      # one finger, um
GM_ID_POINTS = [6, 8, 10, 12, 14, 16, 18, 20]

# device, drain-source, source-bulk
BIASES = [
    ("nfet", 0.6, 0.0),
    ("nfet", 0.6, 0.3),
    ("pfet", 0.6, 0.0),
]

DECK = """gm/ID sweep {device} L={length} {corner}
.lib {library} {process}
.temp {temp}
.options num_threads=1
vd d 0 {vd}
vg g 0 0
vs s 0 {vs}
vb b 0 {vb}
xm d g s b sky130_fd_pr__{device}_01v8 w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
save @m.xm.msky130_fd_pr__{device}_01v8[id] @m.xm.msky130_fd_pr__{device}_01v8[gm] @m.xm.msky130_fd_pr__{device}_01v8[gds] @m.xm.msky130_fd_pr__{device}_01v8[cgg] @m.xm.msky130_fd_pr__{device}_01v8[vth]
dc vg {start} {stop} {step}
wrdata {output} @m.xm.msky130_fd_pr__{device}_01v8[id] @m.xm.msky130_fd_pr__{device}_01v8[gm] @m.xm.msky130_fd_pr__{device}_01v8[gds] @m.xm.msky130_fd_pr__{device}_01v8[cgg] @m.xm.msky130_fd_pr__{device}_01v8[vth]
.endc
.end
"""


def sweep(folder, device, vds, vsb, length, corner):
    process, temp = CORNERS[corner]
    name = f"{device}_vsb{vsb:g}_l{length:g}_{corner}"
    output = folder / f"{name}.dat"
    sign = 1 if device == "nfet" else -1
    if device == "nfet":
        vs, vb, vd = vsb, 0.0, vsb + vds
        start, stop = vsb, vsb + 1.4
    else:
        vs, vb, vd = 1.8, 1.8, 1.8 - vds
        start, stop = 1.8, 0.4
    deck = DECK.format(
        device=device, length=length, corner=corner, library=LIBRARY,
        process=process, temp=temp, vd=vd, vs=vs, vb=vb, width=WIDTH,
        area=round(WIDTH * 0.29, 4), perimeter=round(2 * (WIDTH + 0.29), 4),
        start=start, stop=stop, step=0.005 * (1 if stop > start else -1),
        output=output.name)
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or not output.exists():
        raise RuntimeError(f"ngspice failed on {name}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    data = numpy.loadtxt(output)
    vgs = sign * (data[:, 0] - vs)
    current = abs(data[:, 1])
    gm, gds, cgg, vth = data[:, 3], data[:, 5], data[:, 7], abs(data[:, 9])
    if not numpy.all(numpy.isfinite(data)) or len(vgs) < 100:
        raise RuntimeError(f"unusable sweep {name}")
    return name, dict(vgs=vgs, current=current, gm=gm, gds=gds, cgg=cgg, vth=vth)


def table(name, data):
    current = numpy.maximum(data["current"], 1e-15)
    gm_id = data["gm"] / current
    lines = [f"== {name}",
             f"{'gm/ID':>6} {'ID/W uA/um':>11} {'VGS V':>7} {'VOV V':>7} {'gm*ro':>7} {'fT GHz':>7}"]
    # take the strong-inversion side, where gm/ID falls with VGS
    # leakage noise below 10 nA/um is not a bias point
    usable = numpy.where(current / WIDTH > 1e-8, gm_id, 0)
    peak = int(numpy.argmax(usable))
    for target in GM_ID_POINTS:
        side = gm_id[peak:]
        if target > side.max() or target < side.min():
            continue
        index = peak + int(numpy.argmin(abs(side - target)))
        density = current[index] / WIDTH * 1e6
        gain = data["gm"][index] / data["gds"][index]
        ft = data["gm"][index] / (2 * numpy.pi * abs(data["cgg"][index])) / 1e9
        vov = data["vgs"][index] - data["vth"][index]
        lines.append(f"{target:6.1f} {density:11.3f} {data['vgs'][index]:7.3f} {vov:7.3f} {gain:7.1f} {ft:7.1f}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    arguments = parser.parse_args()
    folder = pathlib.Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    # the kit's own start-up file: multi-finger devices are nf fingers of w/nf
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    jobs = [(device, vds, vsb, length, corner)
            for device, vds, vsb in BIASES for length in LENGTHS for corner in CORNERS]
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: sweep(folder, *job), jobs))

    text = [f"gm/ID tables, W = {WIDTH:g} um a finger, VDS = 0.6 V; made by gmid/gmid.py in ngspice"]
    text += [table(name, data) for name, data in results]
    (folder / "tables.txt").write_text("\n\n".join(text) + "\n")
    numpy.savez(folder / "tables.npz", **{f"{name}.{key}": value
                                          for name, data in results for key, value in data.items()})
    print(f"wrote {folder / 'tables.txt'} ({len(results)} sweeps)")


if __name__ == "__main__":
    sys.exit(main())
