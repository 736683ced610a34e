# ----------------------------------------------------------------------------
# function_post.py   Passband gains from the three-tone transient
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import gain_db, read_wrdata, tone_amplitude, worst_from_nominal

# window of two 10 kHz periods after 100 us of settling
START, STOP = 100e-6, 300e-6
temperature = float(os.environ["SIGNOFF_TEMP"])
amplitude = 0.1 * 162e-9 * (temperature + 273.15) / 300.15

table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.txt")
time = table.scale
gains = {}
for name, column, freq in (("lp", "i(vldlp)", 10e3), ("bp", "i(vldbp)", 100e3), ("hp", "i(vldhp)", 1e6)):
    gains[name] = gain_db(tone_amplitude(time, table[column], freq, START, STOP) / amplitude)
    print(f"{name}_gain_db = {gains[name]:.4f}")
print(f"worst_gain_db = {worst_from_nominal(list(gains.values()), 0.0):.4f}")
