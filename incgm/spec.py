# Spec file reader

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class SpecError(Exception):
    pass


# Each key: (type, low, high, required); bounds are inclusive, None leaves a side open
SCHEMA = {
    "stage": {
        "name": (str, None, None, True),
        "step_db": (float, 0.01, 6.0, True),
        "bits": (int, 2, 6, True),
        "fs_mhz": (float, 0.1, 200.0, True),
        "settling_pct": (float, 0.001, 5.0, True),
        "swing_vpp": (float, 0.05, 2.4, True),
        "load_pf": (float, 0.01, 20.0, True),
        "noise_uv": (float, 1.0, 1.0e5, False),
        "idd_max_ma": (float, 0.01, 100.0, True),
        "area_max_um2": (float, 100.0, 1.0e7, True),
    },
    "clock": {
        "nonoverlap_ns": (float, 0.0, 100.0, True),
        "early_ns": (float, 0.0, 100.0, True),
    },
    "supply": {
        "vdd": (float, 0.9, 1.5, True),
        "vdd_min": (float, 0.9, 1.5, True),
        "vdd_max": (float, 0.9, 1.5, True),
    },
    "common_mode": {
        "vcm": (float, 0.1, 1.4, True),
        "vcmi": (float, 0.1, 1.4, True),
    },
    "caps": {
        "c0_ff": (float, 1.0, 5000.0, False),
        "width_um": (float, 0.5, 75.0, False),
    },
}


@dataclass(frozen=True)
class Spec:
    path: str
    name: str
    step_db: float
    bits: int
    fs_mhz: float
    settling_pct: float
    swing_vpp: float
    load_pf: float
    noise_uv: float | None
    idd_max_ma: float
    area_max_um2: float
    nonoverlap_ns: float
    early_ns: float
    vdd: float
    vdd_min: float
    vdd_max: float
    vcm: float
    vcmi: float
    c0_ff: float | None
    width_um: float | None

    @property
    def step_ratio(self):
        return 10.0 ** (self.step_db / 20.0)

    @property
    def codes(self):
        return 2 ** self.bits


def _value(path, table, key, raw, kind, low, high):
    where = f"{path}: [{table}] {key}"
    if kind is str:
        if not isinstance(raw, str) or not raw.isidentifier():
            raise SpecError(f"{where}: expected a name of letters, digits and underscores, got {raw!r}")
        return raw
    if kind is int:
        if isinstance(raw, bool) or not isinstance(raw, int):
            raise SpecError(f"{where}: expected a whole number, got {raw!r}")
        value = raw
    else:
        if isinstance(raw, bool) or not isinstance(raw, (int, float)):
            raise SpecError(f"{where}: expected a number, got {raw!r}")
        value = float(raw)
        if not math.isfinite(value):
            raise SpecError(f"{where}: expected a finite number, got {raw!r}")
    if low is not None and value < low:
        raise SpecError(f"{where} = {raw}: below the lowest allowed value {low}")
    if high is not None and value > high:
        raise SpecError(f"{where} = {raw}: above the highest allowed value {high}")
    return value


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the spec file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    # Check tables and keys
    for table in data:
        if table not in SCHEMA:
            raise SpecError(f"{path}: unknown table [{table}]")
        if not isinstance(data[table], dict):
            raise SpecError(f"{path}: [{table}] must be a table")
    values = {}
    for table, keys in SCHEMA.items():
        given = data.get(table, {})
        for key in given:
            if key not in keys:
                raise SpecError(f"{path}: [{table}] {key}: unknown key")
        for key, (kind, low, high, required) in keys.items():
            if key not in given:
                if required:
                    raise SpecError(f"{path}: [{table}] {key}: missing")
                values[key] = None
                continue
            values[key] = _value(path, table, key, given[key], kind, low, high)

    # Check the relations between keys
    if not values["vdd_min"] < values["vdd"] < values["vdd_max"]:
        raise SpecError(f"{path}: [supply] needs vdd_min < vdd < vdd_max")
    half_swing = values["swing_vpp"] / 4.0
    if not half_swing < values["vcm"] < values["vdd_min"] - half_swing:
        raise SpecError(f"{path}: [common_mode] vcm = {values['vcm']}: the swing of "
                        f"+-{half_swing:g} V on each output does not fit between 0 and vdd_min")
    half_period = 500.0 / values["fs_mhz"]
    if not values["early_ns"] < values["nonoverlap_ns"] + half_period / 4:
        raise SpecError(f"{path}: [clock] early_ns must be well inside a phase")
    if not 2 * values["nonoverlap_ns"] < half_period:
        raise SpecError(f"{path}: [clock] nonoverlap_ns = {values['nonoverlap_ns']} leaves no "
                        f"amplify phase at {values['fs_mhz']} MHz")
    if not values["vcmi"] < values["vdd_min"]:
        raise SpecError(f"{path}: [common_mode] vcmi = {values['vcmi']}: not below vdd_min")

    return Spec(path=str(path), name=values["name"], step_db=values["step_db"], bits=values["bits"],
                fs_mhz=values["fs_mhz"], settling_pct=values["settling_pct"],
                swing_vpp=values["swing_vpp"], load_pf=values["load_pf"],
                noise_uv=values["noise_uv"], idd_max_ma=values["idd_max_ma"],
                area_max_um2=values["area_max_um2"], nonoverlap_ns=values["nonoverlap_ns"],
                early_ns=values["early_ns"], vdd=values["vdd"], vdd_min=values["vdd_min"],
                vdd_max=values["vdd_max"], vcm=values["vcm"], vcmi=values["vcmi"],
                c0_ff=values["c0_ff"], width_um=values["width_um"])
