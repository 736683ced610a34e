#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_records.py   Model tuning sweep and dynamic-range record
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "signoff/biquad.toml"
CORNER = "tt"
# 10 kHz to 1 MHz in half decades, the bias source scaled with the setting
SCALES = (0.1, 0.3162, 1.0, 3.162, 10.0)
FIGURES = ("bp_center_khz", "transistor_bp_center_khz", "f0_ratio", "count_ratio",
           "bp_noise_na", "transistor_bp_noise_na", "bp_largest_ib", "transistor_bp_largest_ib",
           "dynamic_range_db")
BUILD = Path("build/model_records")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")
WORKERS = int(os.environ.get("MODEL_RECORD_WORKERS", "3"))


def run(scale):
    """Figures of the model bench at one setting, or the reason it gave none."""
    folder = BUILD / f"ibscale_{scale:g}"
    command = [SIGNOFF, "sim", CONFIG, "model", "--corner", CORNER, "--samples", "0",
               "--at", f"ibscale={scale:.4f}", "--out", str(folder), "-j", "1"]
    start = time.monotonic()
    done = subprocess.run(command, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (BUILD / f"ibscale_{scale:g}.log").write_text(output)
    # the run folder is named after the corner and the scale
    logs = sorted((folder / "spec" / "model").glob(f"{CORNER}*/command.log"))
    log = logs[0] if len(logs) == 1 else folder / "spec" / "model"
    figures = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            found = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if found and found.group(1) in FIGURES:
                figures[found.group(1)] = float(found.group(2))
    reason = "" if figures else f"exit {done.returncode}, no figures; see {log}"
    return scale, figures, reason, time.monotonic() - start


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, SCALES))

    lines = ["# model bench at tt, extracted core, bias source scaled by ibscale",
             "ibscale " + " ".join(FIGURES) + " seconds"]
    for scale, figures, reason, seconds in results:
        values = " ".join(f"{figures[name]:.5g}" if name in figures else "-" for name in FIGURES)
        lines.append(f"{scale:g} {values} {seconds:.0f}" + (f"  # {reason}" if reason else ""))
    text = "\n".join(lines) + "\n"
    (BUILD / "records.txt").write_text(text)
    print(text, end="")
    return 0 if all(figures for _, figures, _, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
