# ----------------------------------------------------------------------------
# model.py   Real-number model against the transistor biquad
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.blocks import noise_sources, open_loop, open_loop_noise
from ennead.measure import bandpass_center, read_wrdata, thd_percent, tone_amplitude
from ennead.model import (amplitude_at_thd, band_rms, compile_model, count, fit,
                          loop_estimate, noise_densities, record, source_resistance, sweep,
                          tones)
from ennead.spice import run_deck, run_folder
from ennead.testmode import CLOCK, ac_center, circuit, settings

# IB at 27 C and the sweeps follow the bias source when it is scaled for a
# run at another setting
SCALE = float(os.environ.get("SIGNOFF_IBSCALE", "1"))
IB = 162e-9 * SCALE
SWEEP = (1e3 * SCALE, 10e6 * SCALE)
# the band of the dynamic range, a decade about the centre
BAND = (30e3 * SCALE, 300e3 * SCALE)
THD_LIMIT = 1.0
NOISE_RECORD = 1.5e-3 / SCALE

# ---- blocks, outer loop open ------------------------------------------------------
params = settings()
freq, copy = open_loop(params, "open_loop_copy", opened="c2", sweep=SWEEP)
rterm = source_resistance(freq, copy)
_, normal = open_loop(params, "open_loop", rterm=rterm, sweep=SWEEP)
_, test = open_loop(params, "open_loop_test", test=True, rterm=rterm, sweep=SWEEP)
runs = (normal, test, copy)
at = loop_estimate(freq, runs)
parameters, phases = fit(freq, runs, IB, at)

noise_freq, noise = open_loop_noise(params, "open_loop_noise", rterm, sweep=SWEEP)
densities = noise_densities(freq, runs, noise_freq, noise, at)
parameters.NOISE_X1 = math.hypot(densities["x1"], densities["feedback"])
parameters.NOISE_X2 = densities["x2"]

print(f"lpx_source_kohm = {rterm / 1e3:.3f}")
for name, value in vars(parameters).items():
    print(f"{name.lower()} = {value:.6g}")
for name, value in phases.items():
    print(f"phase_{name}_deg = {value:.4f}")
for name, value in densities.items():
    print(f"noise_{name}_pa = {value * 1e12:.4f}")

# ---- model --------------------------------------------------------------------------
image = compile_model(parameters)
model_freq, model = sweep(image, 0.85 * at, 1.18 * at, 23)
model_center = bandpass_center(model_freq, model["bp"])
print(f"bp_center_khz = {model_center / 1e3:.4f}")

word = count(image)
print(f"count = {word or 0}")
print(f"count_ratio = {8 * CLOCK / word / model_center if word else 0.0:.5f}")

# the model's own largest bandpass signal at 1 % THD, tone at the centre
levels = tones(image, model_center, 0.25, 4.0, 7)
model_largest = amplitude_at_thd(levels[:, 0], levels[:, 2], levels[:, 3], THD_LIMIT)
model_largest_input = amplitude_at_thd(levels[:, 0], levels[:, 0], levels[:, 3], THD_LIMIT)
np.savetxt(run_folder() / "tones_model.txt", levels[:, [0, 2, 3]], fmt="%.6e",
           header="input_ib bp_ib bp_thd_pct")
print(f"bp_largest_ib = {model_largest:.4f}")

samples = record(image, NOISE_RECORD)
noise_rms = band_rms(samples, parameters.STEP, *BAND)
print(f"bp_noise_na = {noise_rms * 1e9:.4f}")

# ---- transistors --------------------------------------------------------------------
center = ac_center(params)
print(f"transistor_bp_center_khz = {center / 1e3:.4f}")
print(f"f0_ratio = {model_center / center:.5f}")

# The whole filter's noise names the sources and checks the model's noise.
total, shares = noise_sources(params, "noise_sources", *BAND)
print(f"transistor_bp_noise_na = {total * 1e9:.4f}")
for group, share in sorted(shares.items(), key=lambda item: -item[1])[:6]:
    print(f"noise source {group}: {100 * share:.1f} % of the power")

# Largest signal at 1 % THD on the transistors, whose distortion is mostly
# of second order and so grows with the amplitude. The model's limit is the
# first try, and its THD scales the second.
def transistor_tone(level, name, periods=16):
    body = "\n".join([
        circuit(params),
        f"bsig 0 iin i = {level * IB:.6g}*(temper+273.15)/300.15*sin(2*pi*{center:.6g}*time)",
        "vtestsrc ntest 0 0", "vcompsrc ncomp 0 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran {0.01 / center:.4g} {periods / center:.4g} 0 {0.01 / center:.4g}",
        f"wrdata {name}.txt i(vldbp)", ".endc"])
    run_deck(name, body)
    tone = read_wrdata(run_folder() / f"{name}.txt")
    end = tone.scale[-1]
    return (thd_percent(tone.scale, tone["i(vldbp)"], center, 4),
            tone_amplitude(tone.scale, tone["i(vldbp)"], center, end - 4 / center, end) / IB)


first_thd, first_out = transistor_tone(model_largest_input, "tone_first")
second_input = model_largest_input * THD_LIMIT / first_thd
second_thd, second_out = transistor_tone(second_input, "tone_second")
print(f"transistor_bp_thd_at_model_limit_pct = {first_thd:.4f}")
np.savetxt(run_folder() / "tones_transistor.txt",
           [[model_largest_input, first_out, first_thd], [second_input, second_out, second_thd]],
           fmt="%.6e", header="input_ib bp_ib bp_thd_pct")
slope = math.log(second_thd / first_thd) / math.log(second_out / first_out)
largest = second_out * (THD_LIMIT / second_thd) ** (1 / slope)
print(f"transistor_bp_largest_ib = {largest:.4f}")
print("dynamic range: noise from the model with .noise densities at f0, largest "
      "signal from the transistors' THD")
print(f"dynamic_range_db = {20 * math.log10(largest * IB / math.sqrt(2) / noise_rms):.3f}")
