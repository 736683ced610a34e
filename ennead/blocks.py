# ----------------------------------------------------------------------------
# blocks.py   Open-loop block runs behind the real-number model
# ----------------------------------------------------------------------------

import re

from ennead.measure import MeasureError, read_wrdata
from ennead.netlist import subcircuits
from ennead.spice import ROOT, SimulationError, project_text, run_deck, run_folder
from ennead.testmode import SOLVER, bias_scale, circuit

CELLS = ("bias_bank", "integrator", "gain_cell", "output_mirrors", "comparator")

# ---- probes on the ports between cells ----------------------------------------
# Each 0 V source sits between two cells. At o1 and o2 it reads the integrator
# states, the currents into the Q4 collectors. At the vcr port of the mirrors
# it reads the switched copy that is parked on the collector rail, the test
# branch in normal mode and the damping in test mode, as it would reach x1.
PROBES = {
    ("xint1", "o"):   ("o1",  "vo1"),
    ("xint2", "o"):   ("o2",  "vo2"),
    ("xmir",  "vcr"): ("vcr", "vpark"),
}

# The outer loop is opened at one of two places. At lpx the lowpass copy is
# parted from the cascode that returns it to x1: a 1 GH choke keeps the
# closed loop's operating point, and below it 1 F takes the copy's AC current
# to ground through rterm, the cascode's source resistance. The collector
# then swings as in the filter, and so does the Miller share of its
# collector-base capacitance on c2 (2 % of integrator 2's gain without it).
# At c2 the copy's bases are parted from integrator 2 in the same way and
# driven by their own source, so that the copy's current reaches x1 through
# its cascode, and the cascode's source resistance is read. Either way the
# outer loop is open from 10 Hz up and each block keeps the bias it has in
# the filter.
BREAKS = {
    "lpx": ({("xgain", "lpx")}, """
hny1   ny1 0 vo1 1
hny2   ny2 0 vo2 1
hnf    nf 0 vlpx 1
lbreak lpx lpxq 1e9
vlpx   lpxc lpxq 0
rterm  lpxc lpxr {rterm}
cbreak lpxr 0 1
"""),
    "none": ({("xgain", "lpx")}, """
vlpx   lpx lpxq 0
"""),
    "c2": ({("xgain", "c2"), ("xgain", "lpx")}, """
lbreak c2 c2q 1e9
cbreak c2q c2ac 1
vc2ac  c2ac 0 dc 0 ac 1
vlpx   lpx lpxq 0
"""),
}

# Solver shunts from every node to ground, tried in turn. With the 1 TOhm of
# the sign-off options the loop opened at c2 found no operating point at
# slow_cold, and with 100 TOhm the test-mode loop found none at tt, so the
# loop opened at c2 tries 100 TOhm first and every other deck 1 TOhm. Which
# one converges moves with the layout, so each deck falls back to the other.
SHUNTS = (1e12, 1e14)

# block responses, each into an npn collector or a pin load, per 1 A of drive
VECTORS = {
    "y1": "i(v.xdut.vo1)",
    "y2": "i(v.xdut.vo2)",
    "parked": "i(v.xdut.vpark)",
    "feedback": "i(v.xdut.vlpx)",
    "bp": "i(vldbp)",
    "lp": "i(vldlp)",
    "hp": "i(vldhp)",
    "lpx": "v(xdut.lpx)",
}


def _port_names():
    ports = {}
    for cell in CELLS:
        for name, (names, _) in subcircuits((ROOT / "cells" / f"{cell}.sp").read_text()).items():
            ports[name] = [port.lower() for port in names]
    return ports


def open_loop_cell(opened):
    """The biquad subcircuit with probes at its cell ports and the outer loop open."""
    parted, elements = BREAKS[opened]
    text = (ROOT / "cells" / "biquad.sp").read_text()
    ports, cards = subcircuits(text)["biquad"]
    cell_ports = _port_names()
    new_cards = []
    for card in cards:
        words = card.split()
        instance, model = words[0].lower(), words[-1].lower()
        for position, port in enumerate(cell_ports[model], start=1):
            if (instance, port) in PROBES:
                net, _ = PROBES[(instance, port)]
                words[position] = f"{net}q"
            elif (instance, port) in parted:
                words[position] = f"{port}q"
        new_cards.append(" ".join(words))
    probes = [f"{source} {net} {net}q 0" for net, source in PROBES.values()]
    return "\n".join([f".subckt biquad_open {' '.join(ports)}", *new_cards, *probes,
                      elements.strip(), ".ends biquad_open"])


def _circuit(params, opened, shunt=SHUNTS[0]):
    fixture = project_text("benches/fixture.inc")
    fixture, found = re.subn(r"\bbiquad\s*\Z", "biquad_open", fixture.rstrip())
    if found != 1:
        raise MeasureError("fixture.inc: the biquad instance was not found")
    return "\n".join([SOLVER, f".option rshunt={shunt:g}", params, fixture, bias_scale(),
                      f".include {ROOT / 'cells/biquad.sp'}", open_loop_cell(opened)])


def open_loop(params, name, test=False, opened="lpx", rterm=0.0, sweep=(1e3, 10e6)):
    """Block responses to iin, or to the copy's own drive with c2 opened.

    The DC collector currents of the two states are returned under y1_dc and
    y2_dc.
    """
    level = "{vdd}" if test else "0"
    drive = "0" if opened == "c2" else "1"
    shunts = SHUNTS[::-1] if opened == "c2" else SHUNTS
    for shunt in shunts:
        try:
            return _open_loop_run(params, name, level, drive, opened, rterm, sweep, shunt)
        except SimulationError:
            if shunt == shunts[-1]:
                raise


def _open_loop_run(params, name, level, drive, opened, rterm, sweep, shunt):
    body = "\n".join([
        _circuit(params, opened, shunt),
        f".param rterm={rterm:.6g}",
        f"isig     0 iin dc 0 ac {drive}",
        f"vtestsrc ntest 0 {level}",
        f"vcompsrc ncomp 0 {level}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        # ngspice's transient operating point, its last resort after source
        # stepping, ran past 20 minutes on the loop opened at c2, so it is
        # switched off and a failed operating point moves to the other shunt
        "optran 1 1 1 0 0 0",
        "op", "print i(v.xdut.vo1) i(v.xdut.vo2)", f"ac dec 100 {sweep[0]:g} {sweep[1]:g}",
        f"wrdata {name}.txt {' '.join(VECTORS.values())}", ".endc"])
    output = run_deck(name, body)
    table = read_wrdata(run_folder() / f"{name}.txt")
    responses = {key: table.complex(vector) for key, vector in VECTORS.items()}
    for key, source in (("y1_dc", "vo1"), ("y2_dc", "vo2")):
        found = re.search(rf"^i\(v\.xdut\.{source}\)\s*=\s*(\S+)", output, re.M)
        if not found:
            raise MeasureError(f"{name}: the DC current of {source} was not printed")
        responses[key] = float(found.group(1))
    return table.scale, responses


# currents read as voltages across 1 Ohm transresistances, for .noise
NOISE_OUTPUTS = {
    "y1": "v(xdut.ny1)",
    "y2": "v(xdut.ny2)",
    "feedback": "v(xdut.nf)",
    "bp": "v(nbpn)",
}


def open_loop_noise(params, name, rterm, sweep=(1e3, 10e6)):
    """Output noise density (A/rtHz) of the block currents with the outer loop open."""
    densities = {}
    for key, output in NOISE_OUTPUTS.items():
        body = "\n".join([
            _circuit(params, "lpx"),
            f".param rterm={rterm:.6g}",
            "hnbp nbpn 0 vldbp 1",
            "isig     0 iin dc 0 ac 1",
            "vtestsrc ntest 0 0",
            "vcompsrc ncomp 0 0",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            f"noise {output} isig dec 20 {sweep[0]:g} {sweep[1]:g}",
            "setplot noise1",
            f"wrdata {name}_{key}.txt onoise_spectrum", ".endc"])
        run_deck(f"{name}_{key}", body)
        table = read_wrdata(run_folder() / f"{name}_{key}.txt")
        densities[key] = table["onoise_spectrum"]
    return table.scale, densities


# ----------------------------------------------------------------------------
# Noise sources of the whole filter
# ----------------------------------------------------------------------------

def _noise_group(device):
    """Block and device of a noise contribution.

    The rows of the gain cell are joined, and an extracted cell, whose units
    are numbered, is one group.
    """
    parts = [part for part in device.split(".")[1:] if part != "xdut"]
    if not parts:
        return "bench"
    if len(parts) < 3 or re.fullmatch(r"x\d+", parts[1]):
        return parts[0]
    cell, inner = parts[0], parts[1]
    if cell == "xgain":
        inner = re.sub(r"\d+[a-d]?$", "", inner)
    return f"{cell}.{inner}"


def noise_sources(params, name, start, stop):
    """Integrated bandpass output noise (A rms) and its shares by block and device.

    This run is of the whole filter. It names the sources, and serves as a
    check on the model's estimate, never as a parameter of the model.
    """
    body = "\n".join([
        circuit(params),
        "hnbp nbpn 0 vldbp 1",
        "isig     0 iin dc 0 ac 1",
        "vtestsrc ntest 0 0",
        "vcompsrc ncomp 0 0",
        ".control", "set num_threads=1",
        f"noise v(nbpn) isig dec 50 {start:g} {stop:g} 1",
        "setplot noise2", "print all", ".endc"])
    output = run_deck(name, body)
    values = {}
    for line in output.splitlines():
        found = re.match(r"^onoise_total(_\S+)?\s*=\s*(\S+)$", line.strip())
        if found:
            values[(found.group(1) or "")[1:]] = float(found.group(2))
    if "" not in values:
        raise MeasureError(f"{name}: no onoise_total was printed")
    total = values.pop("")

    # Only the mechanisms (DEVICE_flicker, ...) add up to the total. A
    # device's own line is not their power sum.
    devices = {entry[:cut] for entry in values for cut, char in enumerate(entry)
               if char == "_" and entry[:cut] in values}
    shares = {}
    for entry, rms in values.items():
        if entry not in devices:
            group = _noise_group(entry)
            shares[group] = shares.get(group, 0.0) + rms ** 2
    summed = sum(shares.values())
    if abs(summed / total ** 2 - 1) > 0.01:
        raise MeasureError(f"{name}: the noise contributions add up to {summed ** 0.5:.4g}, "
                           f"not to the total {total:.4g}")
    return total, {group: power / summed for group, power in shares.items()}
