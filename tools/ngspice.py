# ----------------------------------------------------------------------------
# ngspice.py    one ngspice batch run of a bench deck
# ----------------------------------------------------------------------------

import re
import resource
import subprocess
from pathlib import Path

# An aborted ngspice run can exit with code 0, so its log is read for these.
TROUBLE = re.compile(r"^\s*Error|could not be simulated|aborted|Timestep too small")


def child_seconds():
    """CPU time of the ended child processes, s."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_batch(folder, name, text, error=RuntimeError):
    """Write name.sp in folder, run it in ngspice batch mode there and write
    its output to name.log. A non-zero exit or a trouble line raises error.
    Returns the output and the CPU seconds of the run."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    start = child_seconds()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    seconds = child_seconds() - start
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    trouble = [line for line in output.splitlines() if TROUBLE.search(line)]
    if done.returncode or trouble:
        raise error(f"ngspice failed on {deck}: {(trouble or ['exit code %d' % done.returncode])[0].strip()}")
    return output, seconds
