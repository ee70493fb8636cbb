"""Running the project's own ngspice decks from a sign-off command bench."""
import re
import subprocess
from pathlib import Path

import numpy as np

# the settings that the sign-off tool gives its own decks
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

FAILED = re.compile(r"^\s*Error|doAnalyses|aborted|singular|transient op", re.MULTILINE | re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def run_deck(folder, name, title, includes, body=()):
    """Write NAME_run.sp in folder (title, an .include of each path, body), run it, return its log."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = [title] + [f".include {path}" for path in includes] + list(body) + [".end"]
    (folder / f"{name}_run.sp").write_text("\n".join(deck) + "\n")

    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}_run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0 or FAILED.search(text):
        raise SpiceError(f"ngspice failed, see {log_path}")
    return text


def read_wrdata(path, vectors):
    """Time and each vector of an ngspice wrdata file that holds exactly that many vectors."""
    if Path(path).stat().st_size == 0:
        raise SpiceError(f"{path} is empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise SpiceError(f"{path} does not hold {vectors} wrdata vectors")
    return (data[:, 0],) + tuple(data[:, 2 * index + 1] for index in range(vectors))


def read_complex(path, vectors, least=2):
    """Frequency and each complex vector of an AC wrdata file with exactly that many vectors."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * vectors or data.shape[0] < least:
        raise SpiceError(f"{path.name} holds {data.shape}, expected {3 * vectors} columns")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
