"""What a long run (make crossings, make mismatch) read from the working tree, for its record."""

import hashlib
import subprocess
from pathlib import Path

# folders whose uncommitted changes a record names
TRACKED = ["netlist", "layout", "bench", "lawmote", "signoff", "tools/python"]


def fingerprint(patterns):
    """A short hash of the files that the glob patterns name, relative to the current folder."""
    h = hashlib.sha256()
    for pattern in patterns:
        for path in sorted(Path(".").glob(pattern)):
            h.update(str(path).encode() + b"\0" + path.read_bytes() + b"\0")
    return h.hexdigest()[:12]


def git_state():
    """The commit checked out and the tracked files changed since, in the folders a run reads."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", *TRACKED],
                           capture_output=True, text=True)
    return {"commit": head.stdout.strip() or "unknown",
            "changed": [line[3:] for line in dirty.stdout.splitlines()]}
