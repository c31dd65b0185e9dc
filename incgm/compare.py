# Simulated figures against predictions and limits

import json
import math
import re
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import spice

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class CompareError(Exception):
    pass



# Bench output and predictions, each failure raised as the caller's error

def read_figures(output, names, where, error=CompareError):
    """The named figures printed by a bench; an error, a missing or an unparsed value raises."""
    for pattern in spice.FAILURES:
        match = pattern.search(output)
        if match:
            line = output[match.start():].splitlines()[0].strip()
            raise error(f"{where}: ngspice reports {line!r}")
    figures, problems = {}, []
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE | re.IGNORECASE)
        if not found:
            problems.append(f"no value for {name}")
            continue
        text = found[-1]
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            problems.append(f"{name} = {text!r} is not a number")
            continue
        figures[name] = float(text)
    if problems:
        raise error(f"{where}: " + "; ".join(problems))
    return figures


def read_json(path, what, error=CompareError):
    try:
        return json.loads(Path(path).read_text())
    except OSError as failure:
        raise error(f"{path}: cannot read the {what} ({failure.strerror})") from None
    except ValueError as failure:
        raise error(f"{path}: not JSON ({failure})") from None


def number(predicted, key, where, error=CompareError):
    """A predicted figure that can be compared: present, a number and finite."""
    if key not in predicted:
        raise error(f"{where}: the prediction has no {key}")
    value = predicted[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise error(f"{where}: predicted {key} = {value!r} cannot be compared")
    return float(value)

def worst(items, figure, pick=max):
    """The item whose figure is greatest (pick=max) or least (pick=min), and that figure; the
    first such item on a tie."""
    if pick not in (min, max):
        raise CompareError("pick must be min or max")
    items = list(items)
    if not items:
        raise CompareError("nothing to choose a worst case from")
    chosen, chosen_value = None, None
    for item in items:
        value = float(figure(item))
        if not math.isfinite(value):
            raise CompareError(f"the figure of {item} is {value}, so no worst case can be chosen")
        if chosen_value is None or pick(value, chosen_value) != chosen_value:
            chosen, chosen_value = item, value
    return chosen, chosen_value


@dataclass(frozen=True)
class Row:
    """One simulated figure, judged against a prediction within a relative limit, or against a
    least or greatest value. A listed row is a known miss: outside its bounds it passes only
    within the range its signoff/pending row states."""
    where: str
    figure: str
    simulated: float
    predicted: float = None
    limit: float = None
    least: float = None
    most: float = None
    listed: str = ""
    listed_range: object = None

    @property
    def error(self):
        if self.predicted is None:
            return None
        return (self.simulated - self.predicted) / self.predicted

    @property
    def judged(self):
        return self.limit is not None or self.least is not None or self.most is not None

    @property
    def slack(self):
        """How far inside its bounds the figure lies, relative; below zero is a miss."""
        room = []
        if self.limit is not None:
            room.append(self.limit - abs(self.error))
        if self.least is not None:
            room.append((self.simulated - self.least) / abs(self.least or 1.0))
        if self.most is not None:
            room.append((self.most - self.simulated) / abs(self.most or 1.0))
        if not room:
            raise CompareError(f"{self.where} {self.figure} has no bound")
        return min(room)

    def holds(self):
        return math.isfinite(self.simulated) and self.slack >= 0

    @property
    def excused(self):
        """A miss within its listed range."""
        return (self.listed_range is not None and self.judged and not self.holds()
                and self.listed_range.contains(self.simulated, self.predicted))

    def verdict(self):
        if not self.judged:
            return "-"
        if self.holds():
            return "PASS"
        if self.excused:
            return "listed miss"
        return "MISS, outside its listed range" if self.listed_range is not None else "MISS"


def listed(row, listing):
    """The row with the range that its signoff/pending row (a pending.Listing, or None) states
    for it, if the row states one."""
    span = listing.range_for(row.where, row.figure) if listing else None
    if span is None:
        return row
    return replace(row, listed=f"signoff/pending {listing.key} (range {span.text})", listed_range=span)


@dataclass
class Report:
    rows: list
    problems: list = field(default_factory=list)
    expected: set = field(default_factory=set)      # (where, figure) pairs that must be judged
    cpu_seconds: dict = field(default_factory=dict)

    @property
    def judged(self):
        return [row for row in self.rows if row.judged]

    @property
    def misses(self):
        return [row for row in self.judged if not row.holds() and not row.excused]

    @property
    def missing(self):
        return sorted(self.expected - {(row.where, row.figure) for row in self.judged})

    @property
    def passed(self):
        return bool(self.judged) and not self.problems and not self.missing and not self.misses

    def worst(self):
        """The judged row with the least slack, leaving out the listed misses."""
        return worst([row for row in self.judged if not row.excused], lambda row: row.slack, pick=min)[0]

    def lines(self):
        out = [f"{'where':<22} {'figure':<18} {'predicted':>10} {'bound':>12} {'simulated':>11} "
               f"{'error %':>8}  verdict"]
        for row in self.rows:
            bound = " ".join(text for text in (
                f">= {row.least:.4g}" if row.least is not None else "",
                f"<= {row.most:.4g}" if row.most is not None else "",
                f"+-{100 * row.limit:g} %" if row.limit is not None else "") if text)
            predicted = f"{row.predicted:.4g}" if row.predicted is not None else ""
            error = f"{100 * row.error:+.2f}" if row.error is not None else ""
            out.append(f"{row.where:<22} {row.figure:<18} {predicted:>10} {bound:>12} "
                       f"{row.simulated:11.4g} {error:>8}  {row.verdict()}")
            if row.listed and not row.holds():
                out.append(f"{'':<22} listed: {row.listed}")
        out += [f"problem: {problem}" for problem in self.problems]
        out += [f"missing: {where} {figure}" for where, figure in self.missing]
        if any(not row.excused for row in self.judged):
            row = self.worst()
            out.append(f"least slack: {row.where} {row.figure} ({100 * row.slack:+.2f} % of its bound)")
        for name, seconds in self.cpu_seconds.items():
            out.append(f"ngspice CPU time {name}: {seconds:.2f} s")
        return out


# Verdicts. Each miss is printed once more on a line of its own, and a failing verdict counts
# what failed, so that a listed check's gate can read them through make.
CANNOT_RUN = 3


def miss_line(row):
    predicted = "-" if row.predicted is None else f"{row.predicted:.10g}"
    return f"miss: {row.where} | {row.figure} | {row.simulated:.10g} | {predicted}"


def verdict(report, tool):
    """Print the report and its verdict line; the exit code."""
    for line in report.lines():
        print(line)
    if report.passed:
        print(f"{tool}: PASS")
        return 0
    for row in report.misses:
        print(miss_line(row))
    print(f"{tool}: FAIL ({len(report.misses)} misses, {len(report.problems)} problems, "
          f"{len(report.missing)} missing)")
    return 1


def cannot_run(tool, error):
    """A check whose inputs cannot be read, or that stops before it judges anything."""
    sys.stdout.flush()
    print(f"{tool.split()[0]}: {error}", file=sys.stderr)
    print(f"{tool}: CANNOT RUN")
    return CANNOT_RUN
