#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# staged_loop.py    loop runs with blocks swapped in one at a time
# ----------------------------------------------------------------------------
"""Close the loop deck of benches/loop.py with behavioural stand-ins for some
blocks, at the typical corner, and judge lock from each run's waveforms."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
import settle  # noqa: E402

# Stand-ins in the order in which their blocks are swapped for transistors.
# The divider has no stand-in: Icarus's runtime loads once in an ngspice
# process, and the modulator already holds it.
SWAPS = [("fujor_pump", "model_pump"), ("fujor_pfd", "model_pfd"), ("fujor_ring", "model_ring")]
ALWAYS = ["fujor_bias", "fujor_trim", "fujor_window", "fujor_filter", "fujor_outbuf", "fujor_div23"]

HEADER = """* staged loop, stage {stage}: behavioural {behavioural}
.include {models}
.option method=trap
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wirescale=1 vtsigma=0.015
.param icp={icp} f_centre={f_centre} kvco={kvco} v_centre={v_centre}
"""


def kit_cells(folder):
    """The kit's cell netlists with devices named and sized for the OSDI models."""
    text = (PDK / "netlist" / "asap7sc7p5t_28_R.sp").read_text()
    text = re.sub(r"(?im)^m(\S+)", r"NM\1", text)
    text = re.sub(r"(?im)^(NM\S+.*?)\s+w=\S+", r"\1", text)
    path = folder / "kit.sp"
    path.write_text(text)
    return path


def staged_top(stage, folder):
    """fujor_pll with the blocks not yet swapped replaced by their stand-ins."""
    text = (ROOT / "spice" / "fujor_pll.sp").read_text()
    text = text.replace(".include fujor_divider.sp", f".include {ROOT / 'spice' / 'fujor_divider.sp'}")
    for cell, model in SWAPS[stage:]:
        text = re.sub(rf"\b{cell}\b(?=\s*$)", model, text, flags=re.M)
    path = folder / "top.sp"
    path.write_text(text)
    return path


def corner(stage, folder, options, v_centre):
    """A tt corner whose header and netlist hold the kit, the leaf cells and the stand-ins."""
    behavioural = ", ".join(model for _, model in SWAPS[stage:]) or "none"
    header = folder / "header.sp"
    header.write_text(HEADER.format(stage=stage, behavioural=behavioural, models=PDK / "models/ngspice/7nm_TT.pm",
                                    icp=options.icp, f_centre=options.f_centre, kvco=options.kvco,
                                    v_centre=v_centre))
    parts = [f".include {kit_cells(folder)}"]
    for cell in ALWAYS + [cell for cell, _ in SWAPS]:
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not netlist.is_file():
            raise SystemExit(f"staged_loop: {netlist} is missing: run make netlists")
        parts.append(f".include {netlist}")
    parts.append(f".include {ROOT / 'benches' / 'staged' / 'blocks.sp'}")
    netlist = folder / "cells.sp"
    netlist.write_text("\n".join(parts) + "\n")
    return loop.Corner(name="tt", vdd=0.7, rscale=1.0, header=header, netlist=netlist, folder=folder)


def held(stage, presets):
    """Held nodes of the loop deck that the stage's blocks still have. A
    stand-in has none of the internal nodes of the block it replaces."""
    gone = tuple(f"xpll.{instance}." for cell, instance in (("fujor_pfd", "xpfd"), ("fujor_ring", "xring"))
                 if cell in [swapped for swapped, _ in SWAPS[stage:]])
    return {node: value for node, value in presets.items() if not node.startswith(gone)}


def slow_mode(options):
    """Time constant of the slowest mode with the stand-ins' pump current and gain, for the judge."""
    parts = settle.filter_parts(ROOT / "build" / "netlist" / "fujor_filter.spice", 1.0, 1.0)
    current = settle.spice_number(options.icp)
    figures = {"icp_up": current, "icp_down": current, "reset_delay": 50e-12, "cin": 0.0}
    return settle.slow_mode(figures, parts, float(options.kvco))


def run_stage(stage, options):
    folder = ROOT / "build" / "staged" / f"stage{stage}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset norefvalue\nosdi {PDK / 'models/osdi/bsimcmg.osdi'}\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    try:
        # lock point of the transistor ring; the stand-in oscillator is centred on it
        setup = loop.prepare(corner(stage, folder, options, options.v_centre))
        place = corner(stage, folder, options, setup["vctrl"])
        deck = loop.render("loop.sp", name="loop", header=place.header, netlist=place.netlist,
                           pll=staged_top(stage, folder), modulator=loop.cosim_model(place),
                           bands=loop.band_ties(setup["band"]), presets=loop.ic_lines(held(stage, setup["presets"])),
                           tfirst=f"{setup['tfirst']:.6g}", tstop=options.tstop, step="4p")
        cpu = loop.simulate(place, "loop", deck, float(options.tstop.rstrip("n")) * 1e-9, data="loop.dat")
    except loop.BenchError as error:
        raise SystemExit(f"staged_loop: stage {stage}: {error}") from None
    try:
        tau = slow_mode(options)
    except settle.SettleError as error:
        raise SystemExit(f"staged_loop: stage {stage}: {error}") from None
    judged = subprocess.run([sys.executable, str(ROOT / "tools" / "lockjudge.py"), str(folder / "loop.dat"), "--vdd", "0.7",
                             "--tau", repr(tau)], capture_output=True, text=True)
    if judged.returncode != 0:
        raise SystemExit(f"staged_loop: stage {stage}: {judged.stderr.strip()}")
    figures = dict(line.split(" = ") for line in judged.stdout.strip().split("\n"))
    figures["cpu_s"] = f"{cpu:.0f}"
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--stages", default="0,1,2,3", help="stages to run, 0 = every block behavioural")
    parser.add_argument("--tstop", default="480n")
    parser.add_argument("--icp", default="40u")
    parser.add_argument("--f-centre", default="3.625e9", help="stand-in oscillator at v_centre, Hz")
    parser.add_argument("--kvco", default="1.0e9", help="stand-in oscillator gain, Hz/V")
    parser.add_argument("--v-centre", default="0.33", help="stand-in oscillator centre before the lock point is found")
    parser.add_argument("--record", help="append a table row for each stage to this file")
    options = parser.parse_args(argv)
    failed = False
    for stage in map(int, options.stages.split(",")):
        behavioural = ", ".join(model for _, model in SWAPS[stage:]) or "none"
        try:
            figures = run_stage(stage, options)
        except SystemExit as error:
            # A failed stage is recorded too, with the reason in place of figures.
            failed = True
            line = f"| {stage} | {behavioural} | failed: {str(error).replace('staged_loop: ', '')} |||||||"
        else:
            line = f"| {stage} | {behavioural} | " + " | ".join(figures.get(key, "") for key in
                                                                ("locked", "initial_error_ps", "final_error_ps", "max_pulse_ps",
                                                                 "count_errors", "slips", "cpu_s")) + " |"
        print(line, flush=True)
        if options.record:
            with open(options.record, "a") as stream:
                stream.write(line + "\n")
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    main()
