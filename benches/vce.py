# ----------------------------------------------------------------------------
# vce.py   Largest npn13G2 VCE and lv terminal voltage
# ----------------------------------------------------------------------------
import os
import re
import sys
from itertools import combinations
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.netlist import flatten
from ennead.spice import ROOT, SimulationError, include_files, project_text, run_deck, signoff_files
from ennead.testmode import settings

TOP = "xdut vdd vddd 0 ibias iin ilp ibp ihp trim4 trim3 trim2 trim1 trim0 test comp_en comp_out biquad"
NPN = {"npn13g2"}
LOW_VOLTAGE = {"sg13_lv_nmos", "sg13_lv_pmos"}
OTHER_KIT = {"sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rsil", "rppd", "rhigh"}
VALUE = re.compile(r"^(\S+) = (-?[0-9.]+e[-+][0-9]+)$", re.M)

vdd = float(os.environ["SIGNOFF_VDD"])
_, netlist = signoff_files()
text = "\n".join([netlist.read_text(), (ROOT / "cells/biquad.sp").read_text()])
devices = flatten(text, TOP, NPN | LOW_VOLTAGE | OTHER_KIT)
npns = [device for device in devices if device.model in NPN]
if not npns:
    sys.exit("vce: no npn13G2 found in the netlist")

worst_vce, worst_lv = (-1.0, ""), (0.0, "none")


def levels(name, ibset, vload, test):
    """Node voltages of one setting from an operating point.

    Test mode is taken with the comparator off. With it on, its hysteresis
    leaves the solver two states to choose from, and its state touches no
    npn13G2. The lv devices of its output stage are covered by the
    comparator bench.
    """
    body = "\n".join([
        ".option klu", settings(ibset, vload=vload), project_text("benches/fixture.inc"),
        include_files("cells/biquad.sp"), "isig 0 iin dc 0",
        f"vtestsrc ntest 0 {test * vdd}", "vcompsrc ncomp 0 0",
        ".control", "set num_threads=1", "op", "print all", ".endc"])

    # Each solver loses some of these operating points that the other finds
    # (the default one at fast_hot, 1.62 uA and 0.8 V, after six minutes of
    # stepping). KLU finds most of them in seconds, so it goes first and is
    # given two minutes.
    try:
        output = run_deck(name, body, minutes=2)
    except SimulationError:
        output = run_deck(name, body.replace(".option klu\n", "", 1))
    return {node: float(value) for node, value in VALUE.findall(output)}


for mode, test in (("normal", 0), ("test", 1)):
    for ibset in (16.2e-9, 162e-9, 1.62e-6):
        for vload in (0.8, vdd - 0.8):
            name = f"vce_{mode}_{ibset * 1e9:.0f}na_{vload:.2f}v"
            volts = levels(name, ibset, vload, test)
            volts["0"] = 0.0

            def level(node):
                if node not in volts:
                    raise KeyError(f"{name}: no voltage for node {node}")
                return volts[node]

            for device in npns:
                vce = level(device.nodes[0]) - level(device.nodes[2])
                worst_vce = max(worst_vce, (vce, f"{device.path} in {name}"))
            for device in devices:
                if device.model in LOW_VOLTAGE:
                    across = max(abs(level(a) - level(b)) for a, b in combinations(device.nodes, 2))
                    worst_lv = max(worst_lv, (across, f"{device.path} in {name}"))

print(f"npn_count = {len(npns)}")
print(f"vce_max_v = {worst_vce[0]:.4f}")
print(f"lv_max_v = {worst_lv[0]:.4f}")
print(f"worst npn: {worst_vce[1]}")
print(f"worst lv device: {worst_lv[1]}")
