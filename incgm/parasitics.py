# Extracted wiring capacitance against the sizing's

import argparse
import math
import sys
from pathlib import Path

from . import compare, ota
from .netlist import spice_number

LIMIT = 0.10
# Nets whose wiring the sizing assumes, by the constant it holds for each
ASSUMED = {"inp": ota.WIRING_SUM_FF, "inn": ota.WIRING_SUM_FF,
           "outp": ota.WIRING_OUT_FF, "outn": ota.WIRING_OUT_FF,
           "gna": ota.WIRING_GATE_FF, "gnb": ota.WIRING_GATE_FF,
           "gpa": ota.WIRING_GATE_FF, "gpb": ota.WIRING_GATE_FF}


class ParasiticsError(Exception):
    pass


def net_of(node):
    """Magic names a net's pieces NET__suffix; the net is the part before the first __."""
    return node.split("__")[0]


def wiring(path):
    """Each net's capacitance to every other net, fF, from the extracted netlist's capacitors.
    A capacitor between two pieces of one net loads nothing and is left out."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParasiticsError(f"{path}: cannot read the extracted netlist ({error.strerror})") from None
    totals, found = {}, False
    for number, line in enumerate(text.splitlines(), 1):
        tokens = line.split()
        if not tokens or not tokens[0][0] in "Cc":
            continue
        if len(tokens) < 4:
            raise ParasiticsError(f"{path}:{number}: not a capacitor: {line.strip()}")
        value = spice_number(tokens[3])
        if value is None or not math.isfinite(value) or value < 0:
            raise ParasiticsError(f"{path}:{number}: {tokens[3]} is not a capacitance")
        found = True
        first, second = net_of(tokens[1]), net_of(tokens[2])
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value * 1e15
    if not found:
        raise ParasiticsError(f"{path}: no capacitors, so no parasitics were extracted")
    return totals


def check(path, limit=LIMIT):
    """Each assumed net's wiring against the sizing's; a netlist without one of them is no
    extraction of the OTA, so nothing in it is judged."""
    totals = wiring(path)
    absent = [net for net in ASSUMED if net not in totals]
    if absent:
        raise ParasiticsError(f"{path}: no capacitance on {', '.join(absent)}, so its nets are not the OTA's")
    rows = [compare.Row("ota_fc extracted", f"wiring_{net}_ff", totals[net], predicted=assumed, limit=limit)
            for net, assumed in ASSUMED.items()]
    return compare.Report(rows, expected={("ota_fc extracted", f"wiring_{net}_ff") for net in ASSUMED})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m incgm.parasitics",
                                     description="Compare the extracted OTA's wiring capacitance with the sizing's.")
    parser.add_argument("--netlist", default="build/extracted/ota_fc.spice")
    args = parser.parse_args(argv)
    try:
        report = check(args.netlist)
    except ParasiticsError as error:
        return compare.cannot_run("parasitics ota_fc", error)
    return compare.verdict(report, "parasitics ota_fc")


if __name__ == "__main__":
    sys.exit(main())
