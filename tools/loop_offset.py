#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loop_offset.py    pump balance with each divider edge at the PFD
# ----------------------------------------------------------------------------

import argparse
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tools")]
import loop  # noqa: E402
from model.events import ChargeCurve, simulate_pulsed  # noqa: E402
from model.loop import Filter, Loop  # noqa: E402
from model.mash import Mash  # noqa: E402
from waves import crossings  # noqa: E402

# kit inverter run: each lag held for CYCLES_EACH cycles, the last one measured
KIT_LAGS      = (-600e-12, -400e-12, -200e-12, -100e-12, -50e-12, -25e-12, 0.0,
                 25e-12, 50e-12, 100e-12, 200e-12, 400e-12, 600e-12)
CYCLES_EACH   = 2
LEAD_CYCLES   = 2
FIRST_EDGE    = 4e-9
EDGE          = 20e-12

# divider run: the lag falls by SWEEP a cycle from START_LAG
MODULUS       = 14
SWEEP         = 10e-12
START_LAG     = 130e-12
SWEEP_CYCLES  = 26
SKIP_CYCLES   = 2
FIT_SPAN      = 150e-12

# model runs at the loop's ratio, dithered
MODEL_CYCLES  = 4000
MODEL_SKIP    = 1000


class OffsetError(Exception):
    pass


def local(nodes):
    """Held nodes of the loop deck renamed for a deck without the fujor_pll level."""
    return {node.removeprefix("xpll."): value for node, value in nodes.items()}


PFD_IDLE = local(loop.PFD_IDLE)
RING_START = {**local(loop.RING_KICK), **local(loop.DIVIDER_START)}


# ----------------------------------------------------------------------------
# Cycles of a run
# ----------------------------------------------------------------------------

def cycles_of(waves, vdd, period, skip=0):
    """(lag, charge, ref to up, div to dn) of every whole reference cycle
    after skip. The charge is the current into vcp over one period centred
    between the two edges, positive into vcp."""
    time, level = waves["time"], vdd / 2
    reference = crossings(time, waves["v(ref)"], level)
    divider = crossings(time, waves["v(div)"], level)
    up = crossings(time, waves["v(up)"], level)
    dn = crossings(time, waves["v(dn)"], level)
    current = waves["i(vlock)"]
    rows = []
    for edge in reference[skip:]:
        near = divider[np.abs(divider - edge) < period / 2]
        if len(near) != 1:
            raise OffsetError(f"the reference edge at {edge * 1e9:.3f} ns has {len(near)} divider edges "
                              "within half a period")
        centre = (edge + near[0]) / 2
        if centre + period / 2 > time[-1]:
            break
        inside = (time > centre - period / 2) & (time < centre + period / 2)
        grid = np.concatenate(([centre - period / 2], time[inside], [centre + period / 2]))
        charge = float(np.trapezoid(np.interp(grid, time, current), grid))
        rise_up, rise_dn = up[up > edge - EDGE], dn[dn > near[0] - EDGE]
        if not len(rise_up) or not len(rise_dn):
            raise OffsetError(f"no PFD pulse follows the edges at {edge * 1e9:.3f} ns")
        rows.append((near[0] - edge, charge, rise_up[0] - edge, rise_dn[0] - near[0]))
    if not rows:
        raise OffsetError("the run holds no whole reference cycle")
    return np.array(rows)


def zero_of_line(rows, span=FIT_SPAN):
    """Lag at which a straight line through the cycles within span of zero
    gives no net charge, and its slope in A."""
    inside = rows[np.abs(rows[:, 0]) < span]
    if len(inside) < 3 or np.ptp(inside[:, 0]) < span / 2:
        raise OffsetError(f"{len(inside)} cycles within {span * 1e12:.0f} ps of zero lag, too few to fit")
    slope, offset = np.polyfit(inside[:, 0], inside[:, 1], 1)
    if slope <= 0:
        raise OffsetError(f"the charge falls as the divider comes later ({slope:.3g} A)")
    return float(-offset / slope), float(slope)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def inverted(edges, vdd, period):
    """Source for a kit inverter whose output rises at each edge and falls
    half a period later."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0),
                   (edge + period / 2 - EDGE / 2, 0.0), (edge + period / 2 + EDGE / 2, vdd)]
    return "pwl(" + " ".join(f"{moment:.12g} {level:.4g}" for moment, level in points) + ")"


def simulate(corner, name, text, stop):
    loop.simulate(corner, name, text, stop, data=f"{name}.dat")
    return loop.wrdata.read_named(corner.folder / f"{name}.dat", error=OffsetError, merged=True)


def kit_run(corner, vlock):
    """Charge curve with kit inverter edges at both PFD inputs."""
    lags = [0.0] * LEAD_CYCLES + [lag for lag in KIT_LAGS for _ in range(CYCLES_EACH)]
    period = loop.REFERENCE_S
    reference = [FIRST_EDGE + index * period for index in range(len(lags))]
    divider = [edge + lag for edge, lag in zip(reference, lags)]
    stop = FIRST_EDGE + len(lags) * period
    text = loop.render("offset_kit.sp", name="kit", header=corner.header, netlist=corner.netlist,
                       reference=inverted(reference, corner.vdd, period), divider=inverted(divider, corner.vdd, period),
                       vlock=f"{vlock:.6f}", presets=loop.ic_lines(PFD_IDLE), step=f"{corner.step:.4g}",
                       stop=f"{stop:.9g}")
    rows = cycles_of(simulate(corner, "kit", text, stop), corner.vdd, period)
    if len(rows) != len(lags):
        raise OffsetError(f"the kit run gave {len(rows)} cycles of {len(lags)}")
    kept = rows[LEAD_CYCLES + CYCLES_EACH - 1::CYCLES_EACH]
    return rows, ChargeCurve([(lag, charge) for lag, charge, *_ in kept])


def divider_deck(corner, setup, name, reference, stop):
    return loop.render("offset_divider.sp", name=name, header=corner.header, netlist=corner.netlist,
                       divider_chain=loop.DIVIDER, reference=reference, vlock=f"{setup['vctrl']:.6f}",
                       bands=loop.band_ties(setup["band"]), ties=loop.modulus_ties(MODULUS),
                       presets=loop.ic_lines({**RING_START, **PFD_IDLE}), step=f"{corner.step:.4g}",
                       stop=f"{stop:.9g}")


def divider_run(corner, setup):
    """Cycles with the transistor divider at the PFD's div input. A first run
    with no reference edge gives the first divider edge."""
    waves = simulate(corner, "divider_probe", divider_deck(corner, setup, "divider_probe", f"{corner.vdd}",
                                                           loop.PROBE_STOP), loop.PROBE_STOP)
    edges = crossings(waves["time"], waves["v(div)"], corner.vdd / 2)
    edges = edges[edges > loop.PROBE_AFTER]
    if not len(edges):
        raise OffsetError(f"the divider gave no edge after {loop.PROBE_AFTER * 1e9:g} ns with no reference")
    period = MODULUS / loop.TARGET_HZ + SWEEP
    first = edges[0] - START_LAG - loop.REFERENCE_DELAY
    stop = first + SWEEP_CYCLES * period
    source = f"pulse({corner.vdd} 0 {first:.9g} {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.9g} {period:.9g})"
    waves = simulate(corner, "divider", divider_deck(corner, setup, "divider", source, stop), stop)
    return cycles_of(waves, corner.vdd, period, SKIP_CYCLES)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def shifted(curve, shift):
    return ChargeCurve([(lag + shift, charge) for lag, charge in zip(curve.lags, curve.charges)])


def model_offset(curve, parts, kvco, vlock, reset_delay, cin):
    """Mean lag of the model in lock at L = 14, K = 128, dithered, with the
    charge curve, after MODEL_SKIP cycles."""
    model = Loop(Filter(cin=cin, **parts), icp=curve.gain(), kvco=kvco, n=loop.RATIO, fref=loop.REFERENCE_HZ,
                 reset_delay=reset_delay)
    mash = Mash(14, 128, 1)
    try:
        run = simulate_pulsed(model, MODEL_CYCLES, mash.step, curve, Fraction(256 * 14 + 128, 256), vctrl=vlock)
    except ValueError as error:
        raise OffsetError(f"model run: {error}") from None
    return float(np.mean(run.phase_error[MODEL_SKIP:]))


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def page(corner, setup, figures):
    rows = "\n".join(f"| {label} | {figures[key + '_zero'] * 1e12:.2f} | {figures[key + '_gain'] * 1e6:.2f} | "
                     f"{figures[key + '_up'] * 1e12:.2f} | {figures[key + '_dn'] * 1e12:.2f} | "
                     f"{figures[key + '_model'] * 1e12:.2f} |"
                     for key, label in (("kit", "kit inverter, 100 ohm"), ("divider", "fujor_divider output")))
    return f"""# Loop static offset

This page is written by `make loop-offset` (tools/loop_offset.py) and is not edited by hand.

## 1. Runs

Both runs hold vcp at the loop's lock point at {corner.name} (band {setup['band']:05b}, vctrl
{setup['vctrl']:.4f} V, schematic, pre-layout) and measure the net charge that fujor_pfd and fujor_pump
deliver into vcp in each reference cycle against the lag, the divider edge less the reference edge at half
the supply. Both run at the loop bench's step cap of {corner.step * 1e12:.0f} ps. In the first run both
PFD inputs come from kit inverters, as in the model bench's charge curve, over lags of
{KIT_LAGS[0] * 1e12:.0f} to {KIT_LAGS[-1] * 1e12:.0f} ps. In the second the ring runs at the lock point with
vctrl held, the divider counts {MODULUS} with the loop deck's loads on div and mclk, and its output drives the
PFD's div input, while the reference period is {SWEEP * 1e12:.0f} ps longer than the divider's so that the lag
falls across zero. The zero of the second run comes from a straight line through its cycles within
{FIT_SPAN * 1e12:.0f} ps of zero lag.

The model column is the mean lag of the event-driven model in lock at L = 14, K = 128, dithered, over
{MODEL_CYCLES - MODEL_SKIP} cycles after {MODEL_SKIP}, with the first run's charge curve, and with that curve
moved by the difference of the two zeros for the second run.

| Divider edge at the PFD | Zero lag (ps) | Charge gain (uA) | ref to up (ps) | div to dn (ps) | Model mean lag (ps) |
|---|---|---|---|---|---|
{rows}

The dn output rises {(figures['divider_dn'] - figures['kit_dn']) * 1e12:.1f} ps later after the divider's own
edge than after a kit inverter edge, and the zero moves by {(figures['divider_zero'] - figures['kit_zero']) * 1e12:.1f} ps.
The CPU time of the whole record, the ring runs for the lock point included, was {loop.own_cpu():.0f} s.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Pump balance with each divider edge at the PFD.")
    parser.add_argument("--record", required=True, help="page to write")
    options = parser.parse_args(argv)
    try:
        corner = loop.Corner.from_environment()
        setup = loop.lock_point(corner)
        kit_rows, curve = kit_run(corner, setup["vctrl"])
        rows = divider_run(corner, setup)
        blocks, parts = loop.block_figures(corner, setup["band"], setup["vctrl"])
        figures = {"kit_zero": curve.zero_lag(), "kit_gain": curve.gain()}
        figures["divider_zero"], figures["divider_gain"] = zero_of_line(rows)
        for key, found in (("kit", kit_rows), ("divider", rows)):
            figures[f"{key}_up"], figures[f"{key}_dn"] = float(np.mean(found[:, 2])), float(np.mean(found[:, 3]))
        moved = shifted(curve, figures["divider_zero"] - figures["kit_zero"])
        for key, model_curve in (("kit", curve), ("divider", moved)):
            figures[f"{key}_model"] = model_offset(model_curve, parts, setup["kvco"], setup["vctrl"],
                                                   blocks["reset_delay"], blocks["cin"])
    except (loop.BenchError, OffsetError) as error:
        sys.exit(f"loop_offset.py: {error}")
    Path(options.record).write_text(page(corner, setup, figures))
    for name, value in figures.items():
        scale = 1e6 if name.endswith("_gain") else 1e12
        print(f"{name}_{'ua' if scale == 1e6 else 'ps'} = {value * scale:.4g}")
    print(f"cpu_s = {loop.own_cpu():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
