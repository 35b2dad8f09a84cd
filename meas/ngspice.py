import re
import subprocess
from pathlib import Path

from .waveform import MeasureError

# A line of ngspice's output that reports a failed run, though ngspice may still exit with 0.
FAILURE = re.compile(r"error|timestep too small|singular", re.IGNORECASE)


def run_batch(folder, deck, outputs, minutes, env=None, stale=()):
    """Run 'ngspice -b deck' in folder and keep its output in the deck's .log beside it.

    outputs and stale are removed first; the run fails on a time-out, a non-zero exit, a line that
    reports a failure, or an output that it did not write.
    """
    folder = Path(folder)
    for name in [*outputs, *stale]:
        (folder / name).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=env)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{folder.name}/{deck} ran longer than {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / (Path(deck).stem + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{folder.name}/{deck} failed (exit {done.returncode}): {' | '.join(errors[:3])}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"{folder.name}/{deck} wrote no {', '.join(missing)}")
