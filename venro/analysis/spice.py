import os
import re
import shutil
import subprocess
import tempfile
from contextlib import contextmanager
from pathlib import Path

SPICEINIT = "set num_threads=1\n"
ERROR = re.compile(r"(?im)^.*\b(error|fatal|warning)\b.*$|no such (variable|vector)|unable to open|could not find")


@contextmanager
def batch(deck, include, purpose, kind, title, folder=None):
    """Runs deck in ngspice batch mode in a run folder of its own, with include written beside it as run.inc.

    Yields the run folder and ngspice's standard output; the folder is removed afterwards."""
    program = shutil.which("ngspice")
    if not program:
        raise RuntimeError(f"ngspice is not on PATH, so the {purpose} cannot run")
    deck = Path(deck)
    if not deck.is_file():
        raise RuntimeError(f"no {kind} deck at {deck}")

    with tempfile.TemporaryDirectory(prefix=f"{deck.stem}_", dir=folder) as run:
        run = Path(run)
        (run / ".spiceinit").write_text(SPICEINIT)
        (run / "run.inc").write_text(include)
        shutil.copy(deck, run / deck.name)
        done = subprocess.run([program, "-b", deck.name], cwd=run, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(run)})
        errors = [match.group(0).strip() for match in ERROR.finditer(done.stdout + done.stderr)]
        if done.returncode != 0 or errors:
            raise RuntimeError(f"ngspice failed on the {title} deck (exit {done.returncode}): {errors[:3]}")
        yield run, done.stdout
