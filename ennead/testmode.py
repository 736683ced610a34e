# ----------------------------------------------------------------------------
# testmode.py   Test-mode oscillation and AC centre of the whole biquad
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass

import numpy as np

from ennead.measure import (MeasureError, bandpass_center, decode_word_timed,
                            peak_per_interval, read_wrdata, rising_edges)
from ennead.spice import (SimulationError, include_files, project_text, run_deck, run_folder,
                          sensed_top)

# ---- tester sequence, in seconds ---------------------------------------------
# All three steps fall within one period. The counter is started after the
# kick, because raising test itself steps the loop and the comparator, and
# that edge must not open the count. The counter needs the first edge after
# START and eight periods more, and STOP leaves room for periods 25 % long.
TEST_RISE = 4e-6
KICK = 5e-6
KICK_WIDTH = 1e-6
START = 7e-6
STOP = 124e-6

CLOCK = 10e6
# the tester's own test edge and the slowest edge the datasheet allows, with
# the suffix of their printed figures
EDGES = (("", 100e-9), ("_slow_edge", 1e-6))
NOMINAL_PERIOD = 10e-6
# a start counts only if the envelope grew by this factor over seven periods
LEAST_GROWTH = 1.5
NOT_STARTED = 1000.0


@dataclass
class Oscillation:
    periods: list
    peaks: list
    growth: float
    start_periods: float
    count: int


def settings(ibset=162e-9, code=16, vload=1.2):
    """The .param line of the fixture for one bias setting and trim code."""
    bits = " ".join(f"bit{n}={(code >> n) & 1}" for n in range(5))
    return f".param ibset={ibset:g} {bits} vload={vload}"


# The test-mode transients stalled with "timestep too small" at one corner
# or another until the truncation error tolerance was tightened.
SOLVER = ".option trtol=1"

def circuit(params, extra=""):
    """The whole filter in its fixture, with solver options and bias scale."""
    return "\n".join([SOLVER, params, extra, project_text("benches/fixture.inc"),
                      bias_scale(), include_files("cells/biquad.sp")])


def bias_scale():
    """The bias scale of the sign-off run, restated after the fixture.

    The sign-off header sets ibscale ahead of the fixture, whose own default
    would then win, so a scale given with --at is read from SIGNOFF_IBSCALE.
    """
    scale = os.environ.get("SIGNOFF_IBSCALE")
    return f".param ibscale={float(scale):.6g}" if scale else ""


def normal_mode(params, vdd=None, name="ac", extra="", code=16):
    """Bandpass centre in normal mode in Hz, and the decision offset in IB.

    With vdd given, two operating points come first with the comparator
    enabled, one with test low and one with test high. The offset is the
    move of the comparator feed between them, which the null taken with test
    low cannot remove. Otherwise the offset is None.
    """
    trim = 0.76 + 0.015 * code

    # The comparator's own test pin is tied low, so its null keeps running and
    # holds its input at the same level in both modes.
    decision = [] if vdd is None else [
        f"alter vcompsrc dc = {vdd}",
        "op", 'echo "feed_normal = $&i(v.xdut.vsense_cmp)"', 'echo "ib = $&v(ibref)"',
        f"alter vtestsrc dc = {vdd}",
        "op", 'echo "feed_test = $&i(v.xdut.vsense_cmp)"',
        "alter vtestsrc dc = 0", "alter vcompsrc dc = 0", "destroy all"]
    body = "\n".join([
        SOLVER, params, extra, project_text("benches/fixture.inc"),
        bias_scale(), sensed_top([("xcomp", "cmp")], [("xcomp", "test", "vss")]),
        "isig     0 iin dc 0 ac 1",
        "vtestsrc ntest 0 dc 0",
        "vcompsrc ncomp 0 dc 0",
        f"bibref   ibref 0 v = {{ibset*ibscale*{trim}}}*(temper+273.15)/300.15",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *decision, "ac dec 200 10k 1meg", f"wrdata {name}.txt i(vldbp)", ".endc"])

    log = run_deck(name, body)
    table = read_wrdata(run_folder() / f"{name}.txt")
    center = bandpass_center(table.scale, table.complex("i(vldbp)"))
    if vdd is None:
        return center, None
    values = dict(re.findall(r"^(feed_normal|feed_test|ib) = (\S+)$", log, re.M))
    if len(values) != 3:
        raise SimulationError(f"{name}: the comparator feed was not printed")
    return center, (float(values["feed_test"]) - float(values["feed_normal"])) / float(values["ib"])


def ac_center(params, name="ac", extra=""):
    """Bandpass centre in normal mode, in Hz."""
    return normal_mode(params, name=name, extra=extra)[0]


def oscillate(params, vddd, name="testmode", extra="", edge=100e-9):
    """Run the tester's sequence and return the oscillation and the count.

    The comparator is already enabled at the operating point, so its null has
    settled when test rises (the comparator bench runs the enable itself).
    Test then rises, the loop is kicked and the counter is started within one
    period, so no disturbance grows before the count begins.

    Icarus behind d_cosim cannot step back in time, and the filter's transient
    rejects steps, so the comparator output is recorded and replayed into the
    counter in a second run. The counter drives nothing in the filter.
    """
    stimulus = "\n".join([
        "vcompsrc ncomp 0 {vdd}",
        f"vtestsrc ntest 0 pwl(0 0 {TEST_RISE} 0 {TEST_RISE + edge} {{vdd}})",
        f"isig 0 iin pwl(0 0 {KICK} 0 {KICK + 20e-9} {{0.1*ibset}} "
        f"{KICK + KICK_WIDTH} {{0.1*ibset}} {KICK + KICK_WIDTH + 20e-9} 0)",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "save v(comp_out) vldbp#branch",
        f"tran 20n {STOP} 0 100n",
        f"wrdata {name}.txt v(comp_out) i(vldbp)", ".endc"])

    # A step limit of 100 ns reads the eight periods 0.07 % longer than 50 ns
    # and the growth within 1e-4 (tt, mismatch seed 1), below the counter's
    # 0.12 % resolution, with a fifth fewer steps.
    run_deck(name, circuit(params, extra) + "\n" + stimulus)
    run = read_wrdata(run_folder() / f"{name}.txt")
    time = run.scale

    edges = rising_edges(time, run["v(comp_out)"], vddd / 2)
    edges = edges[edges > START]
    quiet = (time > TEST_RISE - 3e-6) & (time < TEST_RISE)
    signal = run["i(vldbp)"] - np.mean(run["i(vldbp)"][quiet])
    peaks = list(peak_per_interval(time, signal, edges[:10])) if len(edges) >= 2 else []
    growth = (peaks[7] / peaks[0]) ** (1 / 7) if len(peaks) >= 8 else 0.0
    started = len(edges) >= 9 and growth ** 7 >= LEAST_GROWTH
    start = (edges[0] - KICK) / NOMINAL_PERIOD if started else NOT_STARTED
    count = count_replay(time, run["v(comp_out)"], f"{name}_count")
    return Oscillation(list(np.diff(edges[:10])), peaks, growth, start, count)


def count_replay(time, comparator, name):
    """The counter's word for a recorded comparator output, or None."""
    record = run_folder() / f"{name}_osc.txt"
    np.savetxt(record, np.column_stack([time, comparator]), fmt="%.9e")
    body = "\n".join([
        project_text("benches/freq_counter_cosim.inc"),
        f"aosc %v([osc]) replay",
        f'.model replay filesource (file="{record.name}" amploffset=[0] amplscale=[1]',
        "+ timeoffset=0 timescale=1 timerelative=false amplstep=false)",
        "vrstn rstsrc 0 pwl(0 0 2u 0 2.02u {vddd})",
        "rrstn rstsrc rst_n 1k",
        f"vstart stsrc 0 pwl(0 0 {START} 0 {START + 20e-9} {{vddd}})",
        "rstart stsrc start 1k",
        "cstart start 0 10f",
        "xcount rst_n start osc sdo sdo_valid done freq_counter_clocked",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        f"tran 10n {time[-1] - 1e-6:.6g}",
        f"wrdata {name}.txt v(sdo) v(sdo_valid)", ".endc"])
    run_deck(name, body)
    table = read_wrdata(run_folder() / f"{name}.txt")
    try:
        return decode_word_timed(table.scale, table["v(sdo)"], table["v(sdo_valid)"], 0.6, 1 / CLOCK)
    except MeasureError:
        return None


def report(oscillation, suffix=""):
    """Print the periods and envelope of the counted window."""
    for index, (period, peak) in enumerate(zip(oscillation.periods, oscillation.peaks), start=1):
        print(f"period_us_{index}{suffix} = {period * 1e6:.4f}")
        print(f"peak_na_{index}{suffix} = {peak * 1e9:.3f}")
    print(f"growth_per_period{suffix} = {oscillation.growth:.4f}")
    # a ring that grows by g a period has a net damping of -ln(g)/pi
    if oscillation.growth > 0:
        print(f"net_damping{suffix} = {-math.log(oscillation.growth) / math.pi:.4f}")
    else:
        print(f"net damping{suffix.replace('_', ' ')} not measured: fewer than eight counted periods")
    print(f"start_periods{suffix} = {oscillation.start_periods:.3f}")
