# ----------------------------------------------------------------------------
# plots.py   Datasheet plots from a sign-off run
# ----------------------------------------------------------------------------
# Writes doc/plots/*.png from the runs left in build/signoff/biquad by
# `signoff run signoff/biquad.toml`, and the core layout from build/gds. The
# PNG files are generated; rerun this script after a sign-off run to renew
# them.
import csv
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from ennead.measure import ideal_response, read_wrdata
from ennead.testmode import KICK

RUNS = ROOT / "build/signoff/biquad/spec"
OUT = ROOT / "doc/plots"


def response():
    table = read_wrdata(RUNS / "ac/tt/ac.txt")
    figures = post_figures(RUNS / "ac/tt/command.log")
    center, q = 1e3 * figures["bp_center_khz"], figures["lp_q"]
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    pins = (("i(vldlp)", "lowpass", "lowpass"), ("i(vldbp)", "bandpass", "bandpass"),
            ("i(vldhp)", "highpass", "highpass"))
    for (name, label, kind), color in zip(pins, ("C0", "C1", "C2")):
        axis.semilogx(table.scale, 20 * np.log10(np.abs(table.complex(name))), color=color, label=label)
        ideal = ideal_response(table.scale, kind, center, q)
        axis.semilogx(table.scale, 20 * np.log10(np.abs(ideal)), ":", color=color)
    axis.plot([], [], "k:", label="second order, same f0 and Q")
    axis.set_ylim(-45, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Pin currents over iin, 100 kHz setting, tt, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "response_tt.png")


def post_figures(path):
    """Figures printed as name = value by a bench."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                pass
    return figures


def tuning():
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner in ("tt", "slow_cold", "fast_hot"):
        settings, centers = [], []
        for path in sorted((RUNS / f"tuning/{corner}").glob("tuning_*[nu]")):
            text = path.name.removeprefix("tuning_")
            value = float(text.replace("n", "e-9").replace("u", "e-6"))
            table = read_wrdata(path)
            magnitude = np.abs(table.complex("i(vldbp)"))
            settings.append(value)
            centers.append(table.scale[np.argmax(magnitude)])
        order = np.argsort(settings)
        axis.loglog(np.array(settings)[order] * 1e9, np.array(centers)[order] / 1e3, "o-", label=corner)
    line = np.array([1.62, 1620])
    axis.loglog(line, line * 100 / 162, "k:", label="IB-proportional")
    axis.set_xlabel("IB at 27 C (nA)")
    axis.set_ylabel("bandpass centre (kHz)")
    axis.set_title("Tuning, extracted core")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "tuning.png")


def test_mode():
    table = read_wrdata(RUNS / "testmode/tt/testmode.txt")
    time = table.scale * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    top.plot(time, table["i(vldbp)"] * 1e9, linewidth=0.8)
    top.set_ylabel("ibp (nA)")
    top.set_title(f"Test mode at tt, extracted core: kick at {KICK * 1e6:.0f} us")
    bottom.plot(time, table["v(comp_out)"], linewidth=0.8)
    bottom.set_ylabel("comp_out (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "testmode_tt.png")


OUT.mkdir(parents=True, exist_ok=True)
def lowpass_q_spread():
    with open(RUNS / "values.csv", newline="") as table:
        values = [float(row["value"]) for row in csv.DictReader(table)
                  if row["row"] == "lp_q_mismatch"]
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.hist(values, bins=12, range=(0.62, 0.80), color="tab:blue", alpha=0.8)
    for limit in (0.6364, 0.7778):
        axis.axvline(limit, color="k", linestyle=":")
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(bound, color="tab:red", linestyle="--")
    axis.plot([], [], "k:", label="limits")
    axis.plot([], [], "--", color="tab:red", label="mean +- 3 sigma")
    axis.legend(loc="upper left")
    axis.set_xlabel("lowpass Q")
    axis.set_ylabel("seeds")
    axis.set_title(f"Lowpass Q over {len(values)} mismatch seeds, tt, extracted core")
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "lp_q_mismatch.png")


def distortion():
    model = np.loadtxt(RUNS / "model/tt/tones_model.txt", ndmin=2)
    transistor = np.loadtxt(RUNS / "model/tt/tones_transistor.txt", ndmin=2)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.loglog(model[:, 1], model[:, 2], "o-", label="model")
    axis.loglog(transistor[:, 1], transistor[:, 2], "s", label="transistors, extracted core")
    axis.axhline(1.0, color="k", linestyle=":")
    axis.set_xlabel("bandpass amplitude at the centre (IB)")
    axis.set_ylabel("bandpass THD (%)")
    axis.set_title("Distortion at the bandpass centre, 100 kHz setting, tt")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(OUT / "bp_thd.png")


def core_layout():
    python = os.environ.get("PYTHON_EXE", sys.executable)
    subprocess.run([python, str(ROOT / "doc/plot_layout.py"), str(ROOT / "build/gds"),
                    str(OUT / "core_layout.png")], check=True)


response()
tuning()
lowpass_q_spread()
distortion()
test_mode()
core_layout()
