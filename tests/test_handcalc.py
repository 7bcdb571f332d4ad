# Buffer delay against the hand calculation
import math
import sys
from pathlib import Path

import pytest

# Reach the bench helpers under any pytest import mode
sys.path.insert(0, str(Path(__file__).parent))
from test_benches import EDGES, RATE, corner, figures, run_deck  # noqa: E402

LOADS = [100e-15, 1e-12]
FACTOR = 1.4
SETTLING = 40


class HandCalcError(Exception):
    """A delay that the hand calculation does not explain."""


def hand_delay_ns(swing, load, tail):
    """The 50% delay of a single pole, ln 2 * V_SW * C_L / I_SS, in ns."""
    for value in (swing, load, tail):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HandCalcError(f"{value!r} is no positive finite number")
    return math.log(2) * swing * load / tail * 1e9


def worst_ratio(measured, predicted, factor):
    """The ratio of measured to predicted delay that lies farthest from 1, if every ratio lies within the factor."""
    if not measured:
        raise HandCalcError("no measured delay")
    ratios = []
    for value in measured:
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HandCalcError(f"the measured delay {value!r} is no positive finite number")
        ratios.append(value / predicted)
    worst = max(ratios, key=lambda ratio: abs(math.log(ratio)))
    if not 1 / factor <= worst <= factor:
        raise HandCalcError(f"the delay is {worst:.3f} times the hand calculation, beyond a factor of {factor}")
    return worst


def test_hand_delay_of_the_paper_operating_point():
    assert hand_delay_ns(0.154, 1e-12, 10e-9) == pytest.approx(10674.7, rel=1e-4)


@pytest.mark.parametrize("arguments", [(0.154, 1e-12, 0), (0.154, -1e-12, 10e-9), (math.nan, 1e-12, 10e-9),
                                       ("0.154", 1e-12, 10e-9), (0.154, None, 10e-9)])
def test_hand_delay_refuses_garbled_values(arguments):
    with pytest.raises(HandCalcError):
        hand_delay_ns(*arguments)


@pytest.mark.parametrize("ratio, passes", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_worst_ratio_at_each_limit(ratio, passes):
    if passes:
        assert worst_ratio([ratio * 100], 100, FACTOR) == pytest.approx(ratio)
    else:
        with pytest.raises(HandCalcError, match="beyond a factor"):
            worst_ratio([ratio * 100], 100, FACTOR)


@pytest.mark.parametrize("measured, worst", [([80, 130], 1.3), ([130, 80], 1.3), ([60, 130], 0.6), ([130, 60], 0.6)])
def test_worst_ratio_in_both_orders(measured, worst):
    assert worst_ratio(measured, 100, 2) == pytest.approx(worst)


@pytest.mark.parametrize("measured", [[], [100, math.nan], [100, -50], [100, "120"]])
def test_worst_ratio_refuses_missing_or_garbled_delays(measured):
    with pytest.raises(HandCalcError):
        worst_ratio(measured, 100, FACTOR)


@pytest.mark.parametrize("name", ["tt", "ss"])
@pytest.mark.parametrize("load", LOADS)
def test_large_load_delay_follows_hand_calculation(tmp_path, name, load):
    entry = corner(name)
    predicted = hand_delay_ns(entry["params"]["vsw"], load, entry["params"]["iref"])

    # Hold each level for many time constants
    hold = SETTLING * predicted / math.log(2) * 1e-9
    got = figures(run_deck(EDGES, name, tmp_path / "run", cload=load, hold=hold), ["delay_rise_ns", "delay_fall_ns"])
    worst = worst_ratio([got["delay_rise_ns"], got["delay_fall_ns"]], predicted, FACTOR)
    print(f"{name} at {load * 1e15:g} fF: rise {got['delay_rise_ns']:.0f} ns, fall {got['delay_fall_ns']:.0f} ns, "
          f"hand {predicted:.0f} ns, worst ratio {worst:.3f}")


# The maximum rate against a single pole driven by a square wave

def hand_rate_mhz(rise_ns, fall_ns, share=0.9):
    """The highest square-wave frequency at which a single pole still swings the given share, in MHz.

    The pole's time constant comes from the mean 50% delay (delay = ln 2 * tau). A square wave of period T
    swings such a pole by tanh(T / (4 tau)) of its static swing."""
    for value in (rise_ns, fall_ns):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HandCalcError(f"the delay {value!r} is no positive finite number")
    if not 0 < share < 1:
        raise HandCalcError(f"the share {share!r} lies outside 0 to 1")
    tau_ns = (rise_ns + fall_ns) / 2 / math.log(2)
    return 1e3 / (4 * math.atanh(share) * tau_ns)


def test_hand_rate_of_a_known_pole():
    print("hand rate: a 100 ns delay gives 1.177 MHz at 90%")
    tau = 100 / math.log(2)
    assert hand_rate_mhz(100, 100) == pytest.approx(1e3 / (4 * math.atanh(0.9) * tau))
    assert hand_rate_mhz(100, 100) == pytest.approx(1.177, rel=1e-3)


@pytest.mark.parametrize("arguments", [(0, 100), (100, math.nan), (100, "100"), (100, 100, 1.0), (100, 100, 0)])
def test_hand_rate_refuses_garbled_values(arguments):
    with pytest.raises(HandCalcError):
        hand_rate_mhz(*arguments)


def test_rate_deck_follows_hand_calculation(tmp_path):
    print("rate: the rate deck's fmax against a single pole with the edges deck's delays at tt")
    edges = figures(run_deck(EDGES, "tt", tmp_path / "edges"), ["delay_rise_ns", "delay_fall_ns"])
    measured = figures(run_deck(RATE, "tt", tmp_path / "rate"), ["fmax_mhz"])["fmax_mhz"]
    predicted = hand_rate_mhz(edges["delay_rise_ns"], edges["delay_fall_ns"])
    worst = worst_ratio([measured], predicted, FACTOR)
    print(f"tt: fmax {measured:.3f} MHz, hand {predicted:.3f} MHz, ratio {worst:.3f}")
