# ======================================================================
# switch_stress.py  Device voltages and junction bias of the switch
# ======================================================================
"""Largest terminal voltage and junction forward bias of every transistor of a subcircuit.

    python3 -m bentar.switch_stress RAWFILE [--after SECONDS]

As a deck's post, it reads the deck's ngspice rawfile and the deck itself
(run.sp in $SIGNOFF_DIR, with the cells that it includes from that folder),
takes the transistors of sample_switch from the subcircuit that the run
simulated, maps each instance's ports onto the deck's nodes, and prints
device_voltage_max_v and junction_forward_max_v. The terminal table is
derived from the netlist, so it follows either build of the switch.
"""

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import numpy as np

from bentar import budget
from bentar.figures import BadInput
from bentar.ngspice import environment

CELL      = "sample_switch"
GROUND    = ("0", "gnd")
TRANSISTOR = re.compile(r"^sky130_fd_pr__([np])fet_\w+$")


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    polarity: str      # "n" or "p"


@dataclasses.dataclass(frozen=True)
class Worst:
    volt: float
    seconds: float
    what: str


# ----------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------

def transistors(text, cell=CELL):
    """Ports of the subcircuit and its kit transistors, in netlist order."""
    ports, body = budget.subcircuit(text, cell)
    found = []
    for line_number, line in body:
        words = line.split()
        if words[0][0].lower() not in "xm":
            continue
        terminals, device, _ = budget.subcircuit_call(words, f"{cell}, line {line_number}")
        kind = TRANSISTOR.match(device)
        if not kind:
            continue
        if len(terminals) != 4:
            raise BadInput(f"{cell}, line {line_number}: a transistor has four terminals, not {len(terminals)}")
        drain, gate, source, bulk = (word.lower() for word in terminals)
        found.append(Transistor(words[0].lower(), drain, gate, source, bulk, kind[1]))
    if not found:
        raise BadInput(f"{cell} holds no kit transistor")
    for rail in ("avdd", "avss"):
        if rail not in ports:
            raise BadInput(f"{cell} has no port {rail}")
    return ports, found


def scopes(text):
    """Top-level lines and {subcircuit: (ports, lines)} of a netlist, lower case."""
    top, cells, current = [], {}, None
    for line_number, line in budget.spice_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0] == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
        else:
            top.append(words)
    return top, cells


def instances(text, cell=CELL):
    """{hierarchical instance: [net, ...]} of every call of cell reached from a deck's top level.

    Nets are named as ngspice names them: a subcircuit's port takes the
    net of its caller, and an inner node gets the caller's path."""
    top, cells = scopes(text)
    calls = {}

    def walk(lines, prefix, outside, depth):
        if depth > 8:
            raise BadInput("subcircuits nest deeper than 8 levels")
        for words in lines:
            if not words[0].startswith("x") or "=" in words[-1] or len(words) < 3:
                continue
            nets = [outside.get(word, word if word in GROUND else prefix + word) for word in words[1:-1]]
            name = prefix + words[0]
            if words[-1] == cell:
                calls[name] = nets
            elif words[-1] in cells:
                ports, body = cells[words[-1]]
                if len(ports) != len(nets):
                    raise BadInput(f"{name} has {len(nets)} nodes for the {len(ports)} ports of {words[-1]}")
                walk(body, name + ".", dict(zip(ports, nets)), depth + 1)

    walk(top, "", {}, 0)
    if not calls:
        raise BadInput(f"the deck calls no {cell}")
    return calls


def saved_nodes(text, ports, devices, cell=CELL):
    """The nets that the scans read, for a deck's .save lines."""
    nodes = set()
    for instance, nets in instances(text, cell).items():
        outside = dict(zip(ports, nets))
        for device in devices:
            for node in (device.drain, device.gate, device.source, device.bulk):
                net = outside.get(node, f"{instance}.{node}")
                if net not in GROUND:
                    nodes.add(net)
    return sorted(nodes)


def local_text(path, seen=()):
    """A deck's text with the includes that sit in its own folder read in."""
    path = Path(path).resolve()
    if path in seen:
        raise BadInput(f"{path} includes itself")
    if not path.is_file():
        raise BadInput(f"{path} does not exist")
    lines = []
    for line in path.read_text().splitlines():
        include = re.match(r"^\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if include and not Path(include[1]).is_absolute():
            lines.append(local_text(path.parent / include[1], seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Rawfile
# ----------------------------------------------------------------------

def read_raw(path):
    """{vector name: samples} of a real, binary ngspice rawfile holding one plot."""
    data = Path(path).read_bytes() if Path(path).is_file() else None
    if data is None:
        raise BadInput(f"no rawfile {path}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BadInput(f"{path} is no binary rawfile")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if fields.get("flags") != "real":
        raise BadInput(f"{path}: flags {fields.get('flags')!r}, not real")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise BadInput(f"{path}: no readable variable and point counts") from None
    if len(names) != count or count < 2 or points < 2:
        raise BadInput(f"{path}: {len(names)} variable names for {count} variables, {points} points")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise BadInput(f"{path}: {len(body)} bytes of data for {count} variables at {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BadInput(f"{path} holds a value that is not finite")
    return {name: table[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------
# Scans
# ----------------------------------------------------------------------

class Nodes:
    """Voltages of one instance's nodes, ports mapped onto the deck's nets."""

    def __init__(self, waves, instance, ports, nodes):
        if len(nodes) != len(ports):
            raise BadInput(f"{instance} has {len(nodes)} nodes for the {len(ports)} ports of {CELL}")
        self.waves = waves
        self.instance = instance
        self.outside = dict(zip(ports, nodes))
        self.time = waves["time"]

    def __call__(self, node):
        net = self.outside.get(node, f"{self.instance}.{node}")
        if net in GROUND:
            return np.zeros_like(self.time)
        name = f"v({net})"
        if name not in self.waves:
            raise BadInput(f"the rawfile has no {name}")
        return self.waves[name]


def peak(values, time, mask, what, worst):
    masked = np.where(mask, values, -np.inf)
    index = int(np.argmax(masked))
    if masked[index] > worst.volt:
        return Worst(float(masked[index]), float(time[index]), what)
    return worst


def device_voltage(waves, ports, devices, calls, after=0.0):
    """Largest gate-source, gate-drain, gate-bulk or drain-source voltage of any device, after a time."""
    worst = Worst(-np.inf, 0.0, "nothing")
    for instance, nodes in calls.items():
        voltage = Nodes(waves, instance, ports, nodes)
        mask = voltage.time >= after
        for device in devices:
            pairs = (("gate-source", device.gate, device.source), ("gate-drain", device.gate, device.drain),
                     ("gate-bulk", device.gate, device.bulk), ("drain-source", device.drain, device.source))
            for label, first, second in pairs:
                worst = peak(np.abs(voltage(first) - voltage(second)), voltage.time, mask,
                             f"{instance}.{device.name} {label}, {first} to {second}", worst)
    return worst


def junction_bias(waves, ports, devices, calls, after=0.0):
    """Largest forward bias of a diffusion to its well, or of a well to what holds it.

    An nfet whose bulk is not avss sits in a p-well over deep n-well at avdd,
    and a pfet's n-well stands in the p-substrate at avss."""
    worst = Worst(-np.inf, 0.0, "nothing")
    for instance, nodes in calls.items():
        voltage = Nodes(waves, instance, ports, nodes)
        mask = voltage.time >= after
        wells = set()
        for device in devices:
            sign = 1.0 if device.polarity == "n" else -1.0
            for label, diffusion in (("drain", device.drain), ("source", device.source)):
                worst = peak(sign * (voltage(device.bulk) - voltage(diffusion)), voltage.time, mask,
                             f"{instance}.{device.name} {label} to bulk, {diffusion} to {device.bulk}", worst)
            wells.add((device.polarity, device.bulk))
        for polarity, well in sorted(wells):
            if polarity == "n" and well != "avss":
                worst = peak(voltage(well) - voltage("avdd"), voltage.time, mask,
                             f"{instance} p-well {well} to deep n-well at avdd", worst)
            if polarity == "p":
                worst = peak(voltage("avss") - voltage(well), voltage.time, mask,
                             f"{instance} n-well {well} to substrate at avss", worst)
    return worst


# ----------------------------------------------------------------------
# Post of a deck
# ----------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m bentar.switch_stress")
    parser.add_argument("rawfile")
    parser.add_argument("--after", type=float, default=0.0, help="first time scanned, in seconds")
    options = parser.parse_args(arguments)

    directory = Path(environment("SIGNOFF_DIR"))
    deck = local_text(directory / "run.sp")
    ports, devices = transistors(deck)
    calls = instances(deck)
    waves = read_raw(directory / options.rawfile)

    voltage = device_voltage(waves, ports, devices, calls, options.after)
    bias = junction_bias(waves, ports, devices, calls, options.after)

    # Every inverter of the switch holds the whole supply across its off
    # device, so a smaller figure means that the scan missed its nodes.
    supply = float(np.max(waves.get("v(avdd)", np.zeros(1))))
    if voltage.volt < 0.9 * supply or supply <= 0:
        raise BadInput(f"the device scan read {voltage.volt:.3f} V against a {supply:.3f} V supply")

    print(f"worst pair: {voltage.what} at {voltage.seconds * 1e9:.3f} ns")
    print(f"worst junction: {bias.what} at {bias.seconds * 1e9:.3f} ns")
    print(f"device_voltage_max_v = {voltage.volt:.6g}")
    print(f"junction_forward_max_v = {bias.volt:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BadInput as error:
        print(f"switch_stress: {error}", file=sys.stderr)
        sys.exit(1)
