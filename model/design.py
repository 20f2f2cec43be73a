# ----------------------------------------------------------------------------
# design.py    loop filter design from pump and oscillator gain
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from dataclasses import dataclass

from scipy.optimize import brentq

from .loop import (FREF, GAIN_SPREAD, PASSIVE_SPREAD, Filter, Loop, checked, crossover,
                   open_loop, phase_margin, worst_margin)

FC_TARGET     = 2.5e6
PM_TARGET     = 56.0
C3_RATIO      = 0.18
C3_LIMIT      = 0.2
THIRD_POLE    = 2.0
SEARCH_LIMIT  = 40

# ----------------------------------------------------------------------------
# Time constants
# ----------------------------------------------------------------------------
# The zero (t2 = R1*C1), the shunt pole (t1) and the R3-C3 pole (t3 = t1/2)
# are placed so that the phase of the open loop peaks at fc and stands
# peak_margin above -180 degrees there, the PFD delay of tref/2 included.


def _time_constants(fc, tref, peak_margin):
    omega = 2 * math.pi * fc
    delay = tref / 2

    def zero_for(t1):
        t3 = t1 / THIRD_POLE
        slope = t1 / (1 + (omega * t1) ** 2) + t3 / (1 + (omega * t3) ** 2) + delay
        y = omega * slope
        if y >= 0.5:
            return None
        return (1 + math.sqrt(1 - 4 * y * y)) / (2 * y) / omega

    def phase(t1):
        t2 = zero_for(t1)
        if t2 is None:
            return -math.pi
        return (math.atan(omega * t2) - math.atan(omega * t1)
                - math.atan(omega * t1 / THIRD_POLE) - omega * delay)

    low, high = 1e-6 / omega, 1e-6 / omega
    for _ in range(SEARCH_LIMIT):
        if phase(high) < peak_margin:
            break
        high *= 2
    else:
        raise ValueError("no shunt pole gives that margin")
    if phase(low) < peak_margin:
        raise ValueError(f"a margin of {math.degrees(peak_margin):.1f} deg is out of reach "
                         "with this reference delay")
    t1 = brentq(lambda t: phase(t) - peak_margin, low, high, xtol=1e-18, rtol=1e-12)
    return zero_for(t1), t1, t1 / THIRD_POLE


# ----------------------------------------------------------------------------
# Component values
# ----------------------------------------------------------------------------

def _network(icp, kvco, n, cin, fc, fref, peak_margin):
    t2, t1, t3 = _time_constants(fc, 1 / fref, peak_margin)

    # unit C1 first, then scale every part for unity gain at fc
    def parts(c1):
        c2 = c1 * t1 / (t2 - t1)
        c3_total = c2 * C3_RATIO
        return t2 / c1, c1, c2, t3 / c3_total, c3_total

    r1, c1, c2, r3, c3_total = parts(1.0)
    unit = Loop(Filter(r1, c1, c2, r3, c3_total), icp, kvco, n, fref)
    r1, c1, c2, r3, c3_total = parts(abs(open_loop(unit, fc, delay=False)))
    if c3_total <= cin:
        return None
    return Filter(r1, c1, c2, r3, c3_total - cin, cin)


def round_value(value, digits=2):
    exponent = math.floor(math.log10(value)) - digits + 1
    return round(value / 10 ** exponent) * 10 ** exponent


def rounded(network):
    """Two significant digits, with C3 stepped down until it stays under C2/5."""
    c2 = round_value(network.c2)
    c3 = round_value(network.c3)
    step = 10 ** (math.floor(math.log10(c3)) - 1)
    while c3 + network.cin >= C3_LIMIT * c2 and c3 > step:
        c3 = round_value(c3 - step)
    return Filter(round_value(network.r1), round_value(network.c1), c2,
                  round_value(network.r3), c3, network.cin)


# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
# The peak margin at typical is raised until the worst margin over the gain
# and passive spread meets the target. A higher peak costs C1 area, so the
# lowest peak that meets the target is kept.

@dataclass(frozen=True)
class Design:
    loop:          Loop
    exact:         Filter
    fc:            float
    margin:        float
    worst:         float
    worst_gain:    float
    worst_passive: float


def design_filter(icp, kvco, n, cin, fc=FC_TARGET, pm=PM_TARGET, fref=FREF,
                  gains=GAIN_SPREAD, passives=PASSIVE_SPREAD):
    icp = checked("icp", icp, positive=True)
    kvco = checked("kvco", kvco, positive=True)
    n = checked("n", n, positive=True)
    cin = checked("cin", cin)
    fc = checked("fc", fc, positive=True)
    pm = checked("pm", pm, positive=True)
    fref = checked("fref", fref, positive=True)

    def worst_for(peak):
        network = _network(icp, kvco, n, cin, fc, fref, math.radians(peak))
        return worst_margin(Loop(network, icp, kvco, n, fref), gains, passives)[0]

    # highest peak whose C3 still holds the ring input, since C2 shrinks as the peak rises
    low, high = 30.0, 80.0
    if _network(icp, kvco, n, cin, fc, fref, math.radians(low)) is None:
        raise ValueError(f"the ring input of {cin:.3g} F alone exceeds the C3 this loop allows")
    if _network(icp, kvco, n, cin, fc, fref, math.radians(high)) is None:
        feasible, infeasible = low, high
        for _ in range(SEARCH_LIMIT):
            middle = (feasible + infeasible) / 2
            if _network(icp, kvco, n, cin, fc, fref, math.radians(middle)) is None:
                infeasible = middle
            else:
                feasible = middle
        high = feasible
    if worst_for(high) < pm:
        raise ValueError(f"no filter of this form keeps {pm} deg over the spread "
                         f"with a ring input of {cin:.3g} F")
    for _ in range(SEARCH_LIMIT):
        middle = (low + high) / 2
        if worst_for(middle) >= pm:
            high = middle
        else:
            low = middle
        if high - low < 0.01:
            break

    # rounding can cost a fraction of a degree, so the peak is nudged up
    for _ in range(SEARCH_LIMIT):
        exact = _network(icp, kvco, n, cin, fc, fref, math.radians(high))
        if exact is None:
            break
        loop = Loop(rounded(exact), icp, kvco, n, fref)
        worst, worst_gain, worst_passive = worst_margin(loop, gains, passives)
        if worst >= pm:
            break
        high += 0.1
    if exact is None:
        raise ValueError(f"no rounded filter keeps {pm} deg over the spread "
                         f"with a ring input of {cin:.3g} F")
    return Design(loop, exact, crossover(loop), phase_margin(loop),
                  worst, worst_gain, worst_passive)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _engineering(value, unit):
    prefixes = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
                (1e-9, "n"), (1e-12, "p"), (1e-15, "f")]
    for scale, prefix in prefixes:
        if abs(value) >= scale * 0.9995:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def report(design, out=None):
    out = out or sys.stdout
    network = design.loop.filter
    rows = [
        ("R1",                 _engineering(network.r1, "Ohm"),        _engineering(design.exact.r1, "Ohm")),
        ("C1",                 _engineering(network.c1, "F"),          _engineering(design.exact.c1, "F")),
        ("C2",                 _engineering(network.c2, "F"),          _engineering(design.exact.c2, "F")),
        ("R3",                 _engineering(network.r3, "Ohm"),        _engineering(design.exact.r3, "Ohm")),
        ("C3 placed",          _engineering(network.c3, "F"),          _engineering(design.exact.c3, "F")),
        ("C3 with ring input", _engineering(network.c3_total, "F"),    _engineering(design.exact.c3_total, "F")),
        ("C3 / C2",            f"{network.c3_total / network.c2:.3f}", f"{design.exact.c3_total / design.exact.c2:.3f}"),
    ]
    print(f"{'part':<20} {'value':>12} {'unrounded':>12}", file=out)
    for name, value, exact in rows:
        print(f"{name:<20} {value:>12} {exact:>12}", file=out)
    print(file=out)
    print(f"{'fc at typical':<30} {design.fc / 1e6:8.3f} MHz", file=out)
    print(f"{'phase margin at typical':<30} {design.margin:8.2f} deg", file=out)
    print(f"{'worst phase margin':<30} {design.worst:8.2f} deg "
          f"(gain {design.worst_gain:.2f}, passives {design.worst_passive:.2f})", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.design",
                                     description="Loop filter values for the FUJOR PLL.")
    parser.add_argument("--icp", type=float, required=True, help="pump current, A")
    parser.add_argument("--kvco", type=float, required=True, help="oscillator gain, Hz/V")
    parser.add_argument("--n", type=float, required=True, help="mean divide ratio")
    parser.add_argument("--cin", type=float, required=True, help="ring control input, F")
    parser.add_argument("--fc", type=float, default=FC_TARGET, help="unity-gain frequency, Hz")
    parser.add_argument("--pm", type=float, default=PM_TARGET,
                        help="worst phase margin over the spread, deg")
    parser.add_argument("--fref", type=float, default=FREF, help="reference, Hz")
    args = parser.parse_args(argv)
    try:
        design = design_filter(args.icp, args.kvco, args.n, args.cin, args.fc, args.pm, args.fref)
    except ValueError as error:
        parser.error(str(error))
    report(design)
    if design.worst < args.pm:
        print(f"worst margin {design.worst:.2f} deg is under the {args.pm} deg target "
              "after rounding", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
