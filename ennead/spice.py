# ----------------------------------------------------------------------------
# spice.py   ngspice runs for benches of several simulations
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# lines of an ngspice log that void its results
FAILURE = re.compile(
    r"^\s*(Error\b|error:|Fatal)|simulation\(s\) aborted|Timestep too small|"
    r"interrupted due to error|Unable to open|Message: .*(failed to|cannot open|mismatched)|"
    r"can not be reused|Too (few|many) parameters", re.I | re.M)


class SimulationError(Exception):
    """An ngspice run failed or printed an error."""


def signoff_files():
    """Header and netlist that the sign-off tool gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def mismatch_sample():
    """Whether this sign-off run draws mismatch, read from its model header."""
    header, _ = signoff_files()
    return "_mismatch" in header.read_text()


def run_folder():
    """Where a bench writes: the sign-off run folder, else the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def run_deck(name, body, folder=None, minutes=30):
    """Run one deck of header, netlist and body in folder, and return its log."""
    header, netlist = signoff_files()
    folder = Path(folder or run_folder())
    text = _link_cosim(body, folder).replace("$ROOT", str(ROOT))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {header}\n.include {netlist}\n{text}\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    found = FAILURE.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck}: {reason}; see {log}")
    return output


def _link_cosim(body, folder):
    """Link each d_cosim image into the run folder under a lower-case name.

    ngspice folds the sim_args path to lower case, so a project path with
    capitals would not load.
    """
    def link(match):
        place = folder / f"cosim{link.count}.vvp"
        link.count += 1
        place.unlink(missing_ok=True)
        place.symlink_to(ROOT / match.group(2))
        return f'{match.group(1)}"./{place.name}"'

    link.count = 0
    return re.sub(r'(sim_args\s*=\s*\[\s*)"\$ROOT/([^"]+)"', link, body)


def project_text(*names):
    """Project files written out in a deck, so that $ROOT in them is replaced."""
    return "\n".join((ROOT / name).read_text() for name in names)


def include_files(*names):
    """.include lines for project files, by path from the project root."""
    return "\n".join(f".include {ROOT / name}" for name in names)


def sensed_top(senses=(), ties=()):
    """cells/biquad.sp with 0 V sense sources on nets of its instances.

    Each (instance, net) of senses moves that instance's pin to net_sense and
    puts vsense_net from net to it, so i(v.xdut.vsense_net) is the current
    into the pin. Each (instance, net, other) of ties moves the pin to other.
    """
    lines = (ROOT / "cells/biquad.sp").read_text().splitlines()

    def rewire(instance, net, new):
        for index, line in enumerate(lines):
            if line.split()[:1] == [instance]:
                tokens = line.split()
                if net not in tokens[1:]:
                    raise SimulationError(f"cells/biquad.sp: {instance} has no pin on {net}")
                lines[index] = " ".join(new if token == net else token for token in tokens)
                return index
        raise SimulationError(f"cells/biquad.sp has no instance {instance}")

    for instance, net, other in ties:
        rewire(instance, net, other)
    for instance, net in senses:
        index = rewire(instance, net, f"{net}_sense")
        lines.insert(index, f"vsense_{net} {net} {net}_sense 0")
    return "\n".join(lines)
