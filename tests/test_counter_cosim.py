# ============================================================================
# test_counter_cosim.py    Counter word read back through d_cosim
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "counter_cosim.sp"
WRAPPER = ROOT / "benches" / "freq_counter_cosim.inc"
IMAGE = ROOT / "build" / "counter" / "freq_counter.vvp"
IMAGE_REFERENCE = "$ROOT/build/counter/freq_counter.vvp"
WRAPPER_REFERENCE = "$ROOT/benches/freq_counter_cosim.inc"
FREQUENCY_LINE = ".param fosc=100k"

CLOCK_FREQUENCY = 10e6
THRESHOLD = 0.6
SUPPLY = 1.2
LEVEL_MARGIN = 0.12
WORD_BITS = 16
HANG_GUARD_SECONDS = 600

COSIM_ERRORS = ("Unable to open input file", "mismatched XSPICE/co-simulator")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def build_image():
    result = subprocess.run(
        [tool("make"), "-C", str(ROOT), "-f", "mk/counter.mk", "counter"],
        capture_output=True, text=True,
    )
    if result.returncode != 0 or not IMAGE.is_file():
        pytest.fail(f"make counter failed\n{result.stdout}\n{result.stderr}")


def replace_once(text, old, new, source):
    if text.count(old) != 1:
        pytest.fail(f"expected '{old}' exactly once in {source}")
    return text.replace(old, new)


def replace_every(text, old, new, source):
    if old not in text:
        pytest.fail(f"expected '{old}' in {source}")
    return text.replace(old, new)


# ngspice folds sim_args to lower case, so the image is linked into the run
# folder and named without a path. A path with capitals would not load.
def prepare(run_dir, frequency_text):
    (run_dir / IMAGE.name).symlink_to(IMAGE)

    wrapper = replace_every(WRAPPER.read_text(), IMAGE_REFERENCE, IMAGE.name, WRAPPER)
    (run_dir / WRAPPER.name).write_text(wrapper.replace("$ROOT", str(ROOT)))

    deck = replace_once(DECK.read_text(), WRAPPER_REFERENCE, WRAPPER.name, DECK)
    deck = replace_once(deck, FREQUENCY_LINE, f".param fosc={frequency_text}", DECK)
    (run_dir / DECK.name).write_text(deck.replace("$ROOT", str(ROOT)))


def run_deck(run_dir):
    result = subprocess.run(
        [tool("ngspice"), "-b", DECK.name],
        cwd=run_dir, capture_output=True, text=True, timeout=HANG_GUARD_SECONDS,
    )
    log = result.stdout + result.stderr
    (run_dir / "ngspice.log").write_text(log)
    if result.returncode != 0:
        pytest.fail(f"ngspice exited with {result.returncode}\n{log[-3000:]}")
    for message in COSIM_ERRORS:
        if message in log:
            pytest.fail(f"d_cosim did not load the counter: '{message}'")

    waves_path = run_dir / "counter_cosim.txt"
    if not waves_path.is_file():
        pytest.fail("ngspice wrote no counter_cosim.txt")
    return read_waves(waves_path)


def read_waves(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        pytest.fail(f"{path.name} has {data.shape} values for columns {names}")
    waves = {name.lower(): data[:, index] for index, name in enumerate(names)}
    for name in ("time", "v(clk)", "v(sdo)", "v(sdo_valid)", "v(done)"):
        if name not in waves:
            pytest.fail(f"{path.name} has no column {name}")
    return waves


# ----------------------------------------------------------------------------
# Word decoding
# ----------------------------------------------------------------------------
def rising_crossings(time, signal, threshold):
    index = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def logic_levels(values, name):
    low = values < LEVEL_MARGIN
    high = values > SUPPLY - LEVEL_MARGIN
    if not np.all(low | high):
        pytest.fail(f"{name} between logic levels at a clock edge: {values[~(low | high)]}")
    return high


# Outputs change a few nanoseconds after the clock edge (bridge delays and
# rise time), so the value at the crossing is the bit set one clock earlier.
def decode_word(waves):
    time = waves["time"]
    edges = rising_crossings(time, waves["v(clk)"], THRESHOLD)
    if len(edges) < 100:
        pytest.fail(f"only {len(edges)} clock edges in the waveform")

    valid = logic_levels(np.interp(edges, time, waves["v(sdo_valid)"]), "sdo_valid")
    sdo = logic_levels(np.interp(edges, time, waves["v(sdo)"]), "sdo")
    done = logic_levels(np.interp(edges, time, waves["v(done)"]), "done")

    positions = np.nonzero(valid)[0]
    if len(positions) != WORD_BITS or np.any(np.diff(positions) != 1):
        pytest.fail(f"sdo_valid high on {len(positions)} clock edges, positions {positions}")
    if np.any(done[positions]):
        pytest.fail("done high while the word was shifted out")
    if not done[-1]:
        pytest.fail("done not high at the end of the run")

    word = 0
    for bit in sdo[positions]:
        word = (word << 1) | int(bit)
    return word


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------
@pytest.mark.parametrize(
    "frequency_text, frequency",
    [("100k", 100e3), ("80k", 80e3)],
    ids=["100k", "80k"],
)
def test_counter_word(tmp_path, frequency_text, frequency):
    build_image()
    prepare(tmp_path, frequency_text)
    word = decode_word(run_deck(tmp_path))

    expected = 8 * CLOCK_FREQUENCY / frequency
    assert abs(word - expected) <= 1, f"word {word}, expected {expected:.0f} +- 1"
