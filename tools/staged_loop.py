#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# staged_loop.py    loop runs with blocks swapped in one at a time
# ----------------------------------------------------------------------------
"""Close the loop deck of benches/loop.sp with behavioural stand-ins for some
blocks, at the typical corner, and judge lock from each run's waveforms."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# Stand-ins in the order in which their blocks are swapped for transistors.
# The divider has no stand-in: Icarus's runtime loads once in an ngspice
# process, and the modulator already holds it.
SWAPS = [("fujor_pump", "model_pump"), ("fujor_pfd", "model_pfd"), ("fujor_ring", "model_ring")]
ALWAYS = ["fujor_bias", "fujor_filter", "fujor_outbuf", "fujor_div23"]

HEADER = """* staged loop, stage {stage}: behavioural {behavioural}
.include {models}
.option method=trap
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wirescale=1 vtsigma=0.015
.param icp={icp} f_centre={f_centre} kvco={kvco} v_centre={v_centre}
.include {kit}
"""


def kit_cells(folder):
    """The kit's cell netlists with devices named and sized for the OSDI models."""
    text = (PDK / "netlist" / "asap7sc7p5t_28_R.sp").read_text()
    text = re.sub(r"(?im)^m(\S+)", r"NM\1", text)
    text = re.sub(r"(?im)^(NM\S+.*?)\s+w=\S+", r"\1", text)
    path = folder / "kit.sp"
    path.write_text(text)
    return path


def staged_top(stage):
    """fujor_pll with the blocks not yet swapped replaced by their stand-ins."""
    text = (ROOT / "spice" / "fujor_pll.sp").read_text()
    text = text.replace(".include fujor_divider.sp", f".include {ROOT / 'spice' / 'fujor_divider.sp'}")
    for cell, model in SWAPS[stage:]:
        text = re.sub(rf"\b{cell}\b(?=\s*$)", model, text, flags=re.M)
    return text


def deck(stage, folder, options):
    behavioural = ", ".join(model for _, model in SWAPS[stage:]) or "none"
    parts = [HEADER.format(stage=stage, behavioural=behavioural, models=PDK / "models/ngspice/7nm_TT.pm",
                           kit=kit_cells(folder), icp=options.icp, f_centre=options.f_centre,
                           kvco=options.kvco, v_centre=options.v_centre)]
    for cell in ALWAYS + [cell for cell, _ in SWAPS[:stage]]:
        netlist = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not netlist.is_file():
            raise SystemExit(f"staged_loop: {netlist} is missing: run make netlists")
        parts.append(f".include {netlist}")
    parts.append(f".include {ROOT / 'benches' / 'staged' / 'blocks.sp'}")
    (folder / "top.sp").write_text(staged_top(stage))

    # the bench itself, with its includes pointed here
    body = (ROOT / "benches" / "loop.sp").read_text().split("\n", 1)[1]
    body = body.replace(".include ../spice/fujor_pll.sp", f".include {folder / 'top.sp'}")
    body = body.replace(".include cosim/modulator.sp", f".include {ROOT / 'benches' / 'cosim' / 'modulator.sp'}")
    body = re.sub(r"(?m)^\.param tstop\s*=.*$", f".param tstop = {options.tstop}", body)
    return "\n".join(parts) + "\n" + body


def run_stage(stage, options):
    folder = ROOT / "build" / "staged" / f"stage{stage}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset norefvalue\nosdi {PDK / 'models/osdi/bsimcmg.osdi'}\n")
    (folder / "loop.sp").write_text(deck(stage, folder, options))
    start = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - start
    if done.returncode != 0 or not (folder / "loop.dat").is_file():
        raise SystemExit(f"staged_loop: stage {stage} failed, see {folder / 'run.log'}")
    judged = subprocess.run([sys.executable, str(ROOT / "tools" / "lockjudge.py"), str(folder / "loop.dat"), "--vdd", "0.7"],
                            capture_output=True, text=True)
    if judged.returncode != 0:
        raise SystemExit(f"staged_loop: stage {stage}: {judged.stderr.strip()}")
    figures = dict(line.split(" = ") for line in judged.stdout.strip().split("\n"))
    figures["cpu_s"] = f"{cpu:.0f}"
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--stages", default="0,1,2,3", help="stages to run, 0 = every block behavioural")
    parser.add_argument("--tstop", default="400n")
    parser.add_argument("--icp", default="40u")
    parser.add_argument("--f-centre", default="3.625e9", help="stand-in oscillator at v_centre, Hz")
    parser.add_argument("--kvco", default="1.0e9", help="stand-in oscillator gain, Hz/V")
    parser.add_argument("--v-centre", default="0.33")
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
