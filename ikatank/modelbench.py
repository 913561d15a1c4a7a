# =============================================================================
# modelbench.py    Model parameters from block simulations, and the check
# =============================================================================

import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from ikatank import model, post
from ikatank.conduction import SPICEINIT, conduction, current_vector, cycle_grid, pair_devices, subckt_lines
from ikatank.measure import MeasureError, crossings, emit, peak_amplitude_v, read_raw

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VCM_REF = 0.95
VPK_REF = 1.142
FIRST_EFFICIENCY = 1.6
TAIL_SWEEP = (0.1, 1.0, 0.02)
HELD_WINDOW = (110e-9, 150e-9)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


# -----------------------------------------------------------------------------
# Running ngspice
# -----------------------------------------------------------------------------

def ngspice(folder, name, text):
    """Run one deck in folder and return its figures printed as 'name = value'."""
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasureError(f"{name}: ngspice failed with exit code {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, name, deck):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"{deck}: no figure {name}")
    return figures[name]


def includes(header, netlist, *extra):
    lines = [f".include {header}", f".include {netlist}"]
    return lines + [f".include {path}" for path in extra]


# -----------------------------------------------------------------------------
# Tank impedance and tail DAC
# -----------------------------------------------------------------------------

def tank_deck(header, netlist, vdd):
    """Core with its loads, pairs held off, a 1 H bias tee at VCM_REF."""
    start, stop, step = TAIL_SWEEP
    sweeps = []
    for bit in range(-1, model.CODE_BITS):
        levels = [vdd if index == bit else 0 for index in range(model.CODE_BITS)]
        alters = [f"alter vd{index} dc = {level}" for index, level in enumerate(levels)]
        label = "base" if bit < 0 else f"bit{bit}"
        sweeps += alters + [f"dc vtaild {start} {stop} {step}",
                            "let sink = -i(vtaild)",
                            f"wrdata dac_{label}.txt sink"]
    return "\n".join([
        "* model: tank impedance with its loads, and tail DAC currents",
        *includes(header, netlist, ROOT / "benches/coil.sp"),
        f"VDD VDD 0 {vdd}",
        f"VIREFS IREFS 0 {vdd}",
        "IREF IREFS IREF 20u",
        "RIREF IREFS IREF 1meg",
        f"VCM VCM_REF 0 {VCM_REF}",
        f"VPK VPK_REF 0 {VPK_REF}",
        f"VEN EN 0 {vdd}",
        f"VB0 B0 0 {vdd}",
        f"VB1 B1 0 {vdd}",
        "VB2 B2 0 0",
        *[f"VD{bit} D{bit} 0 0" for bit in range(model.CODE_BITS)],
        "XDAC TAILD IREF EN D0 D1 D2 D3 D4 VBND NBIAS VCM_REF VPK_REF VDD 0 tail_dac",
        "VTAILD TAILD 0 0.5",
        "* TAIL and VBN grounded, VBP at VDD: both pairs off",
        "XCORE OUTP OUTN 0 VDD 0 B0 B1 B2 VDD 0 osc_core",
        "XCM OUTP OUTN VCM_REF VBPX EN D0 D1 D2 D3 D4 NBIAS VDD 0 cm_loop",
        "XDET OUTP OUTN VCM_REF 0 HOLD EN NBIAS VDD 0 peak_detector",
        "XCMP HOLD VPK_REF 0 DEC EN NBIAS VDD 0 comparator",
        "XBUF OUTP OUTN LOP LON EN NBIAS VDD 0 out_buffer",
        "XCLP LOP 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5",
        "XCLN LON 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5",
        "XL OUTP OUTN coil",
        f"VCMB CMB 0 {VCM_REF}",
        "LBP CMB OUTP 1",
        "LBN CMB OUTN 1",
        "IAC OUTN OUTP dc 0 ac 1",
        ".control",
        "set num_threads=1",
        "ac lin 321 1.6g 3.2g",
        "let zd = mag(v(outp) - v(outn))",
        "wrdata tank.txt zd",
        *sweeps,
        ".endc",
        ".end",
        ""])


def read_columns(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 3 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: too few or non-finite values")
    return data[:, 0], data[:, 1]


def tank(folder):
    frequency, magnitude = read_columns(folder / "tank.txt")
    try:
        return model.tank_from_impedance(frequency, magnitude)
    except model.ModelError as error:
        raise MeasureError(str(error)) from error


def dac_currents(folder, v_tail):
    """Base current and each bit's own current at one TAIL voltage."""
    voltage, base = read_columns(folder / "dac_base.txt")
    if not voltage[0] <= v_tail <= voltage[-1]:
        raise MeasureError(f"TAIL at {v_tail:.3f} V lies outside the DAC sweep")
    at_base = float(np.interp(v_tail, voltage, base))
    bits = []
    for bit in range(model.CODE_BITS):
        voltage, current = read_columns(folder / f"dac_bit{bit}.txt")
        bits.append(float(np.interp(v_tail, voltage, current)) - at_base)
    if at_base <= 0 or min(bits) <= 0:
        raise MeasureError("tail DAC sinks no current at some code")
    return at_base, bits


# -----------------------------------------------------------------------------
# Trip of detector, replica and comparator
# -----------------------------------------------------------------------------

def bench_deck(bench, header, netlist, folder):
    """A project bench with the cells of this corner and the project's paths resolved.

    The cells come from the netlist, so the bench's own circuit includes are
    dropped, except the top level and the logic, whose d_cosim library is
    named from $ROOT and is copied here with that path filled in.
    """
    lines = []
    for line in (ROOT / bench).read_text().splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            target = words[1]
            if target == "circuits/cal_logic.sp":
                logic = (ROOT / target).read_text().replace("$ROOT", str(ROOT))
                (folder / "cal_logic.sp").write_text(logic)
                line = f".include {folder / 'cal_logic.sp'}"
            elif target.startswith("circuits/") and target != "circuits/ikatank.sp":
                continue
            elif target.startswith("$PDK_ROOT"):
                line = f".include {target.replace('$PDK_ROOT', os.environ['PDK_ROOT'])}"
            else:
                line = f".include {ROOT / target}"
        lines.append(line)
    lines[1:1] = includes(header, netlist)
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Held transient: amplitude and conduction point
# -----------------------------------------------------------------------------

def held_deck(header, netlist, files, devices, gates, code):
    saves = " ".join(current_vector(name, kind) for kind, name, _ in devices)
    nodes = " ".join(f"v(xdut.xcore.{gate})" for gate in gates)
    vectors = f"v(outp) v(outn) v(xdut.tail) {nodes} {saves}"
    return "\n".join([
        "* model: whole analog part at a held tail code",
        *includes(header, netlist, *files),
        f".param t_en=2n code_a={code} code_b={code}",
        "XDUT OUTP OUTN LOP LON EN D0 D1 D2 D3 D4 B0 B1 B2 RST STROBE DEC VCM_REF VPK_REF IREF VDD 0",
        "+ ikatank_analog",
        f".tran 5p {HELD_WINDOW[1]:g}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {vectors}",
        "run",
        f"write held.raw {vectors}",
        ".endc",
        ".end",
        ""])


def conduction_point(time, current, edges, voltages):
    """Mean of each node's voltage at the drain current's peak in every cycle."""
    points = {name: [] for name in voltages}
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time < last)
        index = np.flatnonzero(inside)[np.argmax(current[inside])]
        for name, values in voltages.items():
            points[name].append(values[index])
    return {name: float(np.mean(values)) for name, values in points.items()}


def held(folder, devices, gates):
    names = ["v(outp)", "v(outn)", "v(xdut.tail)"] + [f"v(xdut.xcore.{gate})" for gate in gates.values()]
    names += [f"i({current_vector(name, kind)})" for kind, name, _ in devices]
    time, v = read_raw(folder / "held.raw", names)
    start, stop = HELD_WINDOW
    differential = v["v(outp)"] - v["v(outn)"]
    edges = crossings(time, differential)
    edges = edges[(edges >= start) & (edges <= stop)]
    amplitude = peak_amplitude_v(time, differential, start, stop)

    # ISF of the OUTP node from the waveform's slope, unit peak for a sine
    grid = cycle_grid(edges)
    omega = 2 * np.pi * (edges.size - 1) / (edges[-1] - edges[0])
    gamma = -np.gradient(np.interp(grid, time, differential), grid) / (omega * amplitude)

    result = {"amplitude": amplitude,
              "v_tail": float(np.mean(v["v(xdut.tail)"][(time >= start) & (time <= stop)]))}
    for side, kind in (("n", "nfet"), ("p", "pfet")):
        current = sum(v[f"i({current_vector(name, kind_)})"]
                      for kind_, name, side_ in devices if side_ == side)
        current = current * np.sign(np.mean(current))
        angle, ratio = conduction(time, current, edges)
        point = conduction_point(time, current, edges, {
            "drain": v["v(outp)"], "gate": v[f"v(xdut.xcore.{gates[side]})"],
            "tail": v["v(xdut.tail)"]})
        # noise density follows gm, about the square root of the drain current
        share = np.clip(np.interp(grid, time, current), 0, None) / np.max(current[(time >= start) & (time <= stop)])
        rms2, dc = model.effective_isf(gamma, share ** 0.25)
        result[side] = {"angle": angle, "i1_i0": ratio, "isf_rms2": rms2, "isf_dc": dc, **point}
    return result


# -----------------------------------------------------------------------------
# Noise densities at the conduction point
# -----------------------------------------------------------------------------

def renamed(line, prefix, nodes):
    words = line.split()
    words[0] = f"X{prefix}{words[0][1:]}"
    count = 4 if "fet" in line else 3
    for position in range(1, count + 1):
        words[position] = nodes.get(words[position], words[position])
    return " ".join(words)


def bias_resistor(lines, gate, prefix):
    found = [line for line in lines if "res_high_po" in line and gate in line.split()[1:3]]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} bias resistors on {gate}, expected one")
    other = [node for node in found[0].split()[1:3] if node != gate][0]
    return renamed(found[0], prefix, {gate: f"{prefix}A", other: f"{prefix}B", "VSS": "0"})


def noise_deck(header, netlist, lines, devices, held_result, vdd, gates, v_tail, tail_sink, code, f0):
    """Drain noise of one NMOS and one PMOS of the pair, the bias resistors, and the tail DAC."""
    n, p = held_result["n"], held_result["p"]
    by_name = {line.split()[0].lower(): line for line in lines}
    nmos = [renamed(by_name[name], "N", {"OUTP": "DN", gates["n"]: "GN", "TAIL": "SN", "VSS": "0"})
            for _, name, side in devices if side == "n"]
    pmos = [renamed(by_name[name], "P", {"OUTP": "DP", gates["p"]: "GP", "VDD": "SP"})
            for _, name, side in devices if side == "p"]
    tail_caps = [renamed(line, "T", {"TAIL": "TN", "VSS": "0"}) for line in lines
                 if "cap_mim" in line and set(line.split()[1:3]) == {"TAIL", "VSS"}]
    bits = [f"VD{bit} D{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(model.CODE_BITS)]
    return "\n".join([
        "* model: noise densities at the conduction point",
        *includes(header, netlist),
        "* NMOS of one side at its peak",
        f"VGN GN 0 dc {n['gate']} ac 1",
        f"VSN SN 0 {n['tail']}",
        f"VDN DNS 0 {n['drain']}",
        "VIN DNS DN 0",
        *nmos,
        "HN NON 0 VIN 1",
        "* PMOS of one side at its peak",
        f"VSP SP 0 {vdd}",
        f"VGP GP 0 dc {p['gate']} ac 1",
        f"VDP DPS 0 {p['drain']}",
        "VIP DPS DP 0",
        *pmos,
        "HP NOP 0 VIP 1",
        "* gate bias resistors with 0.1 V across",
        "VRNA RNS 0 dc 0.1 ac 1",
        "VIRN RNS RNA 0",
        "VRNB RNB 0 0",
        bias_resistor(lines, gates["n"], "RN"),
        "HR NOR 0 VIRN 1",
        "VRPA RPS 0 0.1",
        "VIRP RPS RPA 0",
        "VRPB RPB 0 0",
        bias_resistor(lines, gates["p"], "RP"),
        "* tail DAC into the tail capacitors; the NMOS pair's source conductance",
        "* is a noiseless VCCS, and the source ahead of it carries the DC",
        f"VIREFS IREFS 0 {vdd}",
        "IREF IREFS IREF 20u",
        "RIREF IREFS IREF 1meg",
        f"VDDT VDDT 0 {vdd}",
        f"VCM VCM_REF 0 {VCM_REF}",
        f"VPK VPK_REF 0 {VPK_REF}",
        f"VENT ENT 0 {vdd}",
        *bits,
        "XDAC TN IREF ENT D0 D1 D2 D3 D4 VBNT NBIAST VCM_REF VPK_REF VDDT 0 tail_dac",
        *tail_caps,
        f"ITS 0 TN dc {tail_sink} ac 0",
        f"VTS TS 0 {v_tail}",
        "GTS TN TS TN TS {gsource}",
        f".param gsource = 1m",
        ".control",
        "set num_threads=1",
        "op",
        "let gm_n = 0",
        *[f"let gm_n = gm_n + @m.{renamed_name}.msky130_fd_pr__nfet_01v8[gm]"
          for renamed_name in (line.split()[0].lower() for line in nmos)],
        "echo \"gm_n = $&gm_n\"",
        "let r_bias_n = 0.1 / i(virn)",
        "echo \"r_bias_n = $&r_bias_n\"",
        "let r_bias_p = 0.1 / i(virp)",
        "echo \"r_bias_p = $&r_bias_p\"",
        "alterparam gsource = $&gm_n",
        "reset",
        f"noise v(non) vgn dec 10 1e3 {10 * f0:g}",
        "setplot noise1",
        "wrdata noise_n.txt onoise_spectrum",
        f"noise v(nop) vgp dec 10 1e3 {10 * f0:g}",
        "setplot noise3",
        "wrdata noise_p.txt onoise_spectrum",
        f"noise v(nor) vrna dec 10 1e3 {10 * f0:g}",
        "setplot noise5",
        "wrdata noise_r.txt onoise_spectrum",
        f"noise v(tn) vgn dec 10 1e3 {10 * f0:g}",
        "setplot noise7",
        "wrdata noise_tail.txt onoise_spectrum",
        ".endc",
        ".end",
        ""])


def density_at(path, frequency):
    """Square of a spectrum at one frequency, interpolated on log frequency."""
    f, spectrum = read_columns(path)
    if not f[0] <= frequency <= f[-1]:
        raise MeasureError(f"{path}: {frequency:g} Hz outside the sweep")
    return float(np.interp(np.log(frequency), np.log(f), spectrum)) ** 2


def flicker_corner(path, white_at):
    """Highest frequency below white_at where the density is twice the white level."""
    f, spectrum = read_columns(path)
    density = spectrum ** 2
    white = float(np.interp(np.log(white_at), np.log(f), density))
    above = np.flatnonzero(density[f < white_at] > 2 * white)
    if above.size == 0:
        return float(f[0])
    last = above[-1]
    return float(np.exp(np.interp(np.log(2 * white), np.log(density[last:last + 2][::-1]),
                                  np.log(f[last:last + 2][::-1]))))


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run(folder, header, netlist, vdd, temperature):
    folder = Path(folder)
    core = subckt_lines(netlist, "osc_core")
    devices = [(kind, name, side) for side, kind, source in (("n", "nfet", "TAIL"), ("p", "pfet", "VDD"))
               for name in pair_devices(core, kind, source, "OUTP")]
    by_name = {line.split()[0].lower(): line for line in core}
    gates = {side: by_name[name].split()[2] for kind, name, side in devices}
    kit_cells = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    held_files = [ROOT / "circuits/ikatank.sp", ROOT / "benches/coil.sp", ROOT / "benches/fixture.sp",
                  ROOT / "benches/drivers.sp", kit_cells]

    # tank, DAC and trip
    ngspice(folder, "tank", tank_deck(header, netlist, vdd))
    f0, r_tank, q_loaded = tank(folder)
    trip = ngspice(folder, "trip", bench_deck("benches/threshold.sp", header, netlist, folder))
    trip_v = need(trip, "trip_v", "trip")
    comparator_offset = need(trip, "comparator_input_v", "trip")
    detector_error = trip_v - 2 * (VPK_REF - VCM_REF) - 2 * comparator_offset

    # first estimate of the calibrated code, then the amplitude held there
    base, bits = dac_currents(folder, 0.5)
    first = model.search(lambda code: model.amplitude(code, FIRST_EFFICIENCY, r_tank, base, bits), trip_v)[1]
    ngspice(folder, "held", held_deck(header, netlist, held_files, devices, set(gates.values()), first))
    result = held(folder, devices, gates)
    base, bits = dac_currents(folder, result["v_tail"])
    tail_sink = model.tail_current(first, base, bits)

    # noise at the conduction point
    noise = ngspice(folder, "noise", noise_deck(header, netlist, core, devices, result, vdd, gates,
                                                result["v_tail"], tail_sink, first, f0))
    gm_n = need(noise, "gm_n", "noise")
    r_bias_n = need(noise, "r_bias_n", "noise")
    r_bias_p = need(noise, "r_bias_p", "noise")
    thermal = 4 * model.Boltzmann * (temperature + model.zero_Celsius)
    resistor_ratio = density_at(folder / "noise_r.txt", f0) / (thermal / r_bias_n)
    # the tail node's noise voltage times the source conductance is the current
    # that reaches the pair
    noise_tail = density_at(folder / "noise_tail.txt", 2 * f0) * gm_n ** 2
    noise_n = density_at(folder / "noise_n.txt", f0)
    noise_p = density_at(folder / "noise_p.txt", f0)
    corner_n = flicker_corner(folder / "noise_n.txt", f0 / 10)
    corner_p = flicker_corner(folder / "noise_p.txt", f0 / 10)

    parameters = {
        "temperature_c": temperature, "f0_hz": f0, "r_tank_ohm": r_tank, "q_loaded": q_loaded,
        "tail_base_a": base, "tail_bits_a": bits, "held_code": first,
        "held_amplitude_v": result["amplitude"], "vpk_ref_v": VPK_REF, "vcm_ref_v": VCM_REF,
        "detector_error_v": detector_error, "comparator_offset_v": comparator_offset,
        "angle_n_deg": result["n"]["angle"], "angle_p_deg": result["p"]["angle"],
        "noise_n_a2hz": noise_n, "noise_p_a2hz": noise_p, "noise_tail_a2hz": noise_tail,
        "isf_rms2_n": result["n"]["isf_rms2"], "isf_rms2_p": result["p"]["isf_rms2"],
        "isf_dc_n": result["n"]["isf_dc"], "isf_dc_p": result["p"]["isf_dc"],
        "corner_n_hz": corner_n, "corner_p_hz": corner_p, "resistor_noise_ratio": resistor_ratio,
        "r_bias_n_ohm": r_bias_n, "r_bias_p_ohm": r_bias_p,
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    estimate = model.evaluate(model.load_parameters(folder / "parameters.json"))

    # whole circuit on transistors
    ngspice(folder, "calibrate", bench_deck("benches/calibrate.sp", header, netlist, folder))
    measured = post.calibrate(folder, t_en=5e-9, settle=60e-9, stop=525e-9, report=False)

    emit("f0_ghz", f0 / 1e9)
    emit("r_tank_ohm", r_tank)
    emit("q_loaded", q_loaded)
    emit("efficiency", estimate["efficiency"])
    emit("i1_i0_mean", (result["n"]["i1_i0"] + result["p"]["i1_i0"]) / 2)
    emit("held_code", first)
    emit("held_amp_v", result["amplitude"])
    emit("trip_v", trip_v)
    emit("detector_error_v", detector_error)
    emit("comparator_offset_mv", comparator_offset * 1e3)
    emit("step_v", estimate["step_v"])
    emit("noise_factor", estimate["noise_factor"])
    emit("resistor_noise_ratio", resistor_ratio)
    emit("flicker_corner_n_mhz", corner_n / 1e6)
    emit("flicker_corner_p_mhz", corner_p / 1e6)
    emit("upconversion_corner_khz", estimate["corner_hz"] / 1e3)
    emit("power_dbm", estimate["power_dbm"])
    emit("model_code", estimate["code"])
    emit("model_amp_v", estimate["amp_v"])
    emit("transistor_code", measured["code"])
    emit("transistor_amp_v", measured["amp_diff_v"])
    emit("amp_error_pct", 100 * abs(estimate["amp_v"] - measured["amp_diff_v"]) / measured["amp_diff_v"])
    emit("pn_1mhz_dbc", estimate["pn_1mhz_dbc"])


def main(argv=None):
    argparse.ArgumentParser(description="Model parameters, estimate and check at one corner").parse_args(argv)
    try:
        run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except (MeasureError, model.ModelError, KeyError, OSError, ValueError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
