# ----------------------------------------------------------------------------
# stability_post.py   Phase margin of the local loops at x
# ----------------------------------------------------------------------------
# The loop Q1-Q2 at x has its poles at x and at the base line b, and no
# probe can be put inside the cell. Its margin is taken from the
# closed-loop response from a current into x to the Q1 base voltage: the
# peak of that response over its mid-band value is the closed-loop Q of the
# two poles, which fixes the margin. With no peak the figure is 65.5
# degrees, the margin at Q = 0.707, and so a lower bound.
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import MeasureError, bandpass_center, read_wrdata

folder = Path(os.environ["SIGNOFF_DIR"])


def margin_from_q(q):
    """Phase margin of a two-pole loop whose closed loop has this Q."""
    zeta = 1 / (2 * q)
    return math.degrees(math.atan(2 * zeta / math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))


def loop_margin(freq, response, center):
    # mid band: ten times f0, where the filter's own paths are small
    reference = response[np.argmin(abs(freq - 10 * center))]
    peak = np.max(np.abs(response[freq >= 10 * center] / reference))
    return margin_from_q(max(peak, 1 / math.sqrt(2)))


margins = []
for setting in ("16.2n", "162n", "1.62u"):
    first = read_wrdata(folder / f"stab1_{setting}")
    freq = first.scale
    bandpass = first.complex("i(vldbp)")
    center = bandpass_center(freq, bandpass)
    for index, name in ((1, "v(xdut.b1)"), (2, "v(xdut.b2)")):
        table = first if index == 1 else read_wrdata(folder / f"stab2_{setting}")
        margin = loop_margin(table.scale, table.complex(name), center)
        margins.append(margin)
        print(f"margin_int{index}_{setting.replace('.', 'p')} = {margin:.2f}")
    # damping copy and pin copy share node c1, so the pin shows its phase
    at = np.argmin(abs(freq - center))
    lag = np.angle(-bandpass[at] / first.complex("v(xdut.c1)")[at], deg=True)
    print(f"damping_phase_deg_{setting.replace('.', 'p')} = {lag:.3f}")

    # Lag of each in-loop node behind the capacitor line that drives it, and
    # the single pole it stands for, in multiples of the centre frequency.
    # The mirror lines and the copy collectors swing against the line.
    for node, line in (("xmir.m1a", "c1"), ("xmir.m2", "c2"), ("lpx", "c2"), ("d", "c1")):
        ratio = -first.complex(f"v(xdut.{node})")[at] / first.complex(f"v(xdut.{line})")[at]
        node_lag = -np.angle(ratio, deg=True)
        label = f"{node.split('.')[-1]}_{setting.replace('.', 'p')}"
        print(f"lag_deg_{label} = {node_lag:.3f}")
        if node_lag > 0:
            print(f"pole_over_f0_{label} = {1 / math.tan(math.radians(node_lag)):.1f}")
if not margins:
    raise MeasureError("stability: no loop was measured")
print(f"phase_margin_deg = {min(margins):.2f}")
