# ======================================================================
# budget.py  Unit-capacitor budget and sweep of the array
# ======================================================================
"""Unit-capacitor budget of the binary-weighted array.

The unit is the smallest for which 3-sigma sampled thermal noise, 3-sigma
comparator noise and the worst INL or DNL from capacitor mismatch add up to
no more than 0.5 LSB, following section II of "Minimum Unit Capacitance
Calculation for Binary-Weighted Capacitor Arrays" (equations (1), (2) and
(4)). Both sides of the differential array count. Every term is in code
widths, the array's own LSB, which C^TS and C_k^TB make slightly different
from the nominal 2.34375 mV.

Capacitances are in farads, sides in um, resistances in ohms.
"""

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bentar.figures import LSB_V, NUMBER, BadInput, number

BOLTZMANN   = 1.380649e-23
LIMIT_LSB   = 0.5
SIGMAS      = 3
COUPLING_LIMIT_LSB = 0.05   # the drawn array's own bit-weight limit
MIM_DEVICE  = "sky130_fd_pr__cap_mim_m3_1"
CAP_CORNERS = ("nom", "low", "high")

# drawable capm squares, 1.0 um upward in 0.05 um steps
SWEEP_UM = tuple(round(1.0 + 0.05 * step, 2) for step in range(61))

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


# ----------------------------------------------------------------------
# Checked values
# ----------------------------------------------------------------------

def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise BadInput(f"{name} must be positive, not {value}")
    return value


def non_negative(name, value):
    value = number(name, value)
    if value < 0:
        raise BadInput(f"{name} must not be negative, not {value}")
    return value


def count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise BadInput(f"{name} must be a whole number of units, not {value!r}")
    return int(value)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Mim:
    """Kit MIM figures: sw_cap_mim_ca (F/um^2), sw_cap_mim_dw (um), sw_mm_cmim (um)."""
    area_farad: float
    dw_um: float
    matching: float

    def __post_init__(self):
        positive("sw_cap_mim_ca", self.area_farad)
        number("sw_cap_mim_dw", self.dw_um)
        positive("sw_mm_cmim", self.matching)


@dataclass(frozen=True)
class Array:
    """One side's array. Bits are listed b0 first."""
    units: tuple
    top_to_bottom: tuple
    dummy_units: int
    top_to_ground: float

    def __post_init__(self):
        if self.units is None or len(self.units) == 0:
            raise BadInput("the array has no switched bits")
        for bit, units in enumerate(self.units):
            if count(f"units of b{bit}", units) == 0:
                raise BadInput(f"b{bit} has no unit")
        if self.top_to_bottom is None or len(self.top_to_bottom) != len(self.units):
            raise BadInput(f"C_TB needs one value for each of the {len(self.units)} bits")
        for bit, value in enumerate(self.top_to_bottom):
            non_negative(f"C_TB of b{bit}", value)
        count("dummy units", self.dummy_units)
        non_negative("C_TS", self.top_to_ground)

    @property
    def bits(self):
        return len(self.units)


@dataclass(frozen=True)
class Switches:
    """On-resistance of the sampling switch and of each driver, b0 first."""
    sampling_ohm: float
    driver_ohms: tuple

    def __post_init__(self):
        positive("sampling switch resistance", self.sampling_ohm)
        if self.driver_ohms is None or len(self.driver_ohms) == 0:
            raise BadInput("no driver resistance")
        for bit, ohm in enumerate(self.driver_ohms):
            positive(f"driver resistance of b{bit}", ohm)


@dataclass(frozen=True)
class Budget:
    width_um: float
    length_um: float
    unit_farad: float
    thermal_lsb: float
    comparator_lsb: float
    mismatch_lsb: float

    @property
    def total_lsb(self):
        return total_lsb(self.thermal_lsb, self.comparator_lsb, self.mismatch_lsb)


# ----------------------------------------------------------------------
# Unit and weights
# ----------------------------------------------------------------------

def unit_capacitance(mim, width, length):
    return mim.area_farad * (width + mim.dw_um) * (length + mim.dw_um)


def unit_mismatch(mim, width, length):
    """sigma(dC/C) of one unit, as the kit's model draws it."""
    return mim.matching / math.sqrt((width + mim.dw_um) * (length + mim.dw_um))


def branch_capacitances(array, unit):
    """C_k + C_k^TB, what each driver switches against the top plate."""
    return np.asarray(array.units, dtype=float) * unit + np.asarray(array.top_to_bottom, dtype=float)


def top_capacitance(array, unit):
    return branch_capacitances(array, unit).sum() + array.dummy_units * unit + array.top_to_ground


def bit_weights(array, unit):
    """Each bit's step at the top plate in nominal LSB, 2^k when ideal."""
    return 2 ** array.bits * branch_capacitances(array, unit) / top_capacitance(array, unit)


def transition_levels(positive_weights, negative_weights):
    """Input at the lower edge of codes 1 .. 2^N - 1, in nominal LSB.

    Decision D(k+1) drops bit k of the positive side when it is 1 and of the
    negative side when it is 0. The comparison that splits code c from c - 1
    therefore sees the steps of every bit from c's lowest set bit upward.
    """
    bits = len(positive_weights)
    codes = np.arange(1, 2 ** (bits + 1))
    lowest = np.round(np.log2(codes & -codes)).astype(int)
    levels = np.zeros(len(codes))
    for bit in range(bits):
        decision = (codes >> (bit + 1)) & 1
        step = np.where(decision == 1, positive_weights[bit], -negative_weights[bit])
        levels += np.where(bit >= lowest, step, 0.0)
    return levels


def code_width(positive_weights, negative_weights):
    """Mean code width in nominal LSB (the endpoint gain)."""
    levels = transition_levels(positive_weights, negative_weights)
    return (levels[-1] - levels[0]) / (len(levels) - 1)


def linearity(positive_weights, negative_weights):
    """INL at every transition and DNL of every inner code, in code widths, endpoint fit."""
    levels = transition_levels(positive_weights, negative_weights)
    width = (levels[-1] - levels[0]) / (len(levels) - 1)
    inl = (levels - levels[0]) / width - np.arange(len(levels))
    dnl = np.diff(levels) / width - 1
    return inl, dnl


# ----------------------------------------------------------------------
# Thermal noise
# ----------------------------------------------------------------------

def one_pole_noise(ohm, gain, loop, kelvin):
    """Noise power that a resistor's 4kTR leaves on a node through one pole (V^2).

    The pole is at 1/(2 pi R C_loop), so the noise bandwidth is 1/(4 R C_loop)
    and R drops out. Over the whole band every switch gives kT/C_loop times
    its divider's gain squared.
    """
    bandwidth = 1 / (4 * ohm * loop)
    return 4 * BOLTZMANN * kelvin * ohm * gain ** 2 * bandwidth


def sampling_switch_noise(ohm, top, kelvin):
    return one_pole_noise(ohm, 1.0, top, kelvin)


def bottom_plate_noise(ohm, branch, top, kelvin):
    """One driver's noise at the top plate, a term of equation (2).

    The rest of the top plate, C_eq of equation (1), divides the driver's
    noise with the driver's own branch.
    """
    rest = top - branch
    if rest <= 0:
        raise BadInput("a driver's branch holds the whole top plate, so its noise is unbounded")
    return one_pole_noise(ohm, branch / top, branch * rest / top, kelvin)


def top_plate_noise(array, unit, switches, kelvin):
    """Noise power of one side's top plate (V^2)."""
    if len(switches.driver_ohms) != array.bits:
        raise BadInput(f"{len(switches.driver_ohms)} driver resistances for {array.bits} bits")
    positive("temperature", kelvin)
    top = top_capacitance(array, unit)
    power = sampling_switch_noise(switches.sampling_ohm, top, kelvin)
    for ohm, branch in zip(switches.driver_ohms, branch_capacitances(array, unit)):
        power += bottom_plate_noise(ohm, branch, top, kelvin)
    return power


def thermal_lsb(array, unit, switches, kelvin, step):
    """3-sigma thermal noise of both sides, in code widths of step nominal LSB."""
    return SIGMAS * math.sqrt(2 * top_plate_noise(array, unit, switches, kelvin)) / (step * LSB_V)


# ----------------------------------------------------------------------
# Comparator noise
# ----------------------------------------------------------------------

def worst(values, what):
    values = [non_negative(what, value) for value in ([] if values is None else values)]
    if not values:
        raise BadInput(f"no {what}")
    return max(values)


def comparator_lsb(rms_by_mode, step):
    """3-sigma comparator noise in code widths of step nominal LSB, at the worst mode and common mode.

    rms_by_mode maps each mode to its rms noise in nominal LSB at every common
    mode simulated.
    """
    if not rms_by_mode:
        raise BadInput("no comparator noise")
    rms = worst([worst(values, f"comparator noise in {mode} mode") for mode, values in rms_by_mode.items()],
                "comparator noise")
    return SIGMAS * rms / step


# ----------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------

def linearity_sigma(array, unit, sigma):
    """Standard deviation of INL and DNL at every code from unit mismatch.

    Each side's bit capacitances and dummy are moved by one standard
    deviation (sigma times the square root of their unit count) in turn.
    The codes respond linearly over so small a step, so the responses add in
    power.
    """
    branches = branch_capacitances(array, unit)
    dummy = array.dummy_units * unit
    counts = list(array.units) + [array.dummy_units]

    def weights(branch, dummy_farad):
        return 2 ** array.bits * branch / (branch.sum() + dummy_farad + array.top_to_ground)

    nominal = weights(branches, dummy)
    inl_power = 0.0
    dnl_power = 0.0
    for side in ("positive", "negative"):
        for index, units in enumerate(counts):
            if units == 0:
                continue
            step = sigma * unit * math.sqrt(units)
            responses = []
            for sign in (1, -1):
                branch = branches.copy()
                dummy_farad = dummy
                if index < array.bits:
                    branch[index] += sign * step
                else:
                    dummy_farad += sign * step
                varied = weights(branch, dummy_farad)
                responses.append(linearity(varied, nominal) if side == "positive" else linearity(nominal, varied))
            inl_power += ((responses[0][0] - responses[1][0]) / 2) ** 2
            dnl_power += ((responses[0][1] - responses[1][1]) / 2) ** 2
    return np.sqrt(inl_power), np.sqrt(dnl_power)


def worst_linearity(inl, dnl):
    """The larger of the worst INL and the worst DNL."""
    return max(worst(np.abs(inl), "INL"), worst(np.abs(dnl), "DNL"))


def mismatch_lsb(array, unit, sigma):
    """Worst INL or DNL: the parasitic weights' own error plus 3 sigma of mismatch, in code widths."""
    positive("unit mismatch", sigma)
    weights = bit_weights(array, unit)
    inl, dnl = linearity(weights, weights)
    inl_sigma, dnl_sigma = linearity_sigma(array, unit, sigma)
    return worst_linearity(np.abs(inl) + SIGMAS * inl_sigma, np.abs(dnl) + SIGMAS * dnl_sigma)


# ----------------------------------------------------------------------
# Coupling of the drawn routes
# ----------------------------------------------------------------------

def coupling_error_lsb(array, unit):
    """Largest departure of a bit's C_k^TB from its share of the total, in units of one unit capacitor.

    The share is the array's mean coupling per unit times the bit's units,
    so a coupling that grows with the units changes only the gain. Any rest
    is a weight error of about this many LSB on that bit.
    """
    positive("unit capacitance", unit)
    units = np.asarray(array.units, dtype=float)
    coupling = np.asarray(array.top_to_bottom, dtype=float)
    share = coupling.sum() / units.sum() * units
    return worst(np.abs(coupling - share), "coupling") / unit


def check_coupling(array, unit, limit=COUPLING_LIMIT_LSB):
    """Raise BadInput where some bit's top-to-bottom coupling is not proportional to its units."""
    error = coupling_error_lsb(array, unit)
    if error > limit:
        raise BadInput(f"C_k^TB is not proportional to the units: one bit is {error:.3g} LSB off its share, "
                       f"over {limit} LSB")
    return error


# ----------------------------------------------------------------------
# Total and sweep
# ----------------------------------------------------------------------

def total_lsb(thermal, comparator, mismatch):
    return thermal + comparator + mismatch


def budget(array, mim, width, length, switches, comparator_rms, kelvin):
    """Every term of the budget for a unit of width x length um."""
    width = positive("unit width", width)
    length = positive("unit length", length)
    unit = unit_capacitance(mim, width, length)
    weights = bit_weights(array, unit)
    step = code_width(weights, weights)
    return Budget(
        width_um=width,
        length_um=length,
        unit_farad=unit,
        thermal_lsb=thermal_lsb(array, unit, switches, kelvin, step),
        comparator_lsb=comparator_lsb(comparator_rms, step),
        mismatch_lsb=mismatch_lsb(array, unit, unit_mismatch(mim, width, length)),
    )


def sweep(array, mim, switches, comparator_rms, kelvin, sides=SWEEP_UM):
    """Budget of every square unit in sides. The parasitics stay as given."""
    return [budget(array, mim, side, side, switches, comparator_rms, kelvin) for side in sides]


def smallest_within(rows, limit):
    """The smallest unit whose total is within limit, or None."""
    for row in sorted(rows, key=lambda row: row.unit_farad):
        if row.total_lsb <= limit:
            return row
    return None


def write_table(rows, path):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["side_um", "unit_fF", "thermal_lsb", "comparator_lsb", "mismatch_lsb", "total_lsb"])
        for row in rows:
            writer.writerow([f"{row.width_um:.2f}", f"{row.unit_farad * 1e15:.3f}", f"{row.thermal_lsb:.4f}",
                             f"{row.comparator_lsb:.4f}", f"{row.mismatch_lsb:.4f}", f"{row.total_lsb:.4f}"])


# ----------------------------------------------------------------------
# Kit parameters
# ----------------------------------------------------------------------

def spice_number(word):
    match = re.fullmatch(rf"({NUMBER})(?:(meg|mil|[tgkmunpfa])[a-z]*)?", str(word).strip().lower())
    if not match:
        raise BadInput(f"not a SPICE number: {word!r}")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def kit_parameter(text, name, corner_factor):
    """A .param value of the kit, {A+corner_factor*B} or a plain number."""
    lines = [line.split(";")[0] for line in text.splitlines() if not line.lstrip().startswith("*")]
    found = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*(\{{[^}}]*\}}|[^\s{{}}]+)", "\n".join(lines))
    if len(found) != 1:
        raise BadInput(f"{name} is defined {len(found)} times, not once")
    value = found[0]
    if not value.startswith("{"):
        return spice_number(value)
    match = re.fullmatch(rf"\{{({NUMBER})(?:\+corner_factor\*({NUMBER}))?\}}", re.sub(r"\s", "", value))
    if not match:
        raise BadInput(f"cannot evaluate {name} = {value}")
    return float(match[1]) + (number("corner_factor", corner_factor) * float(match[2]) if match[2] else 0.0)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None


def read_mim(directory, cap_corner, corner_factor):
    """MIM figures of the kit's continuous model folder at one cap corner.

    The Monte Carlo part of each parameter is left out. Unit mismatch comes in
    through sw_mm_cmim, and process spread through the corner.
    """
    if cap_corner not in CAP_CORNERS:
        raise BadInput(f"cap corner {cap_corner!r} is none of {', '.join(CAP_CORNERS)}")
    directory = Path(directory)
    corner_text = read_text(directory / f"parameters_cap_{cap_corner}.spice")
    global_text = read_text(directory / "models_global.spice")
    return Mim(
        area_farad=kit_parameter(corner_text, "sw_cap_mim_ca", corner_factor),
        dw_um=kit_parameter(corner_text, "sw_cap_mim_dw", corner_factor) * 1e6,
        matching=kit_parameter(global_text, "sw_mm_cmim", corner_factor),
    )


# ----------------------------------------------------------------------
# Array netlist
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class DrawnArray:
    array: Array
    width_um: float
    length_um: float


def spice_lines(text):
    """Logical lines with comments dropped and continuations joined, each with its first line number."""
    lines = []
    for line_number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s\$|;", raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BadInput(f"line {line_number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((line_number, line))
    return lines


def subcircuit(text, cell):
    """Ports and body lines of one .subckt."""
    lines = spice_lines(text)
    starts = [index for index, (_, line) in enumerate(lines)
              if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise BadInput(f"the netlist holds {len(starts)} subcircuits {cell}, not one")
    ports = [word.lower() for word in lines[starts[0]][1].split()[2:] if "=" not in word]
    body = []
    for line_number, line in lines[starts[0] + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        body.append((line_number, line))
    raise BadInput(f"subcircuit {cell} has no .ends")


def value_at(word, where):
    try:
        return spice_number(word)
    except BadInput as error:
        raise BadInput(f"{where}: {error}") from None


def parameters(words, where):
    values = {}
    for word in words:
        if word.count("=") != 1:
            raise BadInput(f"{where}: cannot read {word!r}")
        name, value = word.lower().split("=")
        values[name] = value_at(value, where)
    return values


def subcircuit_call(words, where):
    """Terminals, lower-case name and parameters of an x line: the last word without '=' names the device."""
    device_index = max(index for index, word in enumerate(words) if "=" not in word)
    return words[1:device_index], words[device_index].lower(), parameters(words[device_index + 1:], where)


def multiplier(values, where):
    copies = values.pop("m", 1.0) * values.pop("mult", 1.0)
    if copies < 1 or copies != round(copies):
        raise BadInput(f"{where}: multiplier {copies} is not a whole number")
    return int(copies)


def read_array(path, cell="cdac_array"):
    """Units, C_k^TB and C^TS of the array's subcircuit in a SPICE netlist.

    Ports are taken by position (top, b<N-1> .. b0, bd, avss), so an extracted
    netlist may name them its own way. Every unit must be a
    sky130_fd_pr__cap_mim_m3_1 of one size with its first terminal (capm, the
    top plate) on top. Units with both plates on avss are edge dummies.
    Capacitance from top to bd counts with C^TS because bd is held at VREF.
    Bottom-plate loads are the drivers' and leave the weights alone.
    """
    ports, body = subcircuit(read_text(path), cell)
    bits = len(ports) - 3
    if bits < 1:
        raise BadInput(f"{cell} has {len(ports)} ports; it needs top, the bits, bd and avss")
    top, dummy, ground = ports[0], ports[-2], ports[-1]
    bit_of = {port: bits - 1 - index for index, port in enumerate(ports[1:1 + bits])}
    known = set(ports)

    def node(word):
        word = word.lower()
        return ground if word in ("0", "gnd") else word

    units = [0] * bits
    top_to_bottom = [0.0] * bits
    dummy_units = 0
    top_to_ground = 0.0
    sizes = set()

    for line_number, line in body:
        words = line.split()
        where = f"{path}, line {line_number}"
        kind = words[0][0].lower()

        if kind == "x":
            terminals, device, values = subcircuit_call(words, where)
            if device != MIM_DEVICE:
                raise BadInput(f"{where}: {device} is not a {MIM_DEVICE}")
            nodes = [node(word) for word in terminals]
            if len(nodes) != 2:
                raise BadInput(f"{where}: a MIM has two terminals, not {len(nodes)}")
            copies = multiplier(values, where)
            if "w" not in values or "l" not in values or set(values) - {"w", "l"}:
                raise BadInput(f"{where}: a MIM needs w and l only, not {sorted(values)}")
            plate, bottom = nodes
            if plate == ground and bottom == ground:
                continue
            if plate != top:
                raise BadInput(f"{where}: the MIM's top plate is on {plate}, not {top}")
            sizes.add((positive("MIM w", values["w"]), positive("MIM l", values["l"])))
            if bottom in bit_of:
                units[bit_of[bottom]] += copies
            elif bottom == dummy:
                dummy_units += copies
            else:
                raise BadInput(f"{where}: a MIM from {top} to {bottom} is no unit of the array")

        elif kind == "c":
            if len(words) < 4:
                raise BadInput(f"{where}: a capacitor needs two nodes and a value")
            nodes = {node(words[1]), node(words[2])}
            value_words = words[3:]
            if "=" not in value_words[0]:
                farad = value_at(value_words[0], where)
                values = parameters(value_words[1:], where)
            else:
                values = parameters(value_words, where)
                if "c" not in values:
                    raise BadInput(f"{where}: the capacitor has no value")
                farad = values.pop("c")
            farad = non_negative(where, farad) * multiplier(values, where)
            if values:
                raise BadInput(f"{where}: unknown capacitor parameters {sorted(values)}")
            if not nodes <= known:
                raise BadInput(f"{where}: node {sorted(nodes - known)[0]} is none of the ports of {cell}")
            if top not in nodes or len(nodes) == 1:
                continue
            (other,) = nodes - {top}
            if other in bit_of:
                top_to_bottom[bit_of[other]] += farad
            else:
                top_to_ground += farad

        else:
            raise BadInput(f"{where}: unexpected line in {cell}: {line}")

    if not sizes:
        raise BadInput(f"{cell} holds no {MIM_DEVICE} unit")
    if len(sizes) > 1:
        raise BadInput(f"{cell} has units of {len(sizes)} sizes: {sorted(sizes)}")
    (width, length), = sizes
    return DrawnArray(Array(tuple(units), tuple(top_to_bottom), dummy_units, top_to_ground), width, length)
