# Bias judgement of a stage bench run

import json
import math
import os
import re
import sys
from pathlib import Path

WINDOW = 0.15               # supply current within this share of its prediction: the bias holds
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class WindowError(Exception):
    pass


def last_value(text, name, where):
    """The last value printed for name; a missing or unparsed one raises."""
    values = [value for key, value in FIGURE.findall(text) if key.lower() == name]
    if not values:
        raise WindowError(f"{where}: no value for {name}")
    if not NUMBER.fullmatch(values[-1]) or not math.isfinite(float(values[-1])):
        raise WindowError(f"{where}: {name} = {values[-1]!r} is not a number")
    return float(values[-1])


def label(process, temp, vdd, res="typ"):
    text = f"{process} {float(temp):g} C {float(vdd):g} V"
    return text if res == "typ" else f"{text} {res} rppd"


def ratio(log_text, predicted, process, temp, vdd, where="run.log", res="typ"):
    """The stage's measured supply current over the prediction for the OTA and its bias."""
    idd = last_value(log_text, "idd_ma", where)
    try:
        data = json.loads(Path(predicted).read_text())
    except OSError as error:
        raise WindowError(f"{predicted}: cannot read the predictions ({error.strerror})") from None
    except ValueError as error:
        raise WindowError(f"{predicted}: not JSON ({error})") from None
    where = label(process, temp, vdd, res)
    try:
        total = float(data["conditions"][where]["total_ua"])
    except (KeyError, TypeError, ValueError):
        raise WindowError(f"{predicted}: no predicted supply current at {where}") from None
    if not math.isfinite(total) or total <= 0:
        raise WindowError(f"{predicted}: the predicted supply current at {where} is {total!r}")
    return idd * 1e3 / total


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="incgm.biaswindow",
                                     description="Judge the bias of a stage bench run by its supply current.")
    parser.add_argument("--predicted", required=True)
    args = parser.parse_args(argv)
    try:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        condition = [os.environ[f"SIGNOFF_{key}"] for key in ("PROCESS", "TEMP", "VDD")]
        measured = ratio(log.read_text(errors="replace"), args.predicted, *condition, where=str(log))
    except KeyError as error:
        print(f"biaswindow: {error.args[0]} is not set", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"biaswindow: cannot read {error.filename} ({error.strerror})", file=sys.stderr)
        return 2
    except WindowError as error:
        print(f"biaswindow: {error}", file=sys.stderr)
        return 2
    print(f"idd_ratio = {measured:.6g}")
    print(f"bias_in_window = {int(abs(measured - 1) <= WINDOW)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
