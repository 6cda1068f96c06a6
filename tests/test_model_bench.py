# ======================================================================
# test_model_bench.py  Held curve, sampling delay and core figures
# ======================================================================

import numpy as np
import pytest

from bentar import model_bench
from bentar.figures import LSB_V, BadInput
from bentar.ngspice import SimulationFailed

LEVELS = np.array(model_bench.HELD_LEVELS_V)
INNER  = LEVELS[1:-1]


def curve(gain=1.02, pedestal=-0.003, bump=None):
    held = pedestal + gain * LEVELS
    if bump:
        level, volt = bump
        held[level] += volt
    return held


def held_values(positive, negative):
    values = []
    for level, volt in enumerate(LEVELS):
        values += [(f"held_volt{level}", volt), (f"held_p{level}_volt", positive[level]),
                   (f"held_n{level}_volt", negative[level])]
    return values


# ----------------------------------------------------------------------
# Held curve
# ----------------------------------------------------------------------

def test_straight_curves_give_their_gain_and_no_bend():
    values = held_values(curve(1.03, 0.002), curve(1.03, -0.004))
    assert model_bench.sample_gain(values) == pytest.approx(1.03, rel=1e-9)
    assert model_bench.held_bend(values) == pytest.approx(0.0, abs=1e-9)


def test_gain_pairs_the_negative_side_with_the_mirrored_level():
    # The negative side alone twice as steep: the differential slope is
    # the mean of the two sides.
    values = held_values(curve(1.0), curve(2.0))
    assert model_bench.sample_gain(values) == pytest.approx(1.5, rel=1e-9)


def test_bend_of_one_bumped_level():
    # A bump b at one of 13 levels leaves b (1 - 1/13 - x^2/sum x^2) at
    # that level after the fit, x being its differential input.
    bump = 4 * LSB_V
    values = held_values(curve(bump=(6, bump)), curve())
    assert model_bench.held_bend(values) == pytest.approx(4 * (1 - 1 / 13), rel=1e-6)


@pytest.mark.parametrize("bumps", [((2, 1.0), (9, 3.0)), ((2, 3.0), (9, 1.0))])
def test_bend_takes_the_worse_level_in_either_order(bumps):
    positive = curve()
    for level, size in bumps:
        positive[level] += size * LSB_V
    values = held_values(positive, curve())
    worst = max(size for _, size in bumps)
    assert 0.8 * worst < model_bench.held_bend(values) < worst


def test_full_scale_divides_by_the_held_gain():
    values = held_values(curve(0.96, 0.0), curve(0.96, 0.0))
    values += [(f"weight_{side}{bit}_volt", 1.2 * 2 ** bit / 512) for side in "pn" for bit in range(9)]
    assert model_bench.full_scale(values) == pytest.approx(1.2 / 0.96, rel=1e-9)


def test_missing_or_falling_levels_fail():
    values = held_values(curve(), curve())
    with pytest.raises(BadInput, match="lack"):
        model_bench.sample_gain([item for item in values if item[0] != "held_p4_volt"])
    swapped = [(name, 0.25 if name == "held_volt4" else value) for name, value in values]
    with pytest.raises(BadInput, match="rising"):
        model_bench.sample_gain(swapped)
    shifted = [(name, value + 0.01 if name.startswith("held_volt") and name != "held_volt0" else value)
               for name, value in values]
    with pytest.raises(BadInput, match="symmetric"):
        model_bench.sample_gain(shifted)


# ----------------------------------------------------------------------
# Sampling delay
# ----------------------------------------------------------------------

@pytest.mark.parametrize("slope", [1e6, -2e6])
def test_delay_is_the_time_constant_less_the_lag(slope):
    held = curve(1.02, -0.003)
    lag = 3.5e-9 + 0.4e-9 * (INNER - 0.6) ** 2
    ramp = -0.003 + 1.02 * (INNER - slope * lag)
    taus = np.full(len(LEVELS), 3.7e-9)
    delays = model_bench.sample_delays(LEVELS, held, ramp, slope, taus)
    assert delays[1:-1] == pytest.approx(3.7e-9 - lag, abs=1e-14)
    assert delays[0] == delays[1] and delays[-1] == delays[-2]


def test_delay_reads_the_ramp_through_a_bent_curve():
    # Held values bend at 0.7 V; a ramp that lags by 4 ns reads back as 4 ns.
    held = np.where(LEVELS < 0.7, LEVELS, 0.7 + 1.1 * (LEVELS - 0.7))
    ramp = np.interp(INNER - 1e6 * 4e-9, LEVELS, held)
    delays = model_bench.sample_delays(LEVELS, held, ramp, 1e6, np.full(len(LEVELS), 4.25e-9))
    assert delays == pytest.approx(np.full(len(LEVELS), 0.25e-9), abs=1e-14)


def test_a_ramp_ahead_of_its_input_fails():
    held = curve()
    ramp = -0.003 + 1.02 * (INNER + 1e6 * 1e-9)
    with pytest.raises(SimulationFailed, match="ahead"):
        model_bench.sample_delays(LEVELS, held, ramp, 1e6, np.full(len(LEVELS), 4e-9))


@pytest.mark.parametrize("case", ["short ramp", "short taus", "zero slope", "nan slope", "falling"])
def test_bad_delay_inputs_fail(case):
    held, ramp, slope, taus = curve(), curve()[1:-1] - 0.004, 1e6, np.full(len(LEVELS), 4e-9)
    if case == "short ramp":
        ramp = ramp[:-1]
    elif case == "short taus":
        taus = taus[:-1]
    elif case == "zero slope":
        slope = 0.0
    elif case == "nan slope":
        slope = float("nan")
    else:
        held = held[::-1]
    with pytest.raises(BadInput):
        model_bench.sample_delays(LEVELS, held, ramp, slope, taus)


# ----------------------------------------------------------------------
# Core figures
# ----------------------------------------------------------------------

def core_log(**changes):
    lines = {}
    for side in "pn":
        for level, volt in enumerate(LEVELS):
            lines[f"held_{side}{level}"] = f"{volt - 0.004:.7e}"
            if 0 < level < len(LEVELS) - 1:
                lines[f"ramp_{side}{level}"] = f"{volt - 0.008:.7e}"
    lines.update(ramp_slope_p="1.0000000000e+06", ramp_slope_n="-1.000000000e+06",
                 step_p8="0.567873", step_n8="0.567884")
    lines.update(changes)
    return "".join(f"{name:<20}=  {value}\n" for name, value in lines.items() if value is not None)


def test_core_figures_are_read_by_side():
    values = model_bench.core_values(core_log(held_n3="2.9e-01"))
    assert values["held_p"] == pytest.approx(LEVELS - 0.004)
    assert values["held_n"][3] == pytest.approx(0.29)
    assert values["ramp_n"][0] == pytest.approx(0.1 - 0.008)
    assert len(values["ramp_p"]) == len(LEVELS) - 2
    assert (values["slope_p"], values["slope_n"]) == (1e6, -1e6)
    assert values["step_n8"] == pytest.approx(0.567884)


def test_core_figure_missing_or_garbled_fails():
    with pytest.raises(SimulationFailed, match="ramp_p5"):
        model_bench.core_values(core_log(ramp_p5=None))
    with pytest.raises(BadInput, match="held_n7"):
        model_bench.core_values(core_log(held_n7="failed"))


def test_core_curve_that_does_not_rise_fails():
    with pytest.raises(SimulationFailed, match="negative side"):
        model_bench.core_values(core_log(held_n5="0.1"))


@pytest.mark.parametrize("slopes", [(1e6, -1e6), (-1e6, 1e6)])
def test_rising_delays_come_from_the_rising_side(slopes):
    held = curve(1.0, 0.0)
    lag = {"p": 3.6e-9, "n": 3.4e-9}
    core = {}
    for side, slope in zip("pn", slopes):
        core.update({f"held_{side}": held, f"ramp_{side}": INNER - slope * lag[side], f"slope_{side}": slope})
    rise, fall = model_bench.rise_and_fall_delays(core, np.full(len(LEVELS), 3.7e-9))
    rising, falling = ("p", "n") if slopes[0] > 0 else ("n", "p")
    assert rise == pytest.approx(np.full(len(LEVELS), 3.7e-9 - lag[rising]), abs=1e-14)
    assert fall == pytest.approx(np.full(len(LEVELS), 3.7e-9 - lag[falling]), abs=1e-14)


def test_ramps_the_same_way_fail():
    held = curve(1.0, 0.0)
    core = {f"{name}_{side}": value for side in "pn"
            for name, value in (("held", held), ("ramp", INNER - 3e-3), ("slope", 1e6))}
    with pytest.raises(BadInput, match="same way"):
        model_bench.rise_and_fall_delays(core, np.full(len(LEVELS), 3.7e-9))
