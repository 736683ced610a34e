# ----------------------------------------------------------------------------
# twotone_post.py   Difference product at the bandpass pin
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import MeasureError, gain_db, read_wrdata, tone_amplitude

TONES   = {"8f0": 800e3, "9f0": 900e3}
PRODUCT = 100e3
WINDOW  = (30e-6, 80e-6)

table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "twotone.txt")
time = table.scale
source = table["@bsig[i]"]
bandpass = table["i(vldbp)"]

# input tones
inputs = {name: tone_amplitude(time, source, freq, *WINDOW) for name, freq in TONES.items()}
tone = sum(inputs.values()) / len(inputs)
if abs(inputs["8f0"] - inputs["9f0"]) > 0.01 * tone:
    raise MeasureError(f"twotone: input tones differ, {inputs['8f0']:.4g} A and {inputs['9f0']:.4g} A")

for name, freq in TONES.items():
    print(f"bp_{name}_db = {gain_db(tone_amplitude(time, bandpass, freq, *WINDOW) / inputs[name]):.4f}")
print(f"twotone_db = {gain_db(tone_amplitude(time, bandpass, PRODUCT, *WINDOW) / tone):.4f}")
