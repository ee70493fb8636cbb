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
    """Time and each vector of an ngspice wrdata file that holds exactly that many vectors.

    wrdata prints six significant digits, so where the time step collapses near an edge two
    points can carry the same printed time. Such points are merged into one with their mean
    value; a time that really runs backwards is an error.
    """
    if Path(path).stat().st_size == 0:
        raise SpiceError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"{path} is not a wrdata record: {error}") from None
    if data.shape[1] != 2 * vectors or data.shape[0] < 2:
        raise SpiceError(f"{path} does not hold {vectors} wrdata vectors")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds a non-finite value")
    time = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, 2 * index], time):
            raise SpiceError(f"{path}: vector {index + 1} has its own time scale")
    backwards = np.nonzero(np.diff(time) < 0)[0]
    if backwards.size:
        at = backwards[0]
        raise SpiceError(f"{path}: time runs backwards from {time[at]:g} to {time[at + 1]:g} s")

    # merge runs of equal printed times
    values = data[:, 1::2]
    start = np.concatenate(([True], np.diff(time) > 0))
    groups = np.cumsum(start) - 1
    counts = np.bincount(groups)
    merged = np.stack([np.bincount(groups, weights=column) / counts for column in values.T], axis=1)
    if merged.shape[0] < 2:
        raise SpiceError(f"{path} holds fewer than two distinct times")
    return (time[start],) + tuple(merged[:, index] for index in range(vectors))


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
