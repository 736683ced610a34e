# ----------------------------------------------------------------------------
# test_model.py   Real-number model, its testbench and its parameter fit
# ----------------------------------------------------------------------------

import cmath
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ennead.blocks import _noise_group
from ennead.measure import MeasureError
from ennead.model import (SOURCES, amplitude_at_thd, band_rms, integrator, lines, path)

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ("model/biquad_model.sv", "rtl/freq_counter.sv", "tb/biquad_model_tb.sv")

# A step of 40 ns, 250 a period at 100 kHz, keeps each run near ten seconds.
FAST = ".IB(162e-9), .STEP(40e-9)"


# ----------------------------------------------------------------------------
# Self-checking testbench
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def testbench(tmp_path_factory):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    image = tmp_path_factory.mktemp("model") / "biquad_model_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"),
                    f"-DMODEL_PARAMETERS={FAST}", "-o", str(image),
                    *(str(ROOT / source) for source in TESTBENCH)], check=True)
    return image


def figures(image, *plusargs):
    output = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True,
                            text=True, check=True).stdout
    values = dict(line.split(" = ") for line in output.splitlines() if " = " in line)
    return int(values["checks"]), int(values["failures"]), output


def test_testbench_passes_the_model(testbench):
    checks, failures, output = figures(testbench)
    assert checks == 5, output
    assert failures == 0, output


@pytest.mark.parametrize("plusarg, check", [
    ("+expect_f0=110e3", "bandpass centre"),
    ("+expect_q=0.8", "lowpass Q"),
    ("+expect_bp=1.1", "bandpass gain"),
])
def test_testbench_fails_a_wrong_figure(testbench, plusarg, check):
    _, failures, output = figures(testbench, plusarg)
    assert failures == 1, output
    assert f"FAIL {check}" in output


def test_sweep_harness_compiles(tmp_path):
    image = tmp_path / "sweep.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tb"), "-o", str(image),
                           *(str(ROOT / source) for source in SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr.strip(), done.stderr


# ----------------------------------------------------------------------------
# Parameter fit on known block responses
# ----------------------------------------------------------------------------

OMEGA = 2 * math.pi * 105e3


@pytest.mark.parametrize("loss, unity, excess", [
    (0.0007, 6.45e5, 5.8e-8),
    (-0.0002, 6.8e5, -6.4e-8),
    (0.0, 6.0e5, 0.0),
])
def test_integrator_recovers_its_parameters(loss, unity, excess):
    s = 1j * OMEGA
    if excess >= 0:
        admittance = (loss + s / unity) * (1 + s * excess)
    else:
        admittance = (loss + s / unity) / (1 - s * excess)
    found_unity, found_excess = integrator(admittance, loss, OMEGA)
    assert found_unity == pytest.approx(unity, rel=1e-9)
    assert found_excess == pytest.approx(excess, abs=1e-15)


def test_integrator_refuses_a_non_integrator():
    with pytest.raises(MeasureError):
        integrator(complex(1.0, -0.5), 0.0, OMEGA)


@pytest.mark.parametrize("gain, lag", [(1.3964, 6.5e-8), (-1.0014, 6.5e-8), (0.9974, 0.0)])
def test_path_recovers_gain_and_lag(gain, lag):
    found_gain, found_lag, phase = path(gain / (1 + 1j * OMEGA * lag), OMEGA)
    assert found_gain == pytest.approx(gain, rel=1e-9)
    assert found_lag == pytest.approx(lag, abs=1e-15)
    assert phase == pytest.approx(math.degrees(math.atan(OMEGA * lag)), abs=1e-9)


def test_path_takes_a_lead_as_a_gain():
    ratio = 0.9975 * cmath.exp(0.01j)
    gain, lag, phase = path(ratio, OMEGA)
    assert (gain, lag) == (pytest.approx(0.9975), 0.0)
    assert phase < 0


# ----------------------------------------------------------------------------
# Noise and distortion figures
# ----------------------------------------------------------------------------

def test_band_rms_of_white_noise():
    step, density = 20e-9, 1e-12
    samples = np.random.default_rng(7).normal(0.0, density / math.sqrt(2 * step), 200_000)
    expected = density * math.sqrt(300e3 - 30e3)
    assert band_rms(samples, step, 30e3, 300e3) == pytest.approx(expected, rel=0.05)


def test_band_rms_needs_two_segments():
    with pytest.raises(MeasureError):
        band_rms(np.zeros(1000), 20e-9, 30e3, 300e3)


def test_amplitude_at_thd_interpolates():
    levels = np.array([0.25, 0.5, 1.0, 2.0])
    thd = np.array([0.2, 0.4, 0.8, 1.6])
    assert amplitude_at_thd(levels, levels, thd, 1.0) == pytest.approx(1.25, rel=1e-9)


def test_amplitude_at_thd_not_crossed():
    levels = np.array([0.25, 0.5])
    with pytest.raises(MeasureError):
        amplitude_at_thd(levels, levels, np.array([0.1, 0.2]), 1.0)


def test_lines_of_a_missing_tag():
    with pytest.raises(MeasureError):
        lines("response 1 2 3\n", "tone")


@pytest.mark.parametrize("device, group", [
    ("q.xdut.xint1.xq2.xr3.xu1.qnpn13g2_ib", "xint1.xq2"),
    ("q.xdut.xgain.xd7.xu4.qnpn13g2_ic", "xgain.xd"),
    ("q.xdut.xgain.xp5a.qnpn13g2_ic", "xgain.xp"),
    ("n.xdut.xbias.xnref.nsg13_hv_nmos_idid", "xbias.xnref"),
    ("q.xdut.xint1.x17.qnpn13g2_ic", "xint1"),
    ("rsrc_thermal", "bench"),
])
def test_noise_group(device, group):
    assert _noise_group(device) == group
