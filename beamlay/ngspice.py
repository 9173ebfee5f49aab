"""One ngspice run in a folder of its own, with the kit's .spiceinit beside the deck."""

import os
import shutil
import subprocess
from pathlib import Path

from beamlay import tech


class NgspiceError(Exception):
    """ngspice missing, failed or past its time-out."""


def run(folder, deck, text=None, log="ngspice.log", timeout=None):
    """Runs deck in folder on one thread, first writing text into it when given, and returns the run's
    standard output. Its output and errors go to log in the same folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        kit = tech.kit_root()
    except RuntimeError as error:
        raise NgspiceError(str(error)) from None
    if shutil.which("ngspice") is None:
        raise NgspiceError("ngspice is not on PATH")
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", folder)
    if text is not None:
        (folder / deck).write_text(text)

    # one thread, from the deck's num_threads and from OpenMP itself
    environment = dict(os.environ, PDK=tech.KIT, OMP_NUM_THREADS="1")
    log = folder / log
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise NgspiceError(f"ngspice took longer than {timeout} s in {folder}") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise NgspiceError(f"ngspice exited with {done.returncode}, see {log}")
    return done.stdout
