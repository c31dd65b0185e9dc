# Kit paths, rules and layers

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

KITS = ("ihp-sg13g2",)
RES_CORNERS = ("typ", "bcs", "wcs")

SI_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}


class KitError(Exception):
    pass


def si_number(text):
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*([fpnumk]?)\s*", str(text))
    if not match:
        raise KitError(f"not a number with an SI prefix: {text!r}")
    return float(match.group(1)) * SI_PREFIX[match.group(2)]


def snap_up(value, grid):
    return round(math.ceil(round(value / grid, 6)) * grid, 6)


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


@dataclass(frozen=True)
class MimGeometry:
    """Cross-section of one MIM strip of width `width`, all in um."""
    width: float
    strap: float           # TopMetal1 strap over the top-plate vias
    overhang: float        # strap beyond the MIM on each long side
    enclosure: float       # Metal5 round the MIM (Mim_c)
    tap: float             # Metal5 beyond the MIM at the bottom-plate tap end
    ring_gap: float        # MIM edge to dummy MIM edge
    ring_gap_metal5: float
    ring_gap_topmetal1: float


class Kit:
    def __init__(self, name="ihp-sg13g2", pdk_root=None):
        if name not in KITS:
            raise KitError(f"kit {name!r} is not supported; incgm knows {', '.join(KITS)}")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.root = Path(root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name!r} is not installed on this machine (no {self.root})")
        self.tech = self.root / "libs.tech"

    def file(self, relative):
        path = self.tech / relative
        if not path.is_file():
            raise KitError(f"kit {self.name}: missing file {path}")
        return path

    def _json(self, relative):
        path = self.file(relative)
        try:
            return json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise KitError(f"kit {self.name}: cannot read {path} ({error})") from None

    # Files
    @property
    def spiceinit(self):
        return self.file("ngspice/.spiceinit")

    @property
    def models(self):
        return self.file("ngspice/models/cornerMOSlv.lib").parent

    # Rules
    @cached_property
    def rules(self):
        data = self._json("klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
        if "drc_rules" not in data:
            raise KitError(f"kit {self.name}: the DRC rule file has no drc_rules table")
        return data["drc_rules"]

    @cached_property
    def techparams(self):
        data = self._json("klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
        if "techParams" not in data:
            raise KitError(f"kit {self.name}: the device technology file has no techParams table")
        return data["techParams"]

    def rule(self, key):
        try:
            value = self.rules[key]
        except KeyError:
            raise KitError(f"kit {self.name}: DRC rule {key} not found") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"kit {self.name}: DRC rule {key} is not a number ({value!r})")
        return float(value)

    @property
    def grid(self):
        return self.rule("grid")

    @cached_property
    def magic_rules(self):
        """Magic's MIM rules that the KLayout deck lacks, scaled by its own MIM.a."""
        text = self.file("magic/ihp-sg13g2-drc.tech").read_text()

        def find(pattern, tag):
            match = re.search(pattern + r"[^\n]*\\?\n?[^\n]*\(" + re.escape(tag) + r"\)", text)
            if not match:
                raise KitError(f"kit {self.name}: rule {tag} not found in Magic's DRC rules")
            return float(match.group(1))

        unit = self.rule("Mim_a") / find(r"width \*mimcap (\d+)", "MIM.a")
        return {"Mim_i": find(r"spacing mimcap via4/m5 (\d+)", "MIM.i") * unit}

    # MIM capacitance per area (fF/um2) and per perimeter (fF/um)
    @property
    def mim_area_ff(self):
        return si_number(self.techparams["cmim_caspec"]) * 1e3

    @property
    def mim_perimeter_ff(self):
        return si_number(self.techparams["cmim_cpspec"]) * 1e9

    def mim_capacitance(self, width, length):
        return self.mim_area_ff * width * length + 2.0 * self.mim_perimeter_ff * (width + length)

    # Resistor and mismatch parameters from the ngspice models
    def _model_text(self, name):
        path = self.file(f"ngspice/models/{name}")
        try:
            return path.read_text()
        except OSError as error:
            raise KitError(f"kit {self.name}: cannot read {path} ({error.strerror})") from None

    @cached_property
    def rppd_sheet(self):
        """rppd sheet resistance (Ohm per square) by resistor corner: typ, bcs (low), wcs (high)."""
        text = self._model_text("cornerRES.lib")
        sheets = {}
        for corner in RES_CORNERS:
            section = re.search(rf"^\.LIB\s+res_{corner}\s*$(.*?)^\.ENDL\s+res_{corner}\s*$", text,
                                re.MULTILINE | re.DOTALL | re.IGNORECASE)
            value = section and re.search(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)", section.group(1),
                                          re.MULTILINE | re.IGNORECASE)
            if not value:
                raise KitError(f"kit {self.name}: no rsh_rppd in section res_{corner} of cornerRES.lib")
            sheets[corner] = si_number(value.group(1))
        return sheets

    @cached_property
    def rppd_temperature(self):
        """First- and second-order temperature coefficients of the rppd body (1/K, 1/K2)."""
        text = self._model_text("resistors_mod.lib")
        model = re.search(r"^\.model\s+res_rppd\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
        if not model:
            raise KitError(f"kit {self.name}: no res_rppd model in resistors_mod.lib")
        coefficients = []
        for key in ("tc1", "tc2"):
            value = re.search(rf"^\+\s*{key}\s*=\s*(\S+)", model.group(1), re.MULTILINE)
            if not value:
                raise KitError(f"kit {self.name}: res_rppd has no {key}")
            coefficients.append(float(value.group(1)))
        return tuple(coefficients)

    @cached_property
    def threshold_mismatch(self):
        """Pelgrom coefficient of the threshold, V um, by device."""
        text = self._model_text("sg13g2_moslv_mismatch.lib")
        found = {}
        for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
            key = device.replace("sg13_", "sg13g2_") + "_delvto_mm"
            value = re.search(rf"^\.param\s+{key}\s*=\s*(\S+)", text, re.MULTILINE)
            if not value:
                raise KitError(f"kit {self.name}: no {key} in sg13g2_moslv_mismatch.lib")
            found[device] = float(value.group(1))
        return found

    # Layers
    @cached_property
    def layers(self):
        path = self.file("klayout/tech/sg13g2.lyp")
        try:
            root = ElementTree.parse(path).getroot()
        except ElementTree.ParseError as error:
            raise KitError(f"kit {self.name}: cannot read {path} ({error})") from None
        layers = {}
        for props in root.iter("properties"):
            name, source = props.findtext("name"), props.findtext("source")
            match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (source or "").strip())
            if name and match:
                layers[name.strip()] = (int(match.group(1)), int(match.group(2)))
        return layers

    def layer(self, name):
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"kit {self.name}: layer {name} not in the layer properties") from None

    # The MIM strip and its dummy-ring gap
    def mim_geometry(self, width):
        grid = self.grid
        width = snap(width, grid)
        if width < self.rule("Mim_a") - grid / 2:
            raise KitError(f"MIM width {width} um is below Mim_a ({self.rule('Mim_a')} um)")

        # Strap: wide enough for TopMetal1, for the TopVia1 column and for one TopVia2
        strap = max(self.rule("TM1_a"),
                    self.rule("TV1_a") + 2 * self.rule("TV1_d"),
                    self.rule("TV2_a") + 2 * self.rule("TV2_c"))
        strap = snap_up(max(strap, width), 2 * grid)
        overhang = round((strap - width) / 2, 6)

        # Bottom-plate tap: Via4 kept Mim_i off the MIM, then its end enclosure
        tap = snap_up(self.magic_rules["Mim_i"] + self.rule("Vn_a") + self.rule("Vn_c1"), grid)

        # Metal5: tap plate, wide-line space, dummy's own enclosure
        gap_metal5 = round(tap + self.rule("Mn_e") + self.rule("Mim_c"), 6)
        # TopMetal1: two strap overhangs and the TopMetal1 space
        gap_topmetal1 = round(2 * overhang + self.rule("TM1_b"), 6)
        ring_gap = snap_up(max(gap_metal5, gap_topmetal1, self.rule("Mim_b")), grid)
        return MimGeometry(width=width, strap=strap, overhang=overhang, enclosure=self.rule("Mim_c"),
                           tap=tap, ring_gap=ring_gap, ring_gap_metal5=gap_metal5,
                           ring_gap_topmetal1=gap_topmetal1)
