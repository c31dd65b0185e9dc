# ngspice runs

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .kit import Kit

FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE | re.MULTILINE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"no such (?:vector|file)", re.IGNORECASE),
    re.compile(r"measure .* failed", re.IGNORECASE),
)
MEASURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)


class SpiceError(Exception):
    pass


@dataclass
class Result:
    folder: Path
    output: str
    measures: dict


def workers():
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, cores)


def prepare(folder, kit=None):
    """A run folder with the kit's .spiceinit and one thread."""
    kit = kit or Kit()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit.read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    return folder


def environment(kit=None):
    kit = kit or Kit()
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.root.parent)
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(deck, folder, name="deck.spice", kit=None, ngspice="ngspice"):
    """Run one deck in its own folder; any error or failed measure raises SpiceError."""
    kit = kit or Kit()
    if shutil.which(ngspice) is None:
        raise SpiceError(f"{ngspice} is not on PATH")
    folder = prepare(folder, kit)
    path = folder / name
    path.write_text(deck)
    process = subprocess.run([ngspice, "-b", name], cwd=folder, env=environment(kit),
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    output = process.stdout
    (folder / (path.stem + ".out")).write_text(output)
    if process.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {process.returncode}:\n{tail(output)}")
    for pattern in FAILURES:
        match = pattern.search(output)
        if match:
            line = output[match.start():].splitlines()[0]
            raise SpiceError(f"{path}: {line.strip()}\n{tail(output)}")
    measures = {key.lower(): float(value) for key, value in MEASURE.findall(output)}
    return Result(folder, output, measures)


def tail(output, lines=15):
    return "\n".join(output.splitlines()[-lines:])


def run_many(jobs, kit=None, width=None):
    """jobs: (deck, folder) pairs, each folder used by one worker only."""
    kit = kit or Kit()
    with ThreadPoolExecutor(max_workers=min(width or workers(), workers())) as pool:
        futures = [pool.submit(run, deck, folder, kit=kit) for deck, folder in jobs]
        return [future.result() for future in futures]
