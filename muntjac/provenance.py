"""Which sources made a record."""

import hashlib
import subprocess
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent
# the modules whose code makes the error model's and the noise estimate's figures
SOURCES = ("circuit.py", "measure.py", "model.py", "noise.py", "ratios.py", "response.py", "scnet.py", "settle.py")


def digest(folder=PACKAGE):
    """sha256 over SOURCES as they are in folder, each name then its bytes."""
    total = hashlib.sha256()
    for name in SOURCES:
        total.update(name.encode() + b"\0" + (Path(folder) / name).read_bytes())
    return total.hexdigest()


def record(folder=PACKAGE):
    """{commit, changed, digest} of the sources: the git commit checked out (or 'unknown' outside a
    clone), whether SOURCES differ from it, and their digest."""
    def git(*words):
        done = subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True, timeout=30)
        if done.returncode != 0:
            raise OSError(done.stderr.strip())
        return done.stdout.strip()
    try:
        commit = git("rev-parse", "HEAD")
        changed = bool(git("status", "--porcelain", "--", *SOURCES))
    except (OSError, subprocess.TimeoutExpired):
        commit, changed = "unknown", True
    return {"commit": commit, "changed": changed, "digest": digest(folder)}
