# =============================================================================
# conduction.py    Conduction angle of the cross-coupled pairs
# =============================================================================

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from ikatank.measure import MeasureError, crossings, emit, read_raw

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["tune_bias", "tail_dac", "cm_loop", "peak_detector", "comparator", "out_buffer", "vbn_filter"]
SIDES = {"n": ("nfet", "TAIL"), "p": ("pfet", "VDD")}
THRESHOLD = 0.1
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""


# -----------------------------------------------------------------------------
# Pair devices in the netlist
# -----------------------------------------------------------------------------

def subckt_lines(netlist, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    lines, inside = [], False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    if not lines:
        raise MeasureError(f"{netlist}: no subcircuit {name}")
    return lines


def pair_devices(lines, kind, source, drain):
    """Every MOSFET between drain and source, in either terminal order."""
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x") or len(words) < 6:
            continue
        model = next((word for word in words[5:] if "=" not in word), "")
        if not model.startswith(f"sky130_fd_pr__{kind}_01v8"):
            continue
        if {words[1], words[3]} == {drain, source}:
            found.append(words[0].lower())
    if not found:
        raise MeasureError(f"no {kind} between {drain} and {source}")
    return found


def current_vector(instance, kind):
    return f"@m.xdut.xcore.{instance}.msky130_fd_pr__{kind}_01v8[id]"


# -----------------------------------------------------------------------------
# Angle and harmonic ratio
# -----------------------------------------------------------------------------

def cycle_grid(edges, points=720):
    """Even time grid over the whole cycles between the first and last edge."""
    cycles = edges.size - 1
    return np.linspace(edges[0], edges[-1], points * cycles + 1)[:-1]


def conduction(t, current, edges, threshold=THRESHOLD):
    """Mean angle above threshold times each cycle's peak, and I1/I0, over whole cycles."""
    if edges.size < 4:
        raise MeasureError(f"{max(edges.size - 1, 0)} cycles, at least 3 needed")
    angles = []
    for first, last in zip(edges[:-1], edges[1:]):
        grid = np.linspace(first, last, 721)[:-1]
        cycle = np.interp(grid, t, current)
        peak = cycle.max()
        if not peak > 0:
            raise MeasureError(f"cycle at {first:g} s carries no current")
        angles.append(360.0 * np.count_nonzero(cycle > threshold * peak) / grid.size)

    span = edges[-1] - edges[0]
    cycles = edges.size - 1
    grid = cycle_grid(edges)
    values = np.interp(grid, t, current)
    phase = 2 * np.pi * cycles * (grid - edges[0]) / span
    mean = values.mean()
    if not mean > 0:
        raise MeasureError("mean drain current is not positive")
    fundamental = 2 * abs(np.mean(values * np.exp(-1j * phase)))
    return float(np.mean(angles)), float(fundamental / mean)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def deck(header, netlist, devices, code, stop):
    includes = [f".include {header}", f".include {netlist}"]
    includes += [f".include {ROOT}/circuits/{block}.sp" for block in BLOCKS]
    includes += [f".include {ROOT}/circuits/ikatank.sp", f".include {ROOT}/benches/coil.sp",
                 f".include {ROOT}/benches/fixture.sp", f".include {ROOT}/benches/drivers.sp"]
    saves = " ".join(current_vector(name, kind) for kind, name, _ in devices)
    return "\n".join([
        "* conduction: pair drain currents at a held tail code",
        *includes,
        f".param t_en=2n code_a={code} code_b={code}",
        "XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 VTUNE RST STROBE DEC DONE VCM_REF VPK_REF IREF VDD 0",
        "+ ikatank_analog",
        f".tran 3p {stop}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save v(outp) v(outn) {saves}",
        "run",
        f"write conduction.raw v(outp) v(outn) {saves}",
        ".endc",
        ".end",
        ""])


def run(folder, header, netlist, code, start, stop):
    lines = subckt_lines(netlist, "osc_core")
    devices = []
    for side, (kind, source) in SIDES.items():
        devices += [(kind, name, side) for name in pair_devices(lines, kind, source, "OUTP")]

    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "conduction.sp").write_text(deck(header, netlist, devices, code, stop))
    kit_cells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    with open(folder / "conduction.sp", "a") as handle:
        handle.write(f".include {kit_cells}\n")
    result = subprocess.run(["ngspice", "-b", "conduction.sp"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "conduction.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed with exit code {result.returncode}")

    names = ["v(outp)", "v(outn)"] + [f"i({current_vector(name, kind)})" for kind, name, _ in devices]
    time, vectors = read_raw(folder / "conduction.raw", names)
    edges = crossings(time, vectors["v(outp)"] - vectors["v(outn)"])
    edges = edges[(edges >= start) & (edges <= stop)]

    worst = 0.0
    for side, (kind, _) in SIDES.items():
        # ngspice gives id in the device's own conducting direction, whichever
        # terminal the netlist names first, so the fingers simply add. Its sign
        # convention differs between NMOS and PMOS, so the sum is taken positive.
        current = sum(vectors[f"i({current_vector(name, kind_)})"]
                      for kind_, name, side_ in devices if side_ == side)
        current = current * np.sign(np.mean(current))
        angle, ratio = conduction(time, current, edges)
        emit(f"angle_{side}_deg", angle)
        emit(f"i1_i0_{side}", ratio)
        worst = max(worst, angle)
    emit("angle_deg", worst)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Conduction angle of both pairs at a held code")
    parser.add_argument("--code", type=int, default=5)
    parser.add_argument("--start", type=float, default=140e-9)
    parser.add_argument("--stop", type=float, default=180e-9)
    args = parser.parse_args(argv)
    try:
        run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            args.code, args.start, args.stop)
    except (MeasureError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
