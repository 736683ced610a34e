# ----------------------------------------------------------------------------
# thd_post.py   Lowpass THD over the last four periods
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import read_wrdata, thd_percent

table = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "thd.txt")
print(f"lp_thd_pct = {thd_percent(table.scale, table['i(vldlp)'], 20e3, 4):.4f}")
