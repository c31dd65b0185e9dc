# ngspice runs

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .kit import Kit

FAILURES = (
    re.compile(r"\berror\b", re.IGNORECASE),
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
    cpu_seconds: float = 0.0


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
    log = folder / (path.stem + ".out")

    # Reap the child with wait4 to get its own CPU time
    with open(log, "w") as stream:
        process = subprocess.Popen([ngspice, "-b", name], cwd=folder, env=environment(kit),
                                   stdout=stream, stderr=subprocess.STDOUT)
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    cpu_seconds = usage.ru_utime + usage.ru_stime
    if process.returncode != 0:
        raise SpiceError(f"{path}: ngspice exited with {process.returncode}:\n{tail(output)}")
    for pattern in FAILURES:
        match = pattern.search(output)
        if match:
            line = output[match.start():].splitlines()[0]
            raise SpiceError(f"{path}: {line.strip()}\n{tail(output)}")
    measures = {key.lower(): float(value) for key, value in MEASURE.findall(output)}
    return Result(folder, output, measures, cpu_seconds)


def point_includes(text, targets, where):
    """The deck with each .include of a file named in targets (by file name) pointed at that
    target; a target the deck does not include raises SpiceError."""
    found = set()

    def point(match):
        name = Path(match.group(2)).name
        if name not in targets:
            return match.group(0)
        found.add(name)
        return f"{match.group(1)}{Path(targets[name]).resolve()}"

    text = re.sub(r"^(\s*\.include\s+)(\S+)\s*$", point, text, flags=re.MULTILINE | re.IGNORECASE)
    missing = sorted(set(targets) - found)
    if missing:
        raise SpiceError(f"{where}: no .include of {', '.join(missing)}")
    return text


def tail(output, lines=15):
    return "\n".join(output.splitlines()[-lines:])


def run_many(jobs, kit=None, width=None, ngspice="ngspice", keep_going=False):
    """jobs: (deck, folder) pairs, each folder used by one worker only. With keep_going, a run
    that fails gives its SpiceError in its place in the list instead of raising it."""
    kit = kit or Kit()

    def one(deck, folder):
        try:
            return run(deck, folder, kit=kit, ngspice=ngspice)
        except SpiceError as error:
            if keep_going:
                return error
            raise

    with ThreadPoolExecutor(max_workers=min(width or workers(), workers())) as pool:
        futures = [pool.submit(one, deck, folder) for deck, folder in jobs]
        return [future.result() for future in futures]


# Binary raw files

@dataclass
class Raw:
    path: Path
    plot: str
    command: str
    names: list
    data: numpy.ndarray
    index: dict = field(init=False, repr=False)

    def __post_init__(self):
        self.index = {key: number for number, key in enumerate(self.names)}

    def __len__(self):
        return self.data.shape[0]

    def __getitem__(self, name):
        name = name.lower()
        for key in (name, f"v({name})", f"i({name})"):
            if key in self.index:
                return self.data[:, self.index[key]]
        raise SpiceError(f"{self.path}: no vector {name}")


def read_raw(path):
    """One plot of an ngspice binary raw file, checked against its own header."""
    path = Path(path)
    try:
        blob = path.read_bytes()
    except OSError as error:
        raise SpiceError(f"{path}: cannot read the raw file ({error.strerror})") from None
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file (no Binary: line)")
    header = blob[:marker].decode("latin-1").splitlines()

    # Read the header fields, then the variable list
    fields, names, listing = {}, [], False
    for line in header:
        if listing:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SpiceError(f"{path}: bad variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            listing = True
        elif ":" in line:
            key, _, value = line.partition(":")
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: header has no variable or point count") from None
    if count != len(names):
        raise SpiceError(f"{path}: header lists {len(names)} variables, not {count}")
    flags = fields.get("flags", "").lower().split()
    dtype = numpy.complex128 if "complex" in flags else numpy.float64

    # Take exactly points times variables values, no more and no less
    body = blob[marker + len(b"Binary:\n"):]
    expected = points * count * numpy.dtype(dtype).itemsize
    if len(body) != expected:
        raise SpiceError(f"{path}: {len(body)} bytes of data, the header needs {expected}")
    data = numpy.frombuffer(body, dtype=dtype).reshape(points, count)
    return Raw(path, fields.get("plotname", ""), fields.get("command", ""), names, data)
