# ----------------------------------------------------------------------------
# stability_post.py   Loop margins, damping phase and in-loop poles
# ----------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from ennead.measure import bandpass_center, read_wrdata, value_at
from ennead.stability import crossover_margin, peak_margin, worst_margin

folder = Path(os.environ["SIGNOFF_DIR"])

margins = []
for setting in ("16.2n", "162n", "1.62u"):
    label = setting.replace(".", "p")
    table = read_wrdata(folder / f"stab_{setting}")
    freq = table.scale
    bandpass = table.complex("i(vldbp)")
    center = bandpass_center(freq, bandpass)

    # Loop at each x node, capacitor lines held. The row takes the margin of
    # the two-pole loop with the same closed-loop peak. The plate from x to b
    # adds lead near the crossing, so the margin at the crossing reads higher.
    for index in (1, 2):
        loop = read_wrdata(folder / f"loop{index}_{setting}")
        response = loop.complex(f"v(xdut.b{index})")
        margin = peak_margin(loop.scale, response)
        margins.append(margin)
        name = f"int{index}_{label}"
        print(f"margin_{name} = {margin.degrees:.2f}")
        print(f"peak_{name} = {margin.peak:.4f}")
        if margin.bound:
            print(f"margin_{name} is a lower bound, the response has no peak")
        else:
            print(f"peak_over_f0_{name} = {margin.peak_freq / center:.2f}")
        print(f"crossover_margin_{name} = {crossover_margin(loop.scale, response):.2f}")

    # damping copy and pin copy share node c1, so the pin shows its phase
    c1 = value_at(freq, table.complex("v(xdut.c1)"), center)
    lag = np.angle(-value_at(freq, bandpass, center) / c1, deg=True)
    print(f"damping_phase_deg_{label} = {lag:.3f}")

    # Lag of each in-loop node behind the capacitor line that drives it, and
    # the single pole it stands for, in multiples of the centre frequency.
    # The mirror lines and the copy collectors swing against the line.
    for node, line in (("xmir.m1a", "c1"), ("xmir.m1t", "c1"), ("xmir.m2", "c2"), ("lpx", "c2"),
                       ("d", "c1")):
        ratio = -(value_at(freq, table.complex(f"v(xdut.{node})"), center)
                  / value_at(freq, table.complex(f"v(xdut.{line})"), center))
        node_lag = -np.angle(ratio, deg=True)
        node_label = f"{node.split('.')[-1]}_{label}"
        print(f"lag_deg_{node_label} = {node_lag:.3f}")
        if node_lag > 0:
            print(f"pole_over_f0_{node_label} = {1 / math.tan(math.radians(node_lag)):.1f}")

worst = worst_margin(margins)
print(f"phase_margin_deg = {worst.degrees:.2f}")
if worst.bound:
    print("phase_margin_deg is a lower bound, no loop response peaks")
