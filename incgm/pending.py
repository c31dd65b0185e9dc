# The list of open items

import fnmatch
import math
import re
from dataclasses import dataclass
from pathlib import Path

PATH = Path(__file__).resolve().parent.parent / "signoff" / "pending"

# A reason states the range of each figure it excuses as (range FIGURE[ at WHERE]: LOW to HIGH UNIT)
# or (range FIGURE[ at WHERE]: VALUE UNIT). FIGURE and WHERE are patterns with * and ? on the
# figure's name and the place a check prints it under. With the unit % the range holds the
# figure's error against its prediction, in percent; any other unit is the figure's own, as its
# name ends (fF for wiring_inp_ff).
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"
RANGE = re.compile(rf"\(range (?P<figure>[^\s:()]+)(?: at (?P<where>[^:()]+?))?: "
                   rf"(?P<low>{NUMBER})(?: to (?P<high>{NUMBER}))? (?P<unit>[^\s()]+)\)")


class PendingError(Exception):
    pass


def digits(text):
    """Decimals a bound is stated to."""
    return len(text.split(".", 1)[1]) if "." in text else 0


@dataclass(frozen=True)
class Range:
    """The span a listed figure may take. A bound is read at the digits it is stated to, so that
    -35 % holds -35.4 % and 21.7 fF holds 21.749 fF, as a person reading the row would."""
    figure: str
    where: str
    low: float
    high: float
    unit: str
    low_digits: int = 0
    high_digits: int = 0

    @property
    def relative(self):
        return self.unit == "%"

    @property
    def text(self):
        place = "" if self.where == "*" else f" at {self.where}"
        low, high = f"{self.low:.{self.low_digits}f}", f"{self.high:.{self.high_digits}f}"
        span = low if (low, self.low_digits) == (high, self.high_digits) else f"{low} to {high}"
        return f"{self.figure}{place}: {span} {self.unit}"

    def covers(self, where, figure):
        return fnmatch.fnmatchcase(figure, self.figure) and fnmatch.fnmatchcase(where, self.where)

    def value(self, simulated, predicted=None):
        """The figure in the range's unit: its error in percent, or its own value; None where an
        error has no prediction to take it from."""
        if not self.relative:
            return simulated
        if predicted is None or predicted == 0:
            return None
        return 100 * (simulated - predicted) / predicted

    def contains(self, simulated, predicted=None):
        value = self.value(simulated, predicted)
        if value is None or not math.isfinite(value):
            return False
        low = self.low - 0.5 * 10 ** -self.low_digits
        high = self.high + 0.5 * 10 ** -self.high_digits
        slack = 1e-9 * max(abs(low), abs(high), 1.0)
        return low - slack <= value <= high + slack


@dataclass(frozen=True)
class Listing:
    """One row: its key, its reason and the ranges the reason states."""
    key: str
    reason: str
    ranges: tuple = ()

    def range_for(self, where, figure):
        """The first range that covers this figure at this place, or None."""
        return next((found for found in self.ranges if found.covers(where, figure)), None)


def ranges(reason, key="row"):
    """Every range a reason states; a (range ...) that cannot be read raises."""
    found = []
    for start in [match.start() for match in re.finditer(r"\(range\b", reason)]:
        match = RANGE.match(reason, start)
        if not match:
            shown = reason[start:].split(")")[0] + ")"
            raise PendingError(f"{key}: {shown!r} is not (range FIGURE[ at WHERE]: LOW to HIGH UNIT)")
        low_text, high_text = match["low"], match["high"] or match["low"]
        low, high = float(low_text), float(high_text)
        if low > high:
            raise PendingError(f"{key}: the range of {match['figure']} runs from {low_text} down to {high_text}")
        unit = match["unit"]
        if unit != "%" and not match["figure"].lower().endswith("_" + unit.lower()):
            raise PendingError(f"{key}: a range in {unit} cannot hold {match['figure']}, "
                               f"whose name does not end in _{unit.lower()}")
        found.append(Range(match["figure"], (match["where"] or "*").strip(), low, high, unit,
                           digits(low_text), digits(high_text)))
    return tuple(found)


def parse(text, source="signoff/pending"):
    """Rows by key, read as signoff reads them: the first word of each line that is no comment
    is its key, the rest its reason."""
    rows = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, reason = (line.split(None, 1) + [""])[:2]
        if key in rows:
            raise PendingError(f"{source}:{number}: {key} is listed twice")
        reason = reason.strip(" \t\r|#")
        rows[key] = Listing(key, reason, ranges(reason, f"{source}:{number}: {key}"))
    return rows


def read(path=None):
    path = Path(path or PATH)
    try:
        text = path.read_text()
    except FileNotFoundError:
        return {}
    except OSError as error:
        raise PendingError(f"{path}: cannot read the open items ({error.strerror})") from None
    return parse(text, str(path))


def listing(key, path=None):
    """The row of this key, or None where nothing is listed under it."""
    return read(path).get(key)
