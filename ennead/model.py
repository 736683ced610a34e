# ----------------------------------------------------------------------------
# model.py   Parameters and runs of the real-number biquad model
# ----------------------------------------------------------------------------

import cmath
import math
import subprocess
from dataclasses import dataclass, fields

import numpy as np

from ennead.measure import MeasureError, bandpass_center, value_at
from ennead.spice import ROOT, SimulationError, run_folder

ELECTRON = 1.602176634e-19
SOURCES = ("model/biquad_model.sv", "rtl/freq_counter.sv", "tb/biquad_model_sweep.sv")
STEPS_PER_PERIOD = 500
# A lag shorter than this many steps would make the fourth-order step
# unstable. Such a lag is below 0.6 degrees at f0 and is left out.
SHORTEST_LAG = 2


@dataclass
class Parameters:
    IB: float
    W1: float
    EPS1: float
    T1: float
    W2: float
    EPS2: float
    T2: float
    K_D: float
    TAU_D: float
    K_T: float
    TAU_T: float
    K_F: float
    TAU_F: float
    G_BP: float
    TAU_BP: float
    G_LP: float
    TAU_LP: float
    G_HP: float
    TAU_HP: float
    STEP: float
    NOISE_X1: float = 0.0
    NOISE_X2: float = 0.0
    TUNE: float = 1.0

    def define(self):
        values = ", ".join(f".{item.name}({getattr(self, item.name):.9e})" for item in fields(self))
        return f"`define MODEL_PARAMETERS {values}\n"


# ----------------------------------------------------------------------------
# Block responses to model parameters
# ----------------------------------------------------------------------------

def path(ratio, omega):
    """Gain, lag and phase lag (degrees) of a copy whose response at omega is ratio.

    A copy that leads is taken as a plain gain of the same magnitude.
    """
    sign = 1.0 if ratio.real >= 0 else -1.0
    phase = -cmath.phase(sign * ratio)
    if phase <= 0:
        return sign * abs(ratio), 0.0, math.degrees(phase)
    return sign * abs(ratio) / math.cos(phase), math.tan(phase) / omega, math.degrees(phase)


def integrator(admittance, loss, omega):
    """Unity-gain frequency and excess time constant of an integrator.

    admittance is i_x / y at omega and loss its value at low frequency. A lag
    T gives (loss + s/w)(1 + sT), a lead (T < 0) gives (loss + s/w)/(1 - sT).
    """
    real, imag = admittance.real, admittance.imag
    if imag <= 0:
        raise MeasureError(f"integrator: input admittance {admittance:.4g} does not integrate")
    if real >= loss:
        lead = (real - loss) / (imag * omega)
        return omega / (imag + real * omega * lead), -lead
    # loss w^2 T^2 - imag w T + (loss - real) = 0, the root near zero
    b, c = imag * omega, loss - real
    lag = 2 * c / (b + math.sqrt(b * b - 4 * loss * omega ** 2 * c))
    return omega / (imag - loss * omega * lag), lag


def stage_ratios(normal, test, copy, index):
    """Block transfers at one sweep index.

    The damping as it reaches x1 is read in test mode, and the test branch in
    normal mode, each from the collector rail where it is parked. The lowpass
    copy is read at its collector, and its cascode's transfer into x1 from
    integrator 1's answer when the copy alone is driven.
    """
    y1, y2 = normal["y1"][index], normal["y2"][index]
    damping = test["parked"][index] / test["y1"][index]
    test_branch = normal["parked"][index] / y1
    cascode = -(copy["y1"][index] / y1) / copy["feedback"][index]
    return {
        "int1": 1.0 / y1 - damping,
        "int1_test": 1.0 / test["y1"][index] - test_branch,
        "int2": y1 / y2,
        "damping": damping,
        "test": test_branch,
        "feedback": normal["feedback"][index] / y2 * cascode,
        "cascode": cascode,
        "bp": normal["bp"][index] / y1,
        "lp": normal["lp"][index] / y2,
        "hp": normal["hp"][index] / (1.0 - damping * y1),
    }


def source_resistance(freq, copy):
    """Resistance at the lowpass copy's collector, from the run with c2 opened."""
    return float((-copy["lpx"][0] / copy["feedback"][0]).real)


def _ratios(freq, runs, at):
    """stage_ratios for one frequency, interpolated from the sweeps."""
    single = [{key: [value_at(freq, vector, at)] for key, vector in run.items()
               if isinstance(vector, np.ndarray)} for run in runs]
    return stage_ratios(*single, 0)


def loop_estimate(freq, runs):
    """Bandpass pin of the outer loop closed on the block transfers."""
    response = []
    for index in range(len(freq)):
        r = stage_ratios(*runs, index)
        y1 = 1.0 / (r["int1"] + r["damping"] + r["feedback"] / r["int2"])
        response.append(r["bp"] * y1)
    return bandpass_center(freq, np.array(response))


def fit(freq, runs, ib, at):
    """Model parameters matched to the block transfers at the frequency at."""
    omega = 2 * math.pi * at
    r = _ratios(freq, runs, at)
    low = _ratios(freq, runs, freq[0])
    step = 1.0 / (at * STEPS_PER_PERIOD)

    # A lag shorter than the model can step is dropped, and the unity-gain
    # frequency is read again without it, as for the paths below.
    integrators = []
    for name in ("int1", "int2"):
        w, t = integrator(r[name], low[name].real, omega)
        if 0 < t < SHORTEST_LAG * step:
            w, t = omega / r[name].imag, 0.0
        integrators.append((w, t))
    (w1, t1), (w2, t2) = integrators
    paths = {}
    for name in ("damping", "test", "feedback", "bp", "lp", "hp"):
        gain, lag, phase = path(r[name], omega)
        if lag < SHORTEST_LAG * step:
            gain, lag = math.copysign(abs(r[name]), gain), 0.0
        paths[name] = (gain, lag, phase)
    parameters = Parameters(
        IB=ib, W1=w1, EPS1=low["int1"].real, T1=t1, W2=w2, EPS2=low["int2"].real, T2=t2,
        K_D=paths["damping"][0], TAU_D=paths["damping"][1],
        K_T=paths["test"][0], TAU_T=paths["test"][1],
        K_F=paths["feedback"][0], TAU_F=paths["feedback"][1],
        G_BP=paths["bp"][0], TAU_BP=paths["bp"][1],
        G_LP=paths["lp"][0], TAU_LP=paths["lp"][1],
        G_HP=paths["hp"][0], TAU_HP=paths["hp"][1],
        STEP=step)
    phases = {name: value[2] for name, value in paths.items()}
    phases["cascode"] = -math.degrees(cmath.phase(r["cascode"]))
    for name in ("int1", "int2", "int1_test"):
        phases[name] = -math.degrees(cmath.phase(1j / r[name]))
    return parameters, phases


def noise_densities(freq, runs, noise_freq, noise, at):
    """White noise densities (A/rtHz) of the model's sources, taken at at.

    x1 is the bandpass pin's noise with the outer loop open, referred to x1.
    The bias lines feed x1 and the pin's balance source alike, so their noise
    partly cancels at the pin, and only the pin sees that. A state's
    collector current carries its Q4's shot noise on top of what the
    integrator carries from its input, and the mirror of y1 takes both into
    integrator 2. x2 and the lowpass copy's own part are what is left at y2
    and at the copy once the copied part is taken away.
    """
    normal = runs[0]
    r = _ratios(freq, runs, at)
    y1 = value_at(freq, normal["y1"], at)
    density = {key: float(np.interp(math.log10(at), np.log10(noise_freq), values)) ** 2
               for key, values in noise.items()}
    shot1 = 2 * ELECTRON * abs(normal["y1_dc"])
    shot2 = 2 * ELECTRON * abs(normal["y2_dc"])
    feedback_at_collector = value_at(freq, normal["feedback"], at) / value_at(freq, normal["y2"], at)

    parts = {
        "x1": density["bp"] / abs(r["bp"] * y1) ** 2,
        "x2": (density["y2"] - shot2) * abs(r["int2"]) ** 2 - density["y1"] + shot1,
        "feedback": density["feedback"] - abs(feedback_at_collector) ** 2 * (density["y2"] - shot2),
    }
    return {key: math.sqrt(max(value, 0.0)) for key, value in parts.items()}


# ----------------------------------------------------------------------------
# Icarus runs
# ----------------------------------------------------------------------------

def compile_model(parameters, name="model"):
    folder = run_folder()
    header = folder / f"{name}_parameters.svh"
    header.write_text(parameters.define())
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-o", str(image), str(header),
               *(str(ROOT / source) for source in SOURCES)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise SimulationError(f"iverilog: {done.stderr.strip() or done.returncode}")
    return image


def run_model(image, *plusargs, minutes=10):
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{image} ran past {minutes} minutes") from None
    if done.returncode != 0 or "error" in done.stderr.lower():
        raise SimulationError(f"vvp {image}: {done.stderr.strip() or done.returncode}")
    return done.stdout


def lines(output, tag):
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith(f"{tag} ")]
    if not rows:
        raise MeasureError(f"model run printed no '{tag}' line")
    return np.array(rows, dtype=float)


def sweep(image, fstart, fstop, points):
    """Complex bandpass, lowpass and highpass responses of the model."""
    table = lines(run_model(image, f"+sweep={points}", f"+fstart={fstart:.6e}",
                            f"+fstop={fstop:.6e}"), "response")
    freq = table[:, 0]
    return freq, {"bp": table[:, 1] + 1j * table[:, 2], "lp": table[:, 3] + 1j * table[:, 4],
                  "hp": table[:, 5] + 1j * table[:, 6]}


def count(image):
    """The counter's word in the model's test mode, or None."""
    found, word = lines(run_model(image, "+testmode"), "count")[0]
    return int(word) if found else None


def tones(image, frequency, low, high, points):
    """Bandpass amplitude (IB) and bandpass and lowpass THD (%) over input amplitude (IB)."""
    return lines(run_model(image, f"+tone={frequency:.6e}", f"+points={points}",
                           f"+fstart={low:.6e}", f"+fstop={high:.6e}"), "tone")


def record(image, duration, seed=1):
    """Bandpass pin samples at rest with the model's noise on."""
    return lines(run_model(image, f"+record={duration:.6e}", "+model_noise",
                           f"+model_seed={seed}"), "sample")[:, 0]


def band_rms(samples, step, start, stop, segment=8192):
    """RMS of the samples within a band, from a Hann-windowed averaged periodogram."""
    if len(samples) < 2 * segment:
        raise MeasureError(f"noise record: {len(samples)} samples, {2 * segment} needed")
    window = np.hanning(segment)
    spectra = []
    for first in range(0, len(samples) - segment + 1, segment // 2):
        piece = samples[first:first + segment]
        spectra.append(np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2)
    density = 2 * np.mean(spectra, axis=0) * step / np.sum(window ** 2)
    freq = np.fft.rfftfreq(segment, step)
    inside = (freq >= start) & (freq <= stop)
    return float(math.sqrt(np.sum(density[inside]) / (segment * step)))


def amplitude_at_thd(levels, output, thd, limit):
    """Output amplitude where the THD first reaches limit, interpolated in log."""
    above = np.nonzero(thd >= limit)[0]
    if len(above) == 0 or above[0] == 0:
        raise MeasureError(f"THD of {limit} % is not crossed within the amplitudes run")
    i = above[0]
    fraction = (math.log(limit) - math.log(thd[i - 1])) / (math.log(thd[i]) - math.log(thd[i - 1]))
    return float(math.exp(math.log(output[i - 1]) + fraction *
                          (math.log(output[i]) - math.log(output[i - 1]))))
