# ----------------------------------------------------------------------------
# ac.py   Centre, Q, integrator losses and stopband
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import (bandpass_center, gain_db, lowpass_q, lowpass_q_at_center,
                            read_wrdata, stopband, value_at)
from ennead.spice import project_text, run_deck, run_folder, sensed_top
from ennead.testmode import bias_scale, settings

PINS = {"lp": ("i(vldlp)", "lowpass"),
        "bp": ("i(vldbp)", "bandpass"),
        "hp": ("i(vldhp)", "highpass")}

# Sense sources sit on the Q4 collectors of both integrators and on the
# damping copy, so the losses are read from the devices of the loop and not
# from a pin copy with its own ratio error.
SENSES = [("xmir", "o1"), ("xmir", "o2"), ("xmir", "d")]

# A large capacitor on c2 holds the lowpass state still, which opens the
# outer loop: o1 = iin/(k + loss1) and d = k o1. Holding c1 instead, a
# current into x2 gives o2 = ix2/loss2. The holds have no value during the
# filter sweep.
body = "\n".join([
    settings(), project_text("benches/fixture.inc"), bias_scale(), sensed_top(SENSES),
    "isig     0 iin dc 0 ac 1",
    "ix2      0 xdut.x2 dc 0 ac 0",
    "vtestsrc ntest 0 0",
    "vcompsrc ncomp 0 0",
    "chold1   xdut.c1 0 1e-30",
    "chold2   xdut.c2 0 1e-30",
    ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    "ac dec 100 1 10meg",
    "wrdata ac.txt i(vldlp) i(vldbp) i(vldhp)",
    "destroy all",

    "alter chold2 c = 1",
    "ac dec 1 1 10",
    "wrdata ac_hold2.txt i(v.xdut.vsense_o1) i(v.xdut.vsense_d)",
    "destroy all",

    "alter chold2 c = 1e-30", "alter chold1 c = 1",
    "alter isig ac = 0", "alter ix2 ac = 1",
    "ac dec 1 1 10",
    "wrdata ac_hold1.txt i(v.xdut.vsense_o2)",
    ".endc"])

run_deck("ac", body)

folder = run_folder()
table = read_wrdata(folder / "ac.txt")
freq = table.scale
bandpass = table.complex("i(vldbp)")
lowpass = table.complex("i(vldlp)")

center = bandpass_center(freq, bandpass)
_, q = lowpass_q(freq[freq >= 1e3], lowpass[freq >= 1e3])
q_center = lowpass_q_at_center(freq, lowpass, center)
print(f"bp_center_khz = {center / 1e3:.4f}")
print(f"lp_q = {q:.5f}")
print(f"lp_q_at_center = {q_center:.5f}")
print(f"lp_q_methods_ratio = {q / q_center:.5f}")
print(f"bp_gain_center_db = {gain_db(value_at(freq, bandpass, center)):.4f}")
print(f"bp_gain_f0_100_db = {gain_db(value_at(freq, bandpass, center / 100)):.4f}")

# losses at 1 Hz, with the sense currents turned into collector currents
hold2 = read_wrdata(folder / "ac_hold2.txt")
o1 = -hold2.complex("i(v.xdut.vsense_o1)")[0]
damping = -hold2.complex("i(v.xdut.vsense_d)")[0]
o2 = -read_wrdata(folder / "ac_hold1.txt").complex("i(v.xdut.vsense_o2)")[0]
print(f"damping_k = {(damping / o1).real:.5f}")
print(f"loss1_pct = {100 * ((1 - damping) / o1).real:.4f}")
print(f"loss2_pct = {100 * (1 / o2).real:.4f}")

# stopband against the second-order response of this centre and Q
excess = {}
for pin, (vector, kind) in PINS.items():
    result = stopband(freq, table.complex(vector), kind, center, q, multiples=(5, 10))
    for multiple, (level, ideal) in result.levels.items():
        print(f"{pin}_{multiple:.0f}f0_db = {level:.4f}")
        print(f"{pin}_{multiple:.0f}f0_ideal_db = {ideal:.4f}")
    print(f"{pin}_excess_db = {result.excess_db:.4f}")
    print(f"{pin}_excess_at_f0 = {result.excess_at:.4f}")
    excess[pin] = result.excess_db
print(f"stopband_excess_db = {max(excess['lp'], excess['bp']):.4f}")
