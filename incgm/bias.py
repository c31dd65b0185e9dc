# Constant-gm reference core

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from . import gmid

PMOS = "sg13_lv_pmos"
RATIO = 4                   # K: the source-degenerated device is K times the diode
LENGTH_UM = 1.0
GM_ID = 15.0                # of the diode at tt, 27 C
CURRENT = 10e-6             # loop current at tt, 27 C with typical rppd
MOST_DROP = 0.9             # largest I R the tables reach as VSB
NOMINAL = ("tt", 27)


class BiasError(Exception):
    pass


@dataclass
class Core:
    """A PMOS constant-gm loop: a diode of width_um and a device of RATIO times its width whose
    source sits on the resistor. Both drains are held at the diode's VDS by the cascoded loop."""
    width_um: float
    resistor_ohm: float     # at 27 C with typical rppd
    sheet_ohm: dict         # rppd sheet resistance by resistor corner
    temperature: tuple      # rppd tc1, tc2
    tables: object
    solved: dict = field(default_factory=dict, repr=False)

    def resistance(self, temp, res="typ"):
        if res not in self.sheet_ohm:
            raise BiasError(f"rppd corner {res!r} is not one of {', '.join(self.sheet_ohm)}")
        tc1, tc2 = self.temperature
        rise = temp - 27.0
        return self.resistor_ohm * self.sheet_ohm[res] / self.sheet_ohm["typ"] * (1 + tc1 * rise + tc2 * rise ** 2)

    def _vgs(self, table, density, vds, vsb):
        """VGS at this current density; vds None is a diode (VDS = VGS)."""
        def excess(vgs):
            drain = vgs if vds is None else vds
            return math.log(table.lookup("id", LENGTH_UM, vgs, drain, vsb)) - math.log(density)
        try:
            return brentq(excess, 0.02, 1.2, xtol=1e-6)
        except (ValueError, gmid.GmidError) as error:
            raise BiasError(f"constant-gm core at {table.name}: no VGS carries "
                            f"{density * 1e6:.3f} uA/um ({error})") from None

    def mismatch(self, corner, temp, current, resistor_ohm):
        """VGS1 - VGS2 - I R, whose zero is the loop's current."""
        table = self.tables.get(PMOS, corner, int(temp))
        vgs1 = self._vgs(table, current / self.width_um, None, 0.0)
        drop = current * resistor_ohm
        vgs2 = self._vgs(table, current / (RATIO * self.width_um), vgs1, drop)
        return vgs1 - vgs2 - drop

    def current(self, corner, temp, res="typ"):
        key = (corner, float(temp), res)
        if key not in self.solved:
            self.solved[key] = self._solve(corner, temp, res)
        return self.solved[key]

    def _solve(self, corner, temp, res):
        resistor = self.resistance(temp, res)

        def balance(current):
            return self.mismatch(corner, temp, current, resistor)
        low, high = CURRENT / 5, min(CURRENT * 5, MOST_DROP / resistor)
        try:
            return brentq(balance, low, high, xtol=CURRENT * 1e-7)
        except ValueError:
            raise BiasError(f"the constant-gm core has no operating point at {corner}, {temp:g} C, "
                            f"{res} rppd between {low * 1e6:.3g} and {high * 1e6:.3g} uA") from None

    def scale(self, corner, temp, res="typ"):
        """Every mirrored current at this condition over its value at tt, 27 C, typical rppd."""
        return self.current(corner, temp, res) / CURRENT


def design(tables, kit):
    """The core whose diode runs at GM_ID with CURRENT at tt, 27 C, and the resistor that closes it."""
    corner, temp = NOMINAL
    table = tables.get(PMOS, corner, temp)
    try:
        point = table.at_gm_id(GM_ID, LENGTH_UM, 0.3)
        point = table.at_gm_id(GM_ID, LENGTH_UM, point.vgs)
    except gmid.GmidError as error:
        raise BiasError(f"constant-gm core: {error}") from None
    width = CURRENT / point.id_w
    core = Core(width, 1.0, kit.rppd_sheet, kit.rppd_temperature, tables)

    def balance(resistor):
        return core.mismatch(corner, temp, CURRENT, resistor)
    try:
        resistor = brentq(balance, 100.0, MOST_DROP / CURRENT, xtol=1e-3)
    except ValueError:
        raise BiasError("constant-gm core: no resistor closes the loop at tt, 27 C") from None
    return Core(width, resistor, kit.rppd_sheet, kit.rppd_temperature, tables)
