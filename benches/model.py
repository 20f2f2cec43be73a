#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py    loop model figures from the corner's block figures
# ----------------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model.corner import (check_figures, corner_filter, filter_from_netlist, nominal_point,  # noqa: E402
                          read_figures, spur_runs, worst_phase_margin, worst_spur_of, worst_window)
from model.tracking import TRACKED  # noqa: E402

LOCK_TARGETS  = ((12, 205), (14, 102), (16, 0))
NOISE_CORNERS = ("tt",)
NOISE_K       = 3
PLANT_KEYS    = ("icp_up", "icp_down", "reset_delay", "vmid", "cin")


class BenchError(Exception):
    pass


def environment(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set; the bench runs under signoff")
    return value


def scale(name):
    try:
        return float(environment(name))
    except ValueError:
        raise BenchError(f"SIGNOFF_{name} is not a number") from None


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------
# measure() simulates every block at the corner in the run folder, and
# nothing is kept between runs.

def measured_figures(folder, vdd, corner):
    """Block figures, and the noise figures at the corner of the jitter row (else None)."""
    try:
        import blocks
    except ImportError as error:
        raise BenchError(f"benches/blocks.py cannot be imported: {error}") from None
    with_noise = corner["corner"] in NOISE_CORNERS
    try:
        raw = blocks.measure(folder, environment("HEADER"), environment("NETLIST"), vdd, corner, with_noise=with_noise)
    except blocks.BlockError as error:
        raise BenchError(f"block measurement: {error}") from None
    return check_figures(raw), raw.get("noise")


# ----------------------------------------------------------------------------
# Jitter
# ----------------------------------------------------------------------------
# An estimate from the ring's kick sensitivity and the devices' .noise at
# their bias points, since ngspice devices are silent in a transient.

def jitter_estimate(measured, figures, network, runs, temperature, folder, steps=None):
    from model.corner import loop_at
    from model.noise import estimate, on_fraction, sensitivity
    isf_run, ring = measured["isf"], measured["ring"]
    phases = sorted({round(phase, 9) for _, phase, *_ in next(iter(ring["sources"].values()))})
    isf = sensitivity(isf_run["kicks"], phases, ring["capacitance"], isf_run["swing"])
    loop, _, _ = loop_at(figures, network, measured["band"], measured["vctrl"])
    run = runs[NOISE_K]
    span = max(abs(run.lag_ps[0]), abs(run.lag_ps[1])) * 1e-12
    fraction = on_fraction(figures.reset_delay, span)
    trains = None if steps is None else tracking_trains(loop, steps, measured["frequency"])
    result = estimate(loop, isf, ring["sources"], ring["frequencies"], measured["pump"], fraction,
                      measured["buffer"], measured["frequencies"], temperature, (run.phase, run.rate),
                      measured["frequency"], tracking=None if trains is None else trains[("fast", TRACKED)])
    write_phase_noise(folder / "phase_noise.txt", result)
    (folder / "noise_figures.json").write_text(json.dumps(measured))
    return result, isf, fraction, trains


# ----------------------------------------------------------------------------
# Tracking steps
# ----------------------------------------------------------------------------
# The trim's step is measured on the ring at the noise point, from mid-code
# to one code up with hold asserted, and reaches the ring through the fixed
# branch's Rfilter*Cfilter. Trains of steps at the tracker's fast and slow
# intervals are printed, and the one-way train at the fast rate enters the
# total (model.tracking gives the reason).

TRIM_CODES = (64, 65)


def trim_step(folder, vdd, band, vctrl, rscale, cscale):
    """(step as a fraction of the frequency, filter time constant in s) at the noise point."""
    from model.tracking import fixed_branch_tau
    import tracking
    header, netlist = Path(environment("HEADER")), Path(environment("NETLIST"))
    try:
        rows = tracking.trim_run(folder, header, netlist, vdd, band, TRIM_CODES, (vctrl,), "trim_step")
        tau = fixed_branch_tau(netlist, rscale, cscale)
    except (tracking.TrackingError, ValueError) as error:
        raise BenchError(f"trim step: {error}") from None
    (_, low), (_, high) = rows[TRIM_CODES[0]][0], rows[TRIM_CODES[1]][0]
    return high / low - 1, tau


def tracking_trains(loop, steps, carrier):
    """{(rate, pattern): phase variance in rad^2} of trains of the trim's steps."""
    from model.tracking import PATTERNS, step_intervals, train_variance
    fraction, tau = steps
    return {(rate, name): train_variance(loop, fraction * carrier, tau, cycles * loop.tref, pattern)
            for rate, cycles in step_intervals().items() for name, pattern in PATTERNS.items()}


def write_phase_noise(path, result):
    from model.noise import SOURCES, dbc
    names = [name for name in SOURCES if name in result.density and name != "tracking"]
    lines = ["# Output phase noise by source, L(f) in dBc/Hz, an estimate from the model bench",
             f"# jitter_ps = {result.jitter() * 1e12:.3f}"]
    if "tracking" in result.variance:
        lines.append(f"# jitter_tracking_ps = {result.jitter('tracking') * 1e12:.3f}, lines of the trim's steps "
                     f"held in the total but not in these densities")
    lines.append("# offset_hz  " + "  ".join(names + ["total"]))
    columns = [dbc(result.density[name]) for name in names] + [dbc(result.total)]
    for index, offset in enumerate(result.frequency):
        lines.append(f"{offset:.6e}  " + "  ".join(f"{column[index]:.3f}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def show_trains(trains, steps, carrier):
    from model.noise import jitter_seconds
    from model.tracking import step_intervals
    show("tracking_step_pct", steps[0] * 100, 4)
    show("tracking_tau_us", steps[1] * 1e6, 3)
    for rate, cycles in step_intervals().items():
        show(f"tracking_{rate}_interval", cycles, 0)
    for (rate, pattern), variance in trains.items():
        show(f"jitter_tracking_{rate}_{pattern}_ps", jitter_seconds(variance, carrier) * 1e12, 3)


def show_jitter(result, isf, fraction, measured):
    from model.noise import SOURCES, dbc
    isf_run = measured["isf"]
    show("jitter_ps", result.jitter() * 1e12, 3)
    for name in SOURCES + ("tracking",):
        if name in result.variance:
            show(f"jitter_{name}_ps", result.jitter(name) * 1e12, 3)
    show("noise_band", measured["band"], 0)
    show("noise_vctrl_v", measured["vctrl"], 4)
    show("noise_ghz", measured["frequency"] / 1e9, 4)
    show("kick_fc", isf_run["kick_charge"] * 1e15, 3)
    show("kick_shift_max_mrad", isf_run["shift_max_rad"] * 1e3, 2)
    show("kick_linearity_pct", isf_run["linearity_pct"], 2)
    show("kick_rms_ratio", isf_run["rms_ratio"], 4)
    show("q_max_fc", float(np.mean(isf.q_max)) * 1e15, 3)
    show("gamma_rms", float(np.mean(isf.gamma_rms)), 4)
    show("gamma_dc", float(np.mean(isf.gamma_dc)), 4)
    show("pump_on_fraction", fraction, 4)
    ring = result.density["ring"]
    show("pn_1mhz_dbc", float(np.interp(6, np.log10(result.frequency), dbc(result.total))), 2)
    show("pn_ring_100mhz_dbc", float(dbc(ring[-1])), 2)


# ----------------------------------------------------------------------------
# Lock time
# ----------------------------------------------------------------------------

def lock_times(figures, vdd, rscale, cscale, folder, corner):
    from model.logic_loop import hold_file, lock_time_us
    plant = {key: getattr(figures, key) for key in PLANT_KEYS}
    plant.update(vdd=vdd, rscale=rscale, cscale=cscale)
    table = {band: list(rows) for band, rows in figures.tuning.points.items()}
    hold = hold_file(corner)
    times = {}
    for L, K in LOCK_TARGETS:
        times[(L, K)] = lock_time_us(table, L, K, 1, figures=plant, root=ROOT, work=folder.resolve() / "logic",
                                     hold=hold)
    return times


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop model figures at one corner.")
    parser.add_argument("--figures", help="block figures file (TOML) in place of the block measurement")
    arguments = parser.parse_args(argv)

    start = cpu_seconds()
    try:
        folder = Path(environment("DIR"))
        netlist = Path(environment("NETLIST"))
        rscale, cscale = scale("RSCALE"), scale("CSCALE")
        wirescale = float(environment("WIRESCALE", "1"))
        vdd = scale("VDD")
        if not netlist.is_file():
            raise BenchError(f"netlist {netlist} does not exist")
        nominal, wire_cin = filter_from_netlist(netlist.read_text(), wirescale=wirescale)

        if arguments.figures:
            figures, noise = read_figures(arguments.figures), None
        else:
            corner = {"corner": environment("CORNER", ""), "rscale": rscale, "cscale": cscale,
                      "wirescale": wirescale}
            figures, noise = measured_figures(folder, vdd, corner)
        print(f"# block figures in {cpu_seconds() - start:.1f} s of CPU", file=sys.stderr)
        network = corner_filter(nominal, wire_cin, figures, rscale, cscale)

        # figures used
        here = nominal_point(figures, network)
        show("icp_ua", figures.icp * 1e6, 3)
        show("icp_up_ua", figures.icp_up * 1e6, 3)
        show("icp_down_ua", figures.icp_down * 1e6, 3)
        show("charge_gain_ua", figures.charge.gain() * 1e6, 3)
        show("static_lag_ps", figures.charge.zero_lag() * 1e12, 2)
        show("reset_delay_ps", figures.reset_delay * 1e12, 2)
        show("vmid_v", figures.vmid, 4)
        show("kvco_mhz_per_v", here.kvco / 1e6, 1)
        show("band_3625", here.band, 0)
        show("vctrl_3625_v", here.vctrl, 4)

        # linear loop
        worst = worst_phase_margin(figures, network)
        show("pm_deg", worst.margin, 2)
        show("pm_band", worst.band, 0)
        show("pm_vctrl_v", worst.vctrl, 4)
        show("pm_ghz", worst.frequency / 1e9, 4)
        show("bw_mhz", here.fc / 1e6, 4)
        show("pm_3625_deg", here.margin, 2)

        # band search over the range
        window = worst_window(figures)
        show("window_margin_mv", window.margin_mv, 2)
        show("window_ratio", float(window.ratio), 5)
        show("window_band", window.band, 0)

        # fractional spurs
        runs = spur_runs(figures, network)
        for K, run in runs.items():
            show(f"frac_spur_k{K}_dbc", run.spur.dbc, 2)
            show(f"frac_spur_k{K}_offset_khz", run.spur.offset / 1e3, 1)
            show(f"frac_spur_k{K}_line", int(run.spur.line), 0)
            show(f"frac_spur_k{K}_lag_min_ps", run.lag_ps[0], 1)
            show(f"frac_spur_k{K}_lag_max_ps", run.lag_ps[1], 1)
        show("frac_spur_dbc", worst_spur_of(runs).dbc, 2)
        print(f"# linear loop, window and spur runs done at {cpu_seconds() - start:.1f} s of CPU", file=sys.stderr)

        # jitter estimate
        if noise is not None and "error" in noise:
            print(f"model.py: jitter not estimated: {noise['error']}", file=sys.stderr)
        elif noise is not None:
            try:
                temperature = scale("TEMP") + 273.15
                steps = trim_step(folder, vdd, noise["band"], noise["vctrl"], rscale, cscale)
                result, isf, fraction, trains = jitter_estimate(noise, figures, network, runs, temperature, folder,
                                                                steps)
            except (BenchError, ValueError, KeyError, TypeError, IndexError) as error:
                traceback.print_exc()
                print(f"model.py: jitter not estimated: {error}", file=sys.stderr)
            else:
                show_jitter(result, isf, fraction, noise)
                show_trains(trains, steps, noise["frequency"])
    except (BenchError, ValueError, RuntimeError) as error:
        sys.exit(f"model.py: {error}")

    # A lock run that cannot be made leaves lock_us unprinted, so its row fails
    # as not measured. The exit stays 0 because a non-zero exit would void the
    # figures above, which do not depend on the logic.
    try:
        times = lock_times(figures, vdd, rscale, cscale, folder, environment("CORNER", ""))
    except Exception as error:
        traceback.print_exc()
        print(f"model.py: lock time not measured: {error}", file=sys.stderr)
        return
    for (L, K), value in times.items():
        show(f"lock_us_{L}_{K}", value, 3)
    show("lock_us", max(times.values()), 3)
    print(f"# done in {cpu_seconds() - start:.1f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    main()
