#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# f5_trim.py   Trim runs at both ends of the untrimmed window
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CONFIG = "signoff/biquad.toml"
CORNER = "tt"
TARGETS_KHZ = (82.0, 120.0)
BUILD = Path("build/f5")
SIGNOFF = os.environ.get("SIGNOFF", "signoff")


class RunFailed(RuntimeError):
    """A bench printed no figures at the requested scale."""

    def __init__(self, message, figures):
        super().__init__(message)
        self.figures = figures


# ---- signoff sim runs ----------------------------------------------------------

class Runner:
    def __init__(self, log):
        self.log = log
        self.view = ""

    def sim(self, bench, scale):
        """Figures that one bench printed at CORNER with the bias scaled."""
        command = [SIGNOFF, "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
                   "--at", f"ibscale={scale:.4f}"]
        start = time.monotonic()
        done = subprocess.run(command, capture_output=True, text=True)
        seconds = time.monotonic() - start
        output = done.stdout + done.stderr
        self.log.write(f"== {' '.join(command)}  (exit {done.returncode}, {seconds:.0f} s)\n"
                       f"{output}\n")
        self.log.flush()

        view = re.search(r"^Not a sign-off\. (.*?);", output, re.M)
        if view:
            self.view = view.group(1)

        # the summary line reads "BENCH CORNER ibscale=S: name=value, name=value"
        summary = re.search(rf"^{bench} {CORNER} ibscale=\S+: (.*)$", output, re.M)
        figures = {}
        if summary:
            for pair in summary.group(1).split(", "):
                name, _, value = pair.partition("=")
                try:
                    figures[name.strip()] = float(value)
                except ValueError:
                    pass
        if not figures:
            reason = summary.group(1) if summary else f"exit {done.returncode}"
            raise RunFailed(f"{bench} at ibscale={scale:.4f}: {reason}", bench_log(output))
        return figures

    def center_khz(self, scale):
        return self.sim("ac", scale)["bp_center_khz"]

    def find_scale(self, target, nominal):
        """Scale of the bias that puts the untrimmed centre at target (kHz).

        The first step takes the centre as proportional to IB. The correction
        uses the local exponent of centre against IB from the two runs,
        because the centre compresses as the bias rises.
        """
        first = target / nominal
        reached = self.center_khz(first)
        if abs(math.log(first)) < 1e-3:
            return first * target / reached
        exponent = math.log(reached / nominal) / math.log(first)
        return first * (target / reached) ** (1 / exponent)


def bench_log(output):
    """Figures that a failed command bench printed before it stopped."""
    place = re.search(r"see (\S+/command\.log)", output)
    if not place or not Path(place.group(1)).is_file():
        return {}
    printed = re.findall(r"^(\w+) = (-?[0-9.eE+-]+)$", Path(place.group(1)).read_text(), re.M)
    return {name: float(value) for name, value in printed}


# ---- trim at each target ---------------------------------------------------------

def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    rows = []
    with open(BUILD / "log.txt", "w") as log:
        runner = Runner(log)
        nominal = runner.center_khz(1.0)
        for target in TARGETS_KHZ:
            row = {"target": target, "scale": None, "untrimmed": None,
                   "count": None, "code": None, "trimmed": None, "note": ""}
            rows.append(row)
            try:
                row["scale"] = runner.find_scale(target, nominal)
                row["untrimmed"] = runner.center_khz(row["scale"])
                figures = runner.sim("trim", row["scale"])
                row["count"] = figures.get("count")
                row["code"] = figures.get("code")
                row["trimmed"] = figures.get("bp_center_khz")
            except RunFailed as failure:
                row["note"] = str(failure)
                row["count"] = failure.figures.get("count", row["count"])

    write_results(nominal, rows, runner.view)
    print((BUILD / "results.txt").read_text(), end="")
    return 0 if all(row["trimmed"] is not None for row in rows) else 1


def write_results(nominal, rows, view):
    def cell(value, form):
        width = int(form.split(".")[0])
        return "-".rjust(width) if value is None else format(value, form)

    lines = [f"corner {CORNER} of {CONFIG}",
             f"view: {view}",
             f"untrimmed centre at ibscale 1: {nominal:.3f} kHz",
             "",
             f"{'target_khz':>10}  {'ibscale':>7}  {'untrimmed_khz':>13}  "
             f"{'count':>5}  {'code':>4}  {'trimmed_khz':>11}"]
    for row in rows:
        lines.append(f"{row['target']:>10.1f}  {cell(row['scale'], '7.4f')}  "
                     f"{cell(row['untrimmed'], '13.3f')}  {cell(row['count'], '5.0f')}  "
                     f"{cell(row['code'], '4.0f')}  {cell(row['trimmed'], '11.3f')}")
    lines.append("")
    for row in rows:
        if row["note"]:
            lines.append(f"{row['target']:.0f} kHz: {row['note']}")
    lines.append(f"signoff output of every run: {BUILD / 'log.txt'}")
    (BUILD / "results.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
