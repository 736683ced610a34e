# ----------------------------------------------------------------------------
# headroom.py   Drain-source headroom of the cascoded PMOS branches
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.headroom import Stack, headroom, least, read_points, source_drain, vectors
from ennead.netlist import flatten, subcircuits
from ennead.spice import ROOT, include_files, project_text, run_deck, signoff_files
from ennead.testmode import settings

TOP = "xdut vdd vddd 0 ibias iin ilp ibp ihp trim4 trim3 trim2 trim1 trim0 test comp_en comp_out biquad"
LEAVES = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
          "cap_cmim", "rsil", "rppd", "rhigh"}
MIRRORS = {"pbranch", "pbranch_bp", "pbranch_fb", "pbranch15", "pbranch_long"}
SOURCES = {"psource"}
SETTINGS = {"16na": 16.2e-9, "162na": 162e-9, "1620na": 1.62e-6}
CODES = (0, 16, 31)

# The sources of vcn and vcnl feed diode stacks referred to ground, which
# take most of the supply at the 1 MHz setting. They are listed, not judged.
BIAS_STACKS = {"xdut.xbias.xpvgr", "xdut.xbias.xpvgl"}

# vcp replica: triode device, lv clamp and cascode diode
REPLICA = ("xdut.xbias.xpvct", "xdut.xbias.xpvcl", "xdut.xbias.xpvcc")


def find_stacks(text, devices):
    library = subcircuits(text)
    found = []
    for block, path, kinds in (("output_mirrors", "xdut.xmir", MIRRORS),
                               ("bias_bank", "xdut.xbias", SOURCES)):
        for card in library[block][1]:
            words = [word for word in card.split() if "=" not in word]
            if words[-1].lower() in kinds:
                name = f"{path}.{words[0].lower()}"
                found.append(Stack(name, devices[f"{name}.xp"], devices[f"{name}.xc"]))
    return found


def point_name(label, code):
    return f"{label}_c{code}"


# ---- devices ----------------------------------------------------------------
_, netlist = signoff_files()
text = "\n".join([netlist.read_text(), (ROOT / "cells/biquad.sp").read_text()])
devices = {device.path: device for device in flatten(text, TOP, LEAVES)}
stacks = find_stacks(text, devices)
judged = [stack for stack in stacks if stack.name not in BIAS_STACKS]
replica = [devices[path] for path in REPLICA if path in devices]
if len(judged) < 12:
    sys.exit(f"headroom: only {len(judged)} cascoded PMOS branches found")

wanted = vectors(stacks) + ["v(xdut.vcp)"]
wanted += [f"v({node})" for device in replica for node in (device.nodes[0], device.nodes[2])]
wanted = list(dict.fromkeys(wanted))

# ---- one deck over the nine points ------------------------------------------
# The comparator is enabled, so that its feed xc1a carries its 2 IB like
# every other copy of m1a.
points = [(label, ibset, code) for label, ibset in SETTINGS.items() for code in CODES]
names = [point_name(label, code) for label, _, code in points]
steps = []
for (label, ibset, code), name in zip(points, names):
    steps += [f"alterparam {value}" for value in settings(ibset, code).split()[1:]]
    steps += ["reset", "op", f"echo point {name}", "print " + " ".join(wanted)]

body = "\n".join([
    settings(*points[0][1:]), project_text("benches/fixture.inc"),
    include_files("cells/biquad.sp"), "isig 0 iin dc 0",
    "vtestsrc ntest 0 0", "vcompsrc ncomp 0 {vdd}",
    ".control", "set num_threads=1", *steps, ".endc"])
log = run_deck("headroom", body)
values = read_points(log, names, wanted)

# ---- table --------------------------------------------------------------------
print("source-drain voltage, and its excess over vdss, in V")
print(f"  {'branch':20s} {'device':8s} " + " ".join(f"{name:>13s}" for name in names))
for stack in stacks:
    rows = {name: headroom([stack], values[name]) for name in names}
    for index, role in enumerate(("main", "cascode")):
        cells = " ".join(f"{rows[name][index].vds:6.3f} {rows[name][index].margin:+6.3f}"
                         for name in names)
        mark = " (bias stack, not judged)" if stack.name in BIAS_STACKS and index == 0 else ""
        print(f"  {stack.name.removeprefix('xdut.'):20s} {role:8s} {cells}{mark}")
for device in replica:
    cells = " ".join(f"{source_drain(device, values[name]):13.3f}" for name in names)
    print(f"  {device.path.removeprefix('xdut.'):20s} {'replica':8s} {cells}")

# ---- figures --------------------------------------------------------------------
worst_main, worst_cascode, worst_plain = [], [], []
for name in names:
    rows = headroom(judged, values[name])
    mains = [row for row in rows if row.role == "main"]
    cascodes = [row for row in rows if row.role == "cascode"]
    main = least(mains, lambda row: row.vds)
    cascode = least(cascodes, lambda row: row.margin)
    plain = least(cascodes, lambda row: row.vds)
    print(f"vcp_v_{name} = {values[name]['v(xdut.vcp)']:.4f}")
    print(f"main_min_v_{name} = {main.vds:.4f}")
    print(f"cascode_margin_min_v_{name} = {cascode.margin:.4f}")
    worst_main.append((main, name))
    worst_cascode.append((cascode, name))
    worst_plain.append((plain, name))

main, main_at = least(worst_main, lambda pair: pair[0].vds)
cascode, cascode_at = least(worst_cascode, lambda pair: pair[0].margin)
plain, plain_at = least(worst_plain, lambda pair: pair[0].vds)
print(f"headroom_main_v = {main.vds:.4f}")
print(f"headroom_cascode_v = {cascode.margin:.4f}")
print(f"cascode_vds_min_v = {plain.vds:.4f}")
print(f"least main Vds: {main.stack} at {main_at}")
print(f"least cascode Vds - vdss: {cascode.stack} at {cascode_at} "
      f"(Vds {cascode.vds:.3f} V, vdss {cascode.vdsat:.3f} V)")
print(f"least cascode Vds: {plain.stack} at {plain_at}")
