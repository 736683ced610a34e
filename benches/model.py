# ----------------------------------------------------------------------------
# model.py   Real-number model against the transistor biquad
# ----------------------------------------------------------------------------
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.blocks import noise_sources, open_loop, open_loop_noise
from ennead.measure import bandpass_center, read_wrdata, thd_percent
from ennead.model import (amplitude_at_thd, band_rms, compile_model, count, fit,
                          loop_estimate, noise_densities, record, source_resistance, sweep,
                          tones)
from ennead.spice import project_text, include_files, run_deck, run_folder
from ennead.testmode import CLOCK, SOLVER, ac_center, settings

IB = 162e-9
# the band of the dynamic range, a decade about the 100 kHz centre
BAND = (30e3, 300e3)
THD_LIMIT = 1.0
NOISE_RECORD = 2e-3

# ---- blocks, outer loop open ------------------------------------------------------
params = settings()
freq, copy = open_loop(params, "open_loop_copy", opened="c2")
rterm = source_resistance(freq, copy)
_, normal = open_loop(params, "open_loop", rterm=rterm)
_, test = open_loop(params, "open_loop_test", test=True, rterm=rterm)
runs = (normal, test, copy)
at = loop_estimate(freq, runs)
parameters, phases = fit(freq, runs, IB, at)

noise_freq, noise = open_loop_noise(params, "open_loop_noise", rterm)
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
model_freq, model = sweep(image, 0.7 * at, 1.4 * at, 61)
model_center = bandpass_center(model_freq, model["bp"])
print(f"bp_center_khz = {model_center / 1e3:.4f}")

word = count(image)
print(f"count = {word or 0}")
print(f"count_ratio = {8 * CLOCK / word / model_center if word else 0.0:.5f}")

# largest bandpass signal at 1 % THD, tone at the centre
levels = tones(image, model_center, 0.25, 4.0, 13)
largest = amplitude_at_thd(levels[:, 0], levels[:, 2], levels[:, 3], THD_LIMIT)
largest_input = amplitude_at_thd(levels[:, 0], levels[:, 0], levels[:, 3], THD_LIMIT)
print(f"bp_largest_ib = {largest:.4f}")

samples = record(image, NOISE_RECORD)
noise_rms = band_rms(samples, parameters.STEP, *BAND)
print(f"bp_noise_na = {noise_rms * 1e9:.4f}")
print("dynamic range: estimate from .noise densities at f0, white, in the model")
print(f"dynamic_range_db = {20 * math.log10(largest * IB / math.sqrt(2) / noise_rms):.3f}")

# ---- transistors --------------------------------------------------------------------
center = ac_center(params)
print(f"transistor_bp_center_khz = {center / 1e3:.4f}")
print(f"f0_ratio = {model_center / center:.5f}")

# The whole filter's noise names the sources and checks the model's noise.
total, shares = noise_sources(params, "noise_sources", *BAND)
print(f"transistor_bp_noise_na = {total * 1e9:.4f}")
for group, share in sorted(shares.items(), key=lambda item: -item[1])[:6]:
    print(f"noise source {group}: {100 * share:.1f} % of the power")

# The transistors at the model's 1 % THD input check the model's distortion.
periods = 30
body = "\n".join([
    SOLVER, params, project_text("benches/fixture.inc"), include_files("cells/biquad.sp"),
    f"bsig 0 iin i = {largest_input * IB:.6g}*(temper+273.15)/300.15*sin(2*pi*{center:.6g}*time)",
    "vtestsrc ntest 0 0", "vcompsrc ncomp 0 0",
    ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
    f"tran {0.01 / center:.4g} {periods / center:.4g} 0 {0.01 / center:.4g}",
    "wrdata tone.txt i(vldbp)", ".endc"])
run_deck("tone", body)
tone = read_wrdata(run_folder() / "tone.txt")
print(f"transistor_bp_thd_pct = {thd_percent(tone.scale, tone['i(vldbp)'], center, 4):.4f}")
