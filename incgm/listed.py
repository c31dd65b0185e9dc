# A check against its row on signoff/pending

import argparse
import os
import re
import shlex
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import pending

# The lines compare.verdict and compare.cannot_run print; make passes them through where its own
# exit code says only that a recipe failed
VERDICT = re.compile(r"^(?P<tool>\S.*?): (?P<verdict>PASS|FAIL|CANNOT RUN)"
                     r"(?: \((?P<misses>\d+) misses, (?P<problems>\d+) problems, (?P<missing>\d+) missing\))?\s*$")
MISS = re.compile(r"^miss: (?P<where>.+?) \| (?P<figure>\S+) \| (?P<simulated>\S+) \| (?P<predicted>\S+)\s*$")


@dataclass(frozen=True)
class Verdict:
    tool: str
    verdict: str
    misses: int = None
    problems: int = None
    missing: int = None


@dataclass(frozen=True)
class Miss:
    where: str
    figure: str
    simulated: float
    predicted: float = None


@dataclass
class Outcome:
    """What one run of a check printed, and its exit code."""
    status: int
    verdicts: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    unread: list = field(default_factory=list)      # miss lines whose figures are no numbers

    @property
    def passed(self):
        return self.status == 0 and bool(self.verdicts) and all(found.verdict == "PASS" for found in self.verdicts)

    def why_not_judged(self):
        """Why the run's failure is no set of misses that a row could excuse; None where it is."""
        if self.status == 0:
            return "it exits 0 without a PASS verdict"
        if not self.verdicts:
            return "it printed no verdict, so it stopped before it judged anything"
        if any(found.verdict == "CANNOT RUN" for found in self.verdicts):
            return " and ".join(found.tool for found in self.verdicts if found.verdict == "CANNOT RUN") + " cannot run"
        failed = [found for found in self.verdicts if found.verdict == "FAIL"]
        if not failed:
            return f"it exits {self.status} although every verdict is PASS"
        if any(found.misses is None for found in failed):
            return "it fails without counting its misses"
        problems = sum(found.problems for found in failed)
        missing = sum(found.missing for found in failed)
        if problems or missing:
            return f"it fails with {problems} problems and {missing} rows missing, which no range describes"
        if self.unread:
            return f"it printed a miss that cannot be read: {self.unread[0]}"
        counted = sum(found.misses for found in failed)
        if not counted or counted != len(self.misses):
            return f"it counts {counted} misses and printed {len(self.misses)}"
        return None


def number(text):
    try:
        return float(text)
    except ValueError:
        return None


def read_output(text, status):
    """The verdicts and misses a check printed."""
    outcome = Outcome(status)
    for line in text.splitlines():
        match = VERDICT.match(line)
        if match:
            counts = [None if match[name] is None else int(match[name]) for name in ("misses", "problems", "missing")]
            outcome.verdicts.append(Verdict(match["tool"], match["verdict"], *counts))
            continue
        match = MISS.match(line)
        if match:
            simulated = number(match["simulated"])
            predicted = None if match["predicted"] == "-" else number(match["predicted"])
            if simulated is None or (predicted is None and match["predicted"] != "-"):
                outcome.unread.append(line)
            else:
                outcome.misses.append(Miss(match["where"], match["figure"], simulated, predicted))
        elif line.startswith("miss: "):
            outcome.unread.append(line)
    return outcome


def shown(miss, span):
    value = span.value(miss.simulated, miss.predicted)
    figure = "no error" if value is None else (f"{value:+.2f} %" if span.relative else f"{value:.4g} {span.unit}")
    return f"{miss.where} {miss.figure} at {figure}"


def judge(key, outcome, listing):
    """Whether the run stands, and the lines that say why."""
    if outcome.passed:
        if listing is None:
            return True, [f"== {key} passes"]
        return False, [f"== {key} FAILS: the check passes, so nothing fails under its row on "
                       f"signoff/pending: remove the row"]
    reason = outcome.why_not_judged()
    if reason is not None:
        excuse = ", which no row on signoff/pending can excuse" if listing else ""
        return False, [f"== {key} FAILS: {reason}{excuse}"]
    if listing is None:
        return False, [f"== {key} FAILS"]

    # Each miss within a range of the row, and each range over a miss
    lines, stands, used = [], True, set()
    for miss in outcome.misses:
        span = listing.range_for(miss.where, miss.figure)
        if span is None:
            stands = False
            lines.append(f"== {key} FAILS: {miss.where} {miss.figure} misses, and no range of the row covers it")
        elif not span.contains(miss.simulated, miss.predicted):
            stands = False
            used.add(span)
            lines.append(f"== {key} FAILS: {shown(miss, span)}, outside the row's range ({span.text})")
        else:
            used.add(span)
            lines.append(f"== {key}: {shown(miss, span)}, a listed miss (range {span.text})")
    for span in listing.ranges:
        if span not in used:
            stands = False
            lines.append(f"== {key} FAILS: nothing misses within the range {span.text}: narrow the row")
    lines.append(f"== {key} fails, a listed miss (signoff/pending)" if stands else f"== {key} FAILS")
    return stands, lines


def run(command, log=None):
    """Run the check, its output shown as it comes and kept in log; its output and exit code.
    Open file descriptors pass to the check, so that a make under it finds its jobserver, and
    Python under it writes unbuffered, so that its errors stay in order with its report."""
    chunks = []
    writer = None
    if log:
        Path(log).parent.mkdir(parents=True, exist_ok=True)
        writer = open(log, "w")
    try:
        try:
            process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                       close_fds=False, env={**os.environ, "PYTHONUNBUFFERED": "1"})
        except OSError as error:
            line = f"{command[0]}: {error.strerror}\n"
            chunks.append(line)
            print(line, end="")
            return "".join(chunks), 127
        for line in process.stdout:
            chunks.append(line)
            print(line, end="", flush=True)
            if writer:
                writer.write(line)
        return "".join(chunks), process.wait()
    finally:
        if writer:
            writer.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.listed",
                                     usage="python -m incgm.listed [--log FILE] [--pending FILE] KEY -- COMMAND ...",
                                     description="Run a check; its failure stands only where signoff/pending "
                                                 "lists its key and every miss lies within a range the row states.")
    parser.add_argument("key", help="the row's key on signoff/pending, as incgm:check:ota_parasitics")
    parser.add_argument("--log", help="keep the check's output in this file too")
    parser.add_argument("--pending", help=f"the list of open items (default {pending.PATH})")
    argv = list(sys.argv[1:] if argv is None else argv)
    if "--" not in argv or argv.index("--") == len(argv) - 1:
        parser.error("give the check's command after --")
    split = argv.index("--")
    args, command = parser.parse_args(argv[:split]), argv[split + 1:]
    try:
        listing = pending.listing(args.key, args.pending)
    except pending.PendingError as error:
        print(f"== {args.key} FAILS: {error}")
        return 1
    print(f"== {args.key}: {shlex.join(command)}", flush=True)
    output, status = run(command, args.log)
    stands, lines = judge(args.key, read_output(output, status), listing)
    for line in lines:
        print(line)
    return 0 if stands else 1


if __name__ == "__main__":
    sys.exit(main())
