# ----------------------------------------------------------------------------
# headroom.py   Drain-source headroom of cascoded PMOS branches
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass

from ennead.measure import MeasureError
from ennead.netlist import Device

POINT = re.compile(r"^point (\S+)[ \t]*$", re.M)
VALUE = re.compile(r"^(\S+) = (\S+)[ \t]*$", re.M)


@dataclass
class Stack:
    name: str
    main: Device
    cascode: Device


@dataclass
class Headroom:
    stack: str
    role: str
    vds: float
    vdsat: float

    @property
    def margin(self):
        return self.vds - self.vdsat


def saturation_vector(device):
    """ngspice vector of the kit PMOS saturation voltage (PSP103 vdss)."""
    return f"@n.{device.path}.nsg13_hv_pmos[vdss]"


def vectors(stacks):
    """Node voltages and saturation voltages that the stacks need."""
    nodes, saturation = set(), []
    for stack in stacks:
        for device in (stack.main, stack.cascode):
            nodes |= {device.nodes[0], device.nodes[2]}
            saturation.append(saturation_vector(device))
    return [f"v({node})" for node in sorted(nodes)] + saturation


def read_points(log, names, wanted):
    """{point: {vector: value}} from the echo and print lines of one log.

    Every point in names must appear once and hold every wanted vector as a
    finite number.
    """
    marks = list(POINT.finditer(log))
    points = {}
    for index, mark in enumerate(marks):
        end = marks[index + 1].start() if index + 1 < len(marks) else len(log)
        if mark.group(1) in points:
            raise MeasureError(f"headroom: point {mark.group(1)} appears twice")
        points[mark.group(1)] = dict(VALUE.findall(log[mark.end():end]))

    values = {}
    for name in names:
        if name not in points:
            raise MeasureError(f"headroom: no operating point for {name}")
        found = {}
        for vector in wanted:
            text = points[name].get(vector)
            if text is None:
                raise MeasureError(f"headroom: {name} has no value for {vector}")
            try:
                found[vector] = float(text)
            except ValueError:
                raise MeasureError(f"headroom: {name}: {vector} = {text!r}") from None
            if not math.isfinite(found[vector]):
                raise MeasureError(f"headroom: {name}: {vector} is not finite")
        values[name] = found
    return values


def source_drain(device, values):
    """Source-drain voltage of a PMOS from its node voltages."""
    drain, _, source, _ = device.nodes
    return values[f"v({source})"] - values[f"v({drain})"]


def headroom(stacks, values):
    """Headroom of the main device and the cascode of every stack at one point."""
    rows = []
    for stack in stacks:
        for role, device in (("main", stack.main), ("cascode", stack.cascode)):
            rows.append(Headroom(stack.name, role, source_drain(device, values),
                                 values[saturation_vector(device)]))
    return rows


def least(rows, key):
    """The row with the smallest key; ties keep the first."""
    if not rows:
        raise MeasureError("headroom: no device to judge")
    return min(rows, key=key)
