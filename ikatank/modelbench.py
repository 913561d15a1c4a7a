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
from collections import namedtuple
from pathlib import Path

import numpy as np

from ikatank import model, post
from ikatank.conduction import SPICEINIT, conduction, current_vector, cycle_grid, pair_devices, subckt_lines
from ikatank.measure import MeasureError, crossings, emit, frequency_hz, peak_amplitude_v, read_raw, window_mean

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "circuits/ikatank.sp"
FIXTURE = ROOT / "benches/fixture.sp"
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VCM_REF = 0.95
VPK_REF = 1.142
# alpha_I of the first guess at the held code. It rises with the code (1.33 at
# code 5 and 1.47 at code 10 at ff_hot), so the guess errs low and holds the
# transient near the calibrated code.
FIRST_EFFICIENCY = 1.4
TAIL_SWEEP = (0.1, 1.0, 0.02)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Held run. DONE rises 150 ns after EN, when VBN lies within about 12 mV of
# its settled level at ss_hot (its generator recovers from the start's kick
# through the pair's gate network for some 300 ns). Then VCM_REF steps, and
# then a source in series with the core's VBN port. The frequency settles
# some 40 ns after DONE and after each step, so each window starts 40 ns
# after its event (Design notes, section 7.3). From DONE on the
# source's step is shared between the core's gate network and VBN's filter
# capacitor, so the port moves by some 40 % of it.
HELD_DONE = 150e-9
HELD_WINDOW = (190e-9, 230e-9)
CM_STEP = 0.02
STEPPED_WINDOW = (270e-9, 300e-9)
VBN_STEP = 0.05
VBN_WINDOW = (340e-9, 370e-9)

# Tank band and tuning point, as the fixture sets them
TANK_BITS = (1, 1, 0)
TUNE_PORT = "VTUNE"
TUNE_PIN = "VTUNE"
TUNE_POINT = 0.95

# C-V table of the tank, and the steps of its probes
CV_TUNE = np.round(np.arange(0.15, 1.651, 0.1), 3)
CV_CM = np.round(VCM_REF + np.arange(-0.4, 0.401, 0.1), 3)
CV_FREQUENCY = 2.44e9
PROBE_STEP = 0.005

# An operating point that Newton misses goes to source stepping, because gmin
# stepping drove a varactor model's cosh out of range on the way (ss_cold)
STEPPING = ".option gminsteps=0"

# FM noise and tones. The core's VBN port sits on a net of its own, VBNC, with
# a source in series from the DAC's VBN, which carries the held run's step and
# the noise deck's tone.
TONE_V = 0.01
TONE_SOURCES = {"vtune": "vtunes", "vcm_ref": "vcms", "vbn": "vbns"}
VBN_PORT = "VBNC"
VBN_SPLIT = {("osc_core", "VBN"): VBN_PORT}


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
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*Error\b", line)]
    if errors:
        raise MeasureError(f"{name}: {errors[0]}" + (f" and {len(errors) - 1} more" if len(errors) > 1 else ""))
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
# Netlists
# -----------------------------------------------------------------------------

Block = namedtuple("Block", "instance cell ports nets")


def spice_lines(path):
    """Lines of a SPICE file without comments, continuation lines joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def definitions(*paths):
    """Ports (upper case) and body of every subcircuit in the files, by lower-case name."""
    cells = {}
    for path in paths:
        name = None
        for line in spice_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                name = words[1].lower()
                cells[name] = ([word.upper() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                name = None
            elif name is not None and not keyword.startswith("."):
                cells[name][1].append(line)
    return cells


def cell_library(netlist):
    """Cells of the netlist, and the schematics of the analog blocks that it leaves out.

    The bench's cell list decides what the netlist holds. A block of the
    analog part that the list does not name is taken from circuits/.
    """
    cells = definitions(netlist)
    extra = []
    for line in definitions(ANALOG)["ikatank_analog"][1]:
        cell = line.split()[-1].lower()
        if cell not in cells:
            path = ROOT / "circuits" / f"{cell}.sp"
            if not path.is_file():
                raise MeasureError(f"{netlist}: no subcircuit {cell}, and no schematic of it")
            cells.update(definitions(path))
            extra.append(path)
    return cells, extra


def analog_blocks(cells, rewire=(), ground="0"):
    """Blocks of ikatank_analog, with some block ports tied elsewhere.

    rewire maps (cell, port) to a net. The analog part's own pins keep their
    names, except VSS, which becomes ground: the bench's node 0 at the top
    level, or VSS inside a subcircuit.
    """
    rewire = dict(rewire)
    blocks = []
    for line in definitions(ANALOG)["ikatank_analog"][1]:
        words = line.split()
        instance, nets, cell = words[0], words[1:-1], words[-1].lower()
        ports = cells[cell][0]
        if len(ports) != len(nets):
            raise MeasureError(f"{instance} has {len(nets)} nets, but {cell} has {len(ports)} ports")
        nets = [rewire.pop((cell, port), ground if net.upper() == "VSS" else net) for port, net in zip(ports, nets)]
        blocks.append(Block(instance, cell, ports, nets))
    if rewire:
        raise MeasureError("no port " + ", ".join(f"{cell}.{port}" for cell, port in rewire) + " to tie")
    return blocks


def block_lines(blocks):
    return [f"{block.instance} {' '.join(block.nets)} {block.cell}" for block in blocks]


def block_of(blocks, cell):
    found = [block for block in blocks if block.cell == cell]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances of {cell} in the analog part, expected one")
    return found[0]


def net_of(block, port):
    if port not in block.ports:
        raise MeasureError(f"{block.cell} has no port {port}")
    return block.nets[block.ports.index(port)]


def analog_pins():
    """Pins of ikatank_analog as bench nets, in order."""
    return ["0" if port == "VSS" else port for port in definitions(ANALOG)["ikatank_analog"][0]]


def kit_model(words):
    return next((word.lower() for word in words[1:] if word.lower().startswith("sky130_fd_pr__")), "")


def channel(words):
    """Nets through which a device's noise current flows, or None for a quiet device."""
    model_name = kit_model(words)
    if "fet_" in model_name:
        return words[1], words[3]
    if model_name.startswith("sky130_fd_pr__res") or (not model_name and words[0][0] in "rR"):
        return words[1], words[2]
    return None


def varactor_ports(core):
    """Core ports that bias the varactors, each with the core nets whose voltage it sets.

    A port on a varactor terminal sets that net. A port that reaches an inner
    varactor net through a resistor (the gate bias of a coupled group) sets
    the inner nets.
    """
    ports, lines = core
    terminals = set()
    for line in lines:
        words = line.split()
        if "cap_var" in kit_model(words):
            terminals.update(word.upper() for word in words[1:3])
    biased = {}
    for net in sorted(terminals - {"OUTP", "OUTN"}):
        if net in ports:
            biased.setdefault(net, []).append(net)
            continue
        through = set()
        for line in lines:
            ends = channel(line.split())
            if ends and "fet_" not in kit_model(line.split()) and net in {end.upper() for end in ends}:
                through |= {end.upper() for end in ends} & set(ports)
        if len(through) != 1:
            raise MeasureError(f"varactor net {net} reaches {len(through)} core ports through resistors, expected one")
        biased.setdefault(through.pop(), []).append(net)
    if TUNE_PORT not in biased:
        raise MeasureError(f"no varactor terminal on the core's {TUNE_PORT}")
    return biased


def bias_nodes(core_block, biased):
    """Bench node expression of the voltage that each varactor bias port sets."""
    nodes = {}
    for port, nets in biased.items():
        names = [net_of(core_block, net) if net in core_block.ports else f"{core_block.instance}.{net}"
                 for net in nets]
        nodes[port] = "(" + " + ".join(f"v({name})" for name in names) + f") / {len(names)}"
    return nodes


def nodeset(core_block, biased):
    """Starting guesses for the outputs and the varactors' bias nets.

    Every operating point starts afresh, and from zero Newton's first steps
    drove an upper-group varactor's cosh out of range on the extracted core.
    The bias ports other than the tuning node start at half its level.
    """
    levels = {net_of(core_block, "OUTP"): VCM_REF, net_of(core_block, "OUTN"): VCM_REF}
    for port in biased:
        levels[net_of(core_block, port)] = TUNE_POINT if port == TUNE_PORT else TUNE_POINT / 2
    return ".nodeset " + " ".join(f"v({net})={level:g}" for net, level in levels.items())


def guess_deck(deck, vdd, name="guess"):
    """A deck's circuit with DONE high and one operating point, every node printed.

    Gmin is stepped by 1.2 instead of 10: at ss, 1.98 V, -20 C the coarse
    steps drove a varactor's cosh out of range at five tail codes in turn.
    """
    circuit = deck[:deck.index(".control")]
    return circuit + "\n".join([".option gminfactor=1.2", ".control", "set num_threads=1", "set numdgt=10",
                                 f"alter vdone dc = {vdd}", "op", f"print all > {name}.txt", ".endc", ".end", ""])


def read_guesses(path):
    """Node voltages of an ngspice print of an operating point, device-inner nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not written")
    guesses = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^([A-Za-z0-9_.]+)\s*=\s*(\S+)$", line.strip())
        if match and math.isfinite(float(match.group(2))):
            guesses[match.group(1)] = float(match.group(2))
    if not guesses:
        raise MeasureError(f"{path}: no node voltages")
    return guesses


def guessed(guesses, per_line=20):
    items = [f"v({name})={value:.6g}" for name, value in guesses.items()]
    return [".nodeset " + " ".join(items[start:start + per_line]) for start in range(0, len(items), per_line)]


# -----------------------------------------------------------------------------
# Tank impedance, C-V table and tail DAC
# -----------------------------------------------------------------------------

# pairs held off, the amplifier's output left open, detector and comparator
# idle; the VBN generator, its capacitor and its filter on one node, for a
# filter node with only a capacitor on it sent Newton through gmin stepping
# and a varactor's cosh out of range at ss_cold
TANK_REWIRE = {
    ("osc_core", "TAIL"): "0", ("osc_core", "VBP"): "VDD", ("osc_core", "VBN"): "0",
    ("tail_dac", "TAIL"): "TAILD", ("tail_dac", "VBN"): "VBND", ("tail_dac", "VBNG"): "VBND",
    ("vbn_filter", "VBNG"): "VBND", ("vbn_filter", "VBN"): "VBND",
    ("cm_loop", "VBP"): "VBPX",
    ("peak_detector", "RST"): "0", ("comparator", "STROBE"): "0",
}


def fixture_line(net):
    """The fixture's element on one bench net, so that the tank sees the same source impedance."""
    found = [line for line in spice_lines(FIXTURE)
             if not line.startswith(".") and net.upper() in (word.upper() for word in line.split()[1:3])]
    if len(found) != 1:
        raise MeasureError(f"{FIXTURE}: {len(found)} elements on {net}, expected one")
    return found[0]


def tank_deck(header, netlist, extra, blocks, core_block, biased, vdd, guesses=None):
    """Tank with its loads and both pairs off, then its C-V table, probes and bands."""
    start, stop, step = TAIL_SWEEP
    sweeps = []
    for bit in range(-1, model.CODE_BITS):
        levels = [vdd if index == bit else 0 for index in range(model.CODE_BITS)]
        alters = [f"alter vd{index} dc = {level}" for index, level in enumerate(levels)]
        label = "base" if bit < 0 else f"bit{bit}"
        sweeps += alters + [f"dc vtaild {start} {stop} {step}",
                            "let sink = -i(vtaild)",
                            f"wrdata dac_{label}.txt sink"]

    ac_point = f"ac lin 1 {CV_FREQUENCY:g} {CV_FREQUENCY:g}"
    others = [port for port in biased if port != TUNE_PORT]
    nets = {port: net_of(core_block, port) for port in others}
    sources = [f"IPROBE{index} 0 {nets[port]} dc 0" for index, port in enumerate(others)]

    def point(tune, cm):
        return [f"alter vcmb dc = {cm}", ac_point, f"let at_tune = {tune:g}", f"let at_cm = {cm}",
                "let zd = v(outp) - v(outn)", "let zc = v(cref)", "wrdata cv.txt at_tune at_cm zd zc",
                "destroy all"]

    def probe(index, row, cm):
        return [f"alter vcmb dc = {cm}", ac_point, f"let at_port = {index}", f"let at_row = {row}",
                f"let at_cm = {cm}", "let zd = v(outp) - v(outn)", "wrdata probe.txt at_port at_row at_cm zd",
                "destroy all"]

    # C-V table
    lines = []
    for tune in CV_TUNE:
        lines += [f"alter vtunes dc = {tune:g}", f"foreach cm {' '.join(f'{cm:g}' for cm in CV_CM)}",
                  *(f"  {line}" for line in point(tune, "$cm")), "end"]

    # band codes
    lines += [f"alter vtunes dc = {TUNE_POINT:g}", f"alter vcmb dc = {VCM_REF:g}"]
    for band in range(model.BAND_CODES):
        lines += [f"alter vb{bit} dc = {vdd * ((band >> bit) & 1)}" for bit in range(3)]
        lines += [ac_point, f"let at_band = {band}", "let zd = v(outp) - v(outn)", "wrdata band.txt at_band zd",
                  "destroy all"]
    lines += [f"alter vb{bit} dc = {vdd * level}" for bit, level in enumerate(TANK_BITS)]

    # bias ports' own slopes at every tuning voltage of the table; each probe
    # is taken one-sided against the table's own point, which halves the AC
    # runs at a bias of a few percent on the flanks of a C-V step
    for index, port in enumerate(others):
        net = nets[port]
        lines += [f"* {port}: a current that moves it by about {1e3 * PROBE_STEP:g} mV",
                  "op", f"let level = v({net})", 'set level = "$&level"',
                  f"alter iprobe{index} dc = 1e-7", "op",
                  f"let drive = {PROBE_STEP:g} * 1e-7 / (v({net}) - $level)",
                  f'set drive{index} = "$&drive"', f"alter iprobe{index} dc = 0"]
    for row, tune in enumerate(CV_TUNE):
        lines += [f"alter vtunes dc = {tune:g}"]
        for index, port in enumerate(others):
            net = nets[port]
            lines += [f"alter vcmb dc = {VCM_REF:g}", "op", f"let level = v({net})", 'set level = "$&level"',
                      f'echo "level_{index}_{row} = $level"',
                      f"alter iprobe{index} dc = $drive{index}", "op", f"let moved = v({net}) - $level",
                      f'echo "moved_{index}_{row} = $&moved"',
                      f"foreach cm {' '.join(f'{cm:g}' for cm in CV_CM)}",
                      *(f"  {line}" for line in probe(index, row, "$cm")),
                      "end",
                      f"alter iprobe{index} dc = 0"]

    return "\n".join([
        "* model: tank impedance with its loads, C-V table, and tail DAC currents",
        *includes(header, netlist, *extra, ROOT / "benches/coil.sp"),
        f"VDD VDD 0 {vdd}",
        f"VIREFS IREFS 0 {vdd}",
        "IREF IREFS IREF 20u",
        "RIREF IREFS IREF 1meg",
        f"VCM VCM_REF 0 {VCM_REF}",
        f"VPK VPK_REF 0 {VPK_REF}",
        f"VEN EN 0 {vdd}",
        *[f"VB{bit} B{bit} 0 {vdd * level}" for bit, level in enumerate(TANK_BITS)],
        *[f"VD{bit} D{bit} 0 0" for bit in range(model.CODE_BITS)],
        "* DONE low: the tuning node rests on VCM_REF, 0.95 V, for the impedance run",
        "VDONE DONE 0 0",
        f"VTUNES VTUNES 0 {TUNE_POINT}",
        fixture_line(TUNE_PIN),
        "VTAILD TAILD 0 0.5",
        *block_lines(blocks),
        *sources,
        "XCLP LOP 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5",
        "XCLN LON 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5",
        "XL OUTP OUTN coil",
        f"VCMB CMB 0 {VCM_REF}",
        "LBP CMB OUTP 1",
        "LBN CMB OUTN 1",
        "IAC OUTN OUTP dc 0 ac 1",
        "* the coil alone, so that the rest of the tank's admittance can be taken apart",
        "XLREF CREF 0 coil",
        "IACREF 0 CREF dc 0 ac 1",
        *(guessed(guesses) if guesses else [nodeset(core_block, biased)]),
        STEPPING,
        ".control",
        "set num_threads=1",
        "set numdgt=12",
        "set wr_singlescale",
        "ac lin 321 1.6g 3.2g",
        "let zd = mag(v(outp) - v(outn))",
        "wrdata tank.txt zd",
        *sweeps,
        *[f"alter vd{bit} dc = 0" for bit in range(model.CODE_BITS)],
        "set appendwrite",
        "* DONE high: the tuning node follows VTUNES through the pin's resistor",
        f"alter vdone dc = {vdd}",
        *lines,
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


def read_rows(path, columns):
    """Rows of a wrdata file with a known number of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if data.shape[0] == 0 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: not {columns} columns of finite values")
    return data


def rest_admittance(data, coil):
    """Differential admittance of the tank without the coil, from wrdata columns (f, ..., Z re, Z im)."""
    return 1 / (data[:, -2] + 1j * data[:, -1]) - 1 / coil


def rest_capacitance(data, coil):
    return rest_admittance(data, coil).imag / (2 * np.pi * data[:, 0])


def tuning_table(folder, others, figures):
    """C-V and loss tables, coil, bias-port levels and slopes, and band codes of the tank deck."""
    cv = read_rows(folder / "cv.txt", 7)
    if cv.shape[0] != CV_TUNE.size * CV_CM.size:
        raise MeasureError(f"cv.txt: {cv.shape[0]} rows, expected {CV_TUNE.size * CV_CM.size}")
    order = np.lexsort((cv[:, 2], cv[:, 1]))
    cv = cv[order]
    if not (np.allclose(cv[:, 1], np.repeat(CV_TUNE, CV_CM.size)) and np.allclose(cv[:, 2], np.tile(CV_CM, CV_TUNE.size))):
        raise MeasureError("cv.txt does not hold the C-V grid")
    coil = complex(cv[0, 5], cv[0, 6])
    capacitance = rest_capacitance(cv[:, [0, 3, 4]], coil).reshape(CV_TUNE.size, CV_CM.size)
    conductance = rest_admittance(cv[:, [0, 3, 4]], coil).real.reshape(CV_TUNE.size, CV_CM.size)

    levels, slopes = [], []
    if others:
        probe = read_rows(folder / "probe.txt", 6)
        for index, port in enumerate(others):
            rows = probe[np.round(probe[:, 1]) == index]
            if rows.shape[0] != CV_TUNE.size * CV_CM.size:
                raise MeasureError(f"probe.txt: {rows.shape[0]} points for {port}, expected {CV_TUNE.size * CV_CM.size}")
            rows = rows[np.lexsort((rows[:, 3], rows[:, 2]))]
            if not (np.allclose(rows[:, 2], np.repeat(np.arange(CV_TUNE.size), CV_CM.size))
                    and np.allclose(rows[:, 3], np.tile(CV_CM, CV_TUNE.size))):
                raise MeasureError(f"probe.txt does not hold the C-V grid for {port}")
            moved = np.array([need(figures, f"moved_{index}_{row}", "tank") for row in range(CV_TUNE.size)])
            if np.any(np.abs(moved) < PROBE_STEP / 4):
                raise MeasureError(f"the probe moved {port} by less than {1e3 * PROBE_STEP / 4:g} mV")
            probed = rest_capacitance(rows[:, [0, 4, 5]], coil).reshape(CV_TUNE.size, CV_CM.size)
            slopes.append(((probed - capacitance) / moved[:, None]).tolist())
            levels.append([need(figures, f"level_{index}_{row}", "tank") for row in range(CV_TUNE.size)])

    band = read_rows(folder / "band.txt", 4)
    if not np.allclose(band[:, 1], np.arange(model.BAND_CODES)):
        raise MeasureError("band.txt does not hold every band code in order")
    band_admittance = rest_admittance(band[:, [0, 2, 3]], coil)
    return {
        "tank_band": sum(level << bit for bit, level in enumerate(TANK_BITS)),
        "tune_point_v": TUNE_POINT,
        "cm_point_v": VCM_REF,
        "coil_l_h": coil.imag / (2 * np.pi * cv[0, 0]),
        "coil_r_ohm": coil.real,
        "cv_frequency_hz": float(cv[0, 0]),
        "cv_tune_v": list(CV_TUNE),
        "cv_cm_v": list(CV_CM),
        "cv_c_f": capacitance.tolist(),
        "cv_g_s": conductance.tolist(),
        "band_c_f": list(band_admittance.imag / (2 * np.pi * band[:, 0])),
        "band_g_s": list(band_admittance.real),
        "bias_ports": others,
        "port_levels_v": levels,
        "port_slopes_f_per_v": slopes,
    }


# -----------------------------------------------------------------------------
# Trip of detector, replica and comparator
# -----------------------------------------------------------------------------

def bench_deck(bench, header, netlist, folder, extra=()):
    """A project bench with the cells of this corner and the project's paths resolved.

    The cells come from the netlist, so the bench's own circuit includes are
    dropped, except the top level, the blocks that the netlist leaves out,
    and the logic, whose d_cosim library is named from $ROOT and is copied
    here with that path filled in.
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
            elif (target.startswith("circuits/") and target != "circuits/ikatank.sp"
                  and ROOT / target not in extra):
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

def held_deck(header, netlist, files, blocks, devices, gates, code):
    """Whole analog part at a held tail code and the modelled tuning point, then VCM_REF stepped
    up, then the core's VBN port.

    DONE rises before the window, so that the tuning node sits on the VTUNE
    pin and stays there when VCM_REF steps, and VBN's filter holds the level
    that the start left, as at the end of a search. The analog part is the
    top level's blocks with a source in series with the core's VBN port,
    which steps the port and nothing else.
    """
    saves = " ".join(current_vector(name, kind) for kind, name, _ in devices)
    nodes = " ".join(f"v(xdut.xcore.{gate})" for gate in gates)
    vectors = f"v(outp) v(outn) v(xdut.tail) v(xdut.{VBN_PORT.lower()}) {nodes} {saves}"
    step = HELD_WINDOW[1]
    vbn_step = STEPPED_WINDOW[1]
    pins = definitions(ANALOG)["ikatank_analog"][0]
    return "\n".join([
        "* model: whole analog part at a held tail code, a step of VCM_REF, then one of VBN",
        *includes(header, netlist, *files),
        f".subckt ikatank_held {' '.join(pins)}",
        *block_lines(blocks),
        f"VBNS {VBN_PORT} VBN pwl(0 0 {vbn_step:g} 0 {vbn_step + 0.1e-9:g} {VBN_STEP:g})",
        ".ends ikatank_held",
        f".param t_en=2n code_a={code} code_b={code} t_done={HELD_DONE:g} vtune={TUNE_POINT:g}",
        f"XDUT {' '.join(analog_pins())} ikatank_held",
        f".tran 5p {VBN_WINDOW[1]:g}",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"alter @{TONE_SOURCES['vcm_ref']}[pwl] = [ 0 {VCM_REF} {step:g} {VCM_REF} {step + 0.1e-9:g} {VCM_REF + CM_STEP} ]",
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


def peak_deficit(time, outp, outn, edges, amplitude):
    """Differential amplitude less the two outputs' peaks above their means.

    The detector's followers track each output's peak above its mean. The
    harmonics of the class-C waveform keep those peaks below half the
    differential amplitude, which the threshold bench's pure sine misses.
    """
    if edges.size < 2:
        raise MeasureError("fewer than two edges for the outputs' peaks")
    inside = (time >= edges[0]) & (time <= edges[-1])

    def excursion(values):
        level = np.mean(values[inside])
        return float(np.mean([np.max(values[(time >= first) & (time <= last)]) - level
                              for first, last in zip(edges[:-1], edges[1:])]))

    return amplitude - excursion(outp) - excursion(outn)


def step_slopes(time, differential, nodes):
    """Partial slopes of frequency against the common mode and VBN from the held run's two
    steps, and the amplitude's slope against VBN.

    Across each step df = K_cm dcm + K_vbn dvbn, so the two steps' moves,
    each the difference of the settled windows on either side, give the two
    slopes.
    """
    steps = (("cm", HELD_WINDOW, STEPPED_WINDOW, CM_STEP / 2), ("vbn", STEPPED_WINDOW, VBN_WINDOW, VBN_STEP / 4))
    moves, changes, amplitude = [], [], {}
    for name, before, after, least in steps:
        move = {node: window_mean(time, nodes[node], *after) - window_mean(time, nodes[node], *before)
                for node in ("cm", "vbn")}
        if abs(move[name]) < least:
            raise MeasureError(f"the held run's {name} step moved {name} by {1e3 * move[name]:.1f} mV")
        moves.append([move["cm"], move["vbn"]])
        changes.append(frequency_hz(time, differential, *after) - frequency_hz(time, differential, *before))
        amplitude[name] = peak_amplitude_v(time, differential, *after) - peak_amplitude_v(time, differential, *before)
    k_cm, k_vbn = np.linalg.solve(np.array(moves), np.array(changes))
    return {"cm_slope": float(k_cm), "vbn_slope": float(k_vbn), "vbn_amp_slope": amplitude["vbn"] / moves[1][1]}


def held(folder, devices, gates):
    names = ["v(outp)", "v(outn)", "v(xdut.tail)", f"v(xdut.{VBN_PORT.lower()})"]
    names += [f"v(xdut.xcore.{gate})" for gate in gates.values()]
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

    result = {"amplitude": amplitude, "frequency": (edges.size - 1) / (edges[-1] - edges[0]),
              "v_tail": float(np.mean(v["v(xdut.tail)"][(time >= start) & (time <= stop)]))}

    result["peak_deficit"] = peak_deficit(time, v["v(outp)"], v["v(outn)"], edges, amplitude)

    # frequency against the output common mode and against the core's VBN.
    # From DONE on VBN sits behind its filter, so the common mode's step
    # carries VBN with it through the coupling capacitors, and VBN's step
    # moves the common mode a little: the two steps give the two partial
    # slopes, from the settled windows on either side of each.
    result.update(step_slopes(time, differential, {
        "cm": (v["v(outp)"] + v["v(outn)"]) / 2, "vbn": v[f"v(xdut.{VBN_PORT.lower()})"]}))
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
        "XDAC TN IREF ENT D0 D1 D2 D3 D4 VBNT VBNT NBIAST VCM_REF VPK_REF VDDT 0 tail_dac",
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
# FM noise on the varactors' terminals, and tone gains
# -----------------------------------------------------------------------------

def noise_devices(blocks, cells):
    """Noisy devices by flattened path, with the bench nets of their channels."""
    found = []
    for line in spice_lines(FIXTURE):
        ends = None if line.startswith(".") else channel(line.split())
        if ends:
            found.append((line.split()[0].lower(), {end.upper() for end in ends}))
    for block in blocks:
        ports = dict(zip(block.ports, block.nets))
        for line in cells[block.cell][1]:
            ends = channel(line.split())
            if ends:
                nets = {ports.get(end.upper(), f"{block.instance}.{end}").upper() for end in ends}
                found.append((f"{block.instance}.{line.split()[0]}".lower(), nets))
    return found


def source_groups(found, seeds):
    """Devices whose channel meets a group's seed nets, or a block's inner net met from one."""
    groups, taken = {}, set()
    for group, nets in seeds.items():
        nets = {net.upper() for net in nets}
        members, grown = set(), True
        while grown:
            grown = False
            for path, ends in found:
                if path not in members and path not in taken and ends & nets:
                    members.add(path)
                    nets |= {net for net in ends if "." in net}
                    grown = True
        if not members:
            raise MeasureError(f"no noisy device on the nets of {group}")
        groups[group] = members
        taken |= members
    return groups


def source_densities(path, groups, rest):
    """Squared output density of each source group from an ngspice noise printout.

    Devices in no group count in rest. ngspice lists each device's total and
    then its parts (thermal, flicker, the drain and source resistors), so a
    name that extends another listed name is a part and is skipped.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: not written")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(onoise\S*)\s*=\s*(\S+)$", line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if "onoise_spectrum" not in values or not all(math.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path}: no finite output noise")
    total = values.pop("onoise_spectrum") ** 2
    owner = {device: group for group, members in groups.items() for device in members}
    densities = {group: 0.0 for group in [*groups, rest]}
    for name, value in values.items():
        if any(name[:index] in values for index, char in enumerate(name) if char in "._" and index > 7):
            continue
        device = re.sub(r"^[a-z]\.", "", name[len("onoise") + 1:])
        parts = device.split(".")
        group = next((owner[".".join(parts[:count])] for count in range(len(parts), 0, -1)
                      if ".".join(parts[:count]) in owner), rest)
        densities[group] += value ** 2
    if not math.isclose(sum(densities.values()), total, rel_tol=0.02):
        raise MeasureError(f"{path}: device densities add to {sum(densities.values()):.4g}, not {total:.4g}")
    return densities


def node_pairs(count):
    """Index pairs of the noise runs: each node alone, then each pair summed."""
    return [(node, node) for node in range(count)] + [(first, second) for first in range(count)
                                                      for second in range(first + 1, count)]


def fm_deck(header, netlist, extra, blocks, biased, nodes, code, vdd, guesses=None):
    """Whole analog part at its operating point with DONE high: the noise of every varactor
    terminal node and of every pair of them summed, by device, and each node's transfer
    from each tone source, at 1 MHz."""
    fm_core = block_of(blocks, "osc_core")
    expressions = list(nodes.values())
    offset = f"{model.OFFSET_HZ:g}"
    sums, runs = [], []
    for first, second in node_pairs(len(expressions)):
        name = f"FX{first}_{second}"
        total = expressions[first] if first == second else f"{expressions[first]} + {expressions[second]}"
        sums.append(f"B{name} {name} 0 V = {total}")
        runs += [f"noise v({name.lower()}) vnin lin 1 {offset} {offset} 1",
                 f"print all > fm_{first}_{second}.txt"]
    tones = []
    for name, source in TONE_SOURCES.items():
        tones += [f"alter {source} acmag = 1", f"ac lin 1 {offset} {offset}"]
        for index in range(len(expressions)):
            tones += [f"let gain = real(v(fx{index}_{index}))", f'echo "tone_{name}_{index}_re = $&gain"',
                      f"let gain = imag(v(fx{index}_{index}))", f'echo "tone_{name}_{index}_im = $&gain"']
        tones += [f"alter {source} acmag = 0"]
    return "\n".join([
        "* model: FM noise and tone gains of the varactors' terminals at 1 MHz",
        *includes(header, netlist, *extra, ROOT / "benches/coil.sp", FIXTURE),
        f".param en0=1 b0={TANK_BITS[0]} b1={TANK_BITS[1]} b2={TANK_BITS[2]} vtune={TUNE_POINT}",
        *block_lines(blocks),
        *[f"VD{bit} D{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(model.CODE_BITS)],
        "VRST RST 0 0",
        "VSTB STROBE 0 0",
        "* DONE high: the tuning node follows the VTUNE pin",
        f"VDONE DONE 0 {vdd}",
        "VNIN NIN 0 dc 0 ac 1",
        f"VBNS {VBN_PORT} VBN dc 0 ac 0",
        *sums,
        *(guessed(guesses) if guesses else [nodeset(fm_core, biased)]),
        ".control",
        "set num_threads=1",
        "op",
        "let level = (v(outp) + v(outn)) / 2",
        'echo "fm_cm_v = $&level"',
        "* one frequency makes one plot a run, with every device's share in it",
        *runs,
        *tones,
        ".endc",
        ".end",
        ""])


def fm_guesses(folder, deck_of, code, vdd):
    """Every node of a clean operating point of the FM deck, at its code or the nearest that gives one.

    From the few node sets alone Newton misses the point and gmin stepping
    can drive a varactor's cosh out of range on the way, at some codes only
    (code 4 at ss_cold, not 3 or 5). From every node of a neighbour's point
    Newton converges at once.
    """
    for trial in sorted(range(model.FULL_CODE + 1), key=lambda other: abs(other - code))[:5]:
        try:
            ngspice(folder, "fm_guess", guess_deck(deck_of(trial), vdd, "fm_guess"))
        except MeasureError:
            continue
        return read_guesses(Path(folder) / "fm_guess.txt")
    raise MeasureError(f"fm: no clean operating point at tail codes near {code}")


def cross_densities(folder, count, groups, rest):
    """Cross density of the nodes by source group, from the noise of each node and each pair summed.

    A device's share in the sum of nodes i and j is |H_i + H_j|^2 S, so
    Re(H_i H_j*) S is half of it less its shares in i and j alone.
    """
    single = {}
    cross = {group: np.zeros((count, count)) for group in [*groups, rest]}
    for first, second in node_pairs(count):
        densities = source_densities(Path(folder) / f"fm_{first}_{second}.txt", groups, rest)
        for group, value in densities.items():
            if first == second:
                single[group, first] = value
                cross[group][first, first] = value
            else:
                shared = (value - single[group, first] - single[group, second]) / 2
                cross[group][first, second] = cross[group][second, first] = shared
    return {group: matrix.tolist() for group, matrix in cross.items()}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------

def run(folder, header, netlist, vdd, temperature):
    folder = Path(folder)
    cells, extra = cell_library(netlist)
    core = subckt_lines(netlist, "osc_core")
    devices = [(kind, name, side) for side, kind, source in (("n", "nfet", "TAIL"), ("p", "pfet", "VDD"))
               for name in pair_devices(core, kind, source, "OUTP")]
    by_name = {line.split()[0].lower(): line for line in core}
    gates = {side: by_name[name].split()[2] for kind, name, side in devices}
    kit_cells = Path(os.environ["PDK_ROOT"]) / KIT_CELLS
    held_files = [*extra, ANALOG, ROOT / "benches/coil.sp", FIXTURE, ROOT / "benches/drivers.sp", kit_cells]

    # tank, C-V table, DAC and trip
    blocks = analog_blocks(cells, TANK_REWIRE)
    core_block = block_of(blocks, "osc_core")
    biased = varactor_ports(cells["osc_core"])
    others = [port for port in biased if port != TUNE_PORT]
    for name in ("cv.txt", "probe.txt", "band.txt"):
        (folder / name).unlink(missing_ok=True)
    # Newton missed every operating point of the tank from its first guesses at
    # ff_cold and fell back on stepping for each of some 200 points, so the
    # tank runs from every node of one solved point.
    deck = tank_deck(header, netlist, extra, blocks, core_block, biased, vdd)
    ngspice(folder, "guess", guess_deck(deck, vdd))
    guesses = read_guesses(folder / "guess.txt")
    figures = ngspice(folder, "tank", tank_deck(header, netlist, extra, blocks, core_block, biased, vdd, guesses))
    f0, r_tank, q_loaded = tank(folder)
    tuning = tuning_table(folder, others, figures)
    trip = ngspice(folder, "trip", bench_deck("benches/threshold.sp", header, netlist, folder, extra))
    trip_v = need(trip, "trip_v", "trip")
    comparator_offset = need(trip, "comparator_input_v", "trip")
    detector_error = trip_v - 2 * (VPK_REF - VCM_REF) - 2 * comparator_offset

    # first estimate of the calibrated code, then the amplitude held there
    base, bits = dac_currents(folder, 0.5)
    first = model.search(lambda code: model.amplitude(code, FIRST_EFFICIENCY, r_tank, base, bits), trip_v)[1]
    held_blocks = analog_blocks(cells, VBN_SPLIT, ground="VSS")
    ngspice(folder, "held", held_deck(header, netlist, held_files, held_blocks, devices, set(gates.values()), first))
    result = held(folder, devices, gates)
    base, bits = dac_currents(folder, result["v_tail"])
    tail_sink = model.tail_current(first, base, bits)
    tuning["running_f_hz"] = result["frequency"]
    tuning["cm_slope_hz_per_v"] = result["cm_slope"]
    tuning["vbn_slope_hz_per_v"] = result["vbn_slope"]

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
        "detector_error_v": detector_error + result["peak_deficit"], "comparator_offset_v": comparator_offset,
        "angle_n_deg": result["n"]["angle"], "angle_p_deg": result["p"]["angle"],
        "noise_n_a2hz": noise_n, "noise_p_a2hz": noise_p, "noise_tail_a2hz": noise_tail,
        "isf_rms2_n": result["n"]["isf_rms2"], "isf_rms2_p": result["p"]["isf_rms2"],
        "isf_dc_n": result["n"]["isf_dc"], "isf_dc_p": result["p"]["isf_dc"],
        "corner_n_hz": corner_n, "corner_p_hz": corner_p, "resistor_noise_ratio": resistor_ratio,
        "r_bias_n_ohm": r_bias_n, "r_bias_p_ohm": r_bias_p, "tuning": tuning,
    }

    # FM noise of the varactors' terminal nodes at the model's calibrated code
    code = model.calibration(parameters)[2]
    fm_blocks = analog_blocks(cells, VBN_SPLIT)
    fm_core = block_of(fm_blocks, "osc_core")
    nodes = {"tune": bias_nodes(fm_core, {TUNE_PORT: biased[TUNE_PORT]})[TUNE_PORT],
             **{port.lower(): bias_nodes(fm_core, {port: biased[port]})[port] for port in others},
             "cm": f"(v({net_of(fm_core, 'OUTP')}) + v({net_of(fm_core, 'OUTN')})) / 2",
             "vbn": f"v({VBN_PORT})"}
    for name in Path(folder).glob("fm_*_*.txt"):
        name.unlink()
    def deck_of(trial, guesses=None):
        return fm_deck(header, netlist, extra, fm_blocks, biased, nodes, trial, vdd, guesses)

    fm = ngspice(folder, "fm", deck_of(code, fm_guesses(folder, deck_of, code, vdd)))
    level = need(fm, "fm_cm_v", "fm")
    if abs(level - VCM_REF) > 0.05:
        raise MeasureError(f"fm: the operating point holds the output common mode at {level:.3f} V")
    # the VBN group: the generator and its mirror, and the reference that
    # feeds it; the output common mode's group takes the rest
    seeds = {"tune": {net_of(fm_core, TUNE_PORT), TUNE_PIN},
             **{port.lower(): {net_of(fm_core, port)} for port in others},
             "vbn": {VBN_PORT, "VBN", "VBNG", f"{block_of(fm_blocks, 'tail_dac').instance}.PBIAS", "IREF"}}
    groups = source_groups(noise_devices(fm_blocks, cells), seeds)
    tuning.update({
        "fm_code": code,
        "fm_nodes": list(nodes),
        "fm_cross_v2": cross_densities(folder, len(nodes), groups, "cm"),
        "tone_gains": {source: [[need(fm, f"tone_{source}_{index}_{part}", "fm") for part in ("re", "im")]
                                for index in range(len(nodes))] for source in TONE_SOURCES},
    })
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")
    estimate = model.evaluate(model.load_parameters(folder / "parameters.json"))

    # whole circuit on transistors
    ngspice(folder, "calibrate", bench_deck("benches/calibrate.sp", header, netlist, folder, extra))
    measured = post.calibrate(folder, t_en=5e-9, settle=60e-9, stop=525e-9, report=False)

    band = tuning["tank_band"]
    emit("f0_ghz", f0 / 1e9)
    emit("r_tank_ohm", r_tank)
    emit("q_loaded", q_loaded)
    emit("efficiency", estimate["efficiency"])
    emit("i1_i0_mean", (result["n"]["i1_i0"] + result["p"]["i1_i0"]) / 2)
    emit("held_code", first)
    emit("held_amp_v", result["amplitude"])
    emit("held_f_ghz", result["frequency"] / 1e9)
    emit("trip_v", trip_v)
    emit("detector_error_v", detector_error + result["peak_deficit"])
    emit("peak_deficit_v", result["peak_deficit"])
    emit("comparator_offset_mv", comparator_offset * 1e3)
    emit("step_v", estimate["step_v"])
    emit("resistor_noise_ratio", resistor_ratio)
    emit("flicker_corner_n_mhz", corner_n / 1e6)
    emit("flicker_corner_p_mhz", corner_p / 1e6)
    emit("upconversion_corner_khz", estimate["corner_hz"] / 1e3)
    emit("model_code", estimate["code"])
    emit("model_amp_v", estimate["amp_v"])
    emit("transistor_code", measured["code"])
    emit("transistor_amp_v", measured["amp_diff_v"])
    emit("amp_error_pct", 100 * abs(estimate["amp_v"] - measured["amp_diff_v"]) / measured["amp_diff_v"])

    # fine tuning at the calibrated amplitude
    emit(f"f{band}_low_ghz", estimate["f_tune_low_hz"] / 1e9)
    emit(f"f{band}_high_ghz", estimate["f_tune_high_hz"] / 1e9)
    emit(f"kvco{band}_middle_mhz_per_v", estimate["kvco_point_hz_per_v"] / 1e6)
    emit(f"kvco{band}_max_mhz_per_v", estimate["kvco_band_max_hz_per_v"] / 1e6)
    emit("kvco_max_mhz_per_v", estimate["kvco_max_hz_per_v"] / 1e6)
    emit("k_cm_held_mhz_per_v", tuning["cm_slope_hz_per_v"] / 1e6)
    emit("k_vbn_held_mhz_per_v", tuning["vbn_slope_hz_per_v"] / 1e6)
    emit("amp_vbn_held_v_per_v", result["vbn_amp_slope"])
    emit("cm_ratio", estimate["cm_ratio"])
    for index, name in enumerate(nodes):
        density = sum(cross[index][index] for cross in tuning["fm_cross_v2"].values())
        emit(f"vn_{name}_nv", math.sqrt(density) * 1e9)

    # phase noise at the worst point of the lock range
    emit("worst_tune_v", estimate["worst_tune_v"])
    emit("worst_band", estimate["worst_band"])
    emit("worst_code", estimate["worst_code"])
    emit("worst_f_ghz", estimate["worst_f_hz"] / 1e9)
    emit("worst_amp_v", estimate["worst_amp_v"])
    emit("noise_factor", estimate["noise_factor"])
    emit("power_dbm", estimate["power_dbm"])
    for name in nodes:
        emit(f"k_{name}_mhz_per_v", estimate[f"k_{name}_hz_per_v"] / 1e6)
    for source in TONE_SOURCES:
        emit(f"tone_{source}_sideband_dbc", model.tone_sideband_dbc(estimate[f"tone_{source}_hz_per_v"] * TONE_V))
    emit("pn_leeson_dbc", estimate["pn_leeson_dbc"])
    for group in tuning["fm_cross_v2"]:
        emit(f"pn_fm_{group}_dbc", estimate[f"pn_fm_{group}_dbc"])
    emit("pn_vbn_alone_dbc", estimate["pn_vbn_alone_dbc"])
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
