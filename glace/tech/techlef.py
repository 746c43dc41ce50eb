"""Read a technology LEF and hold the lclayout technology to its values."""

import argparse
import importlib.util
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lclayout.layout.layers import (
    l_metal1, l_metal2, l_ndiff_contact, l_pdiff_contact, l_poly_contact, l_via1,
)

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
TECH_FILE = Path(__file__).with_name("sg13g2.py")

# lines that open or close a block and end without ';'
HEADERS = {"LAYER", "VIA", "VIARULE", "SITE", "MACRO", "UNITS", "PROPERTYDEFINITIONS", "NONDEFAULTRULE", "END"}


class LefError(Exception):
    pass


class TechMismatch(Exception):
    pass


@dataclass
class Layer:
    name: str
    statements: list = field(default_factory=list)

    def find(self, keyword):
        return [words for words in self.statements if words[0] == keyword]


@dataclass
class Via:
    name: str
    default: bool
    rects: dict = field(default_factory=dict)


@dataclass
class TechLef:
    path: str
    microns: int = 0
    grid: float = 0.0
    layers: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)

    def layer(self, name):
        if name not in self.layers:
            raise LefError(f"{self.path}: the technology LEF has no layer {name}")
        return self.layers[name]

    def value(self, layer, keyword):
        found = self.layer(layer).find(keyword)
        if not found:
            raise LefError(f"{self.path}: layer {layer} has no {keyword}")
        return number(self.path, found[0], 1)

    def spacing(self, layer):
        """The least spacing of a layer: a plain SPACING, else the first entry of its SPACINGTABLE."""
        for words in self.layer(layer).find("SPACING"):
            if len(words) == 2:
                return number(self.path, words, 1)
        for words in self.layer(layer).find("SPACINGTABLE"):
            if "WIDTH" in words:
                at = words.index("WIDTH")
                return number(self.path, words, at + 2)
        raise LefError(f"{self.path}: layer {layer} has no plain SPACING and no SPACINGTABLE")

    def enclosure(self, layer, side=None):
        """The larger of the two values of a cut layer's ENCLOSURE, BELOW or ABOVE or, without side, plain."""
        for words in self.layer(layer).find("ENCLOSURE"):
            values = words[1:]
            if side is None and values[0] not in ("BELOW", "ABOVE"):
                return max(number(self.path, words, 1), number(self.path, words, 2))
            if side is not None and values[0] == side:
                return max(number(self.path, words, 2), number(self.path, words, 3))
        raise LefError(f"{self.path}: layer {layer} has no ENCLOSURE {side or ''}".rstrip())

    def cut_size(self, layer):
        """The WIDTH of a cut layer, else the side of the square cut of its DEFAULT vias, which must agree."""
        if self.layer(layer).find("WIDTH"):
            return self.value(layer, "WIDTH")
        sides = set()
        cuts = [(via, rect) for via in self.vias.values() if via.default for rect in via.rects.get(layer, [])]
        for via, (left, bottom, right, top) in cuts:
            width, height = round(right - left, 6), round(top - bottom, 6)
            if width != height:
                raise LefError(f"{self.path}: via {via.name} has a {width} by {height} um cut on {layer}")
            sides.add(width)
        if not sides:
            raise LefError(f"{self.path}: layer {layer} has no WIDTH and no DEFAULT via cuts it")
        if len(sides) > 1:
            raise LefError(f"{self.path}: the DEFAULT vias cut {layer} in sizes {sorted(sides)} um")
        return sides.pop()


def number(path, words, index):
    try:
        return float(words[index])
    except (IndexError, ValueError):
        raise LefError(f"{path}: no number at word {index + 1} of '{' '.join(words)} ;'") from None


def statements(path, text):
    """(line number, words) of every statement; keywords are upper-cased, names kept."""
    found = []
    words = []
    for line_number, line in enumerate(text.splitlines(), 1):
        tokens = line.split("#", 1)[0].replace(";", " ; ").split()
        if not tokens:
            continue
        if not words and tokens[0].upper() in HEADERS and ";" not in tokens:
            found.append((line_number, [tokens[0].upper()] + tokens[1:]))
            continue
        for token in tokens:
            if token != ";":
                words.append(token.upper() if not words else token)
            elif words:
                found.append((line_number, words))
                words = []
    if words:
        raise LefError(f"{path}: the file ends inside the statement '{' '.join(words)}'")
    return found


def parse_text(text, path="<text>"):
    lef = TechLef(path)
    block = None
    via_layer = None
    for line_number, words in statements(path, text):
        at = f"{path}, line {line_number}"
        keyword = words[0]
        if block is None:
            if keyword == "END":
                if words[1:] == ["LIBRARY"]:
                    return checked(lef)
                raise LefError(f"{at}: END {' '.join(words[1:])} closes no block")
            if keyword in HEADERS and len(words) < 2 and keyword not in ("UNITS", "PROPERTYDEFINITIONS"):
                raise LefError(f"{at}: {keyword} without a name")
            if keyword in ("UNITS", "PROPERTYDEFINITIONS"):
                block = (keyword, keyword)
            elif keyword in HEADERS:
                block = (keyword, words[1])
                if keyword == "LAYER":
                    lef.layers[words[1]] = Layer(words[1])
                elif keyword == "VIA":
                    lef.vias[words[1]] = Via(words[1], "DEFAULT" in words[2:])
                    via_layer = None
            elif keyword == "MANUFACTURINGGRID":
                lef.grid = number(path, words, 1)
            continue

        kind, name = block
        if keyword == "END":
            if words[1:] != [name]:
                raise LefError(f"{at}: END {' '.join(words[1:])} inside {kind} {name}")
            block = None
        elif kind == "LAYER":
            lef.layers[name].statements.append(words)
        elif kind == "VIA" and keyword == "LAYER":
            via_layer = words[1]
        elif kind == "VIA" and keyword == "RECT":
            if via_layer is None:
                raise LefError(f"{at}: RECT before any LAYER in via {name}")
            rect = tuple(number(path, words, index) for index in range(1, 5))
            lef.vias[name].rects.setdefault(via_layer, []).append(rect)
        elif kind == "UNITS" and keyword == "DATABASE":
            lef.microns = int(number(path, words, 2))

    if block is not None:
        raise LefError(f"{path}: the file ends inside {block[0]} {block[1]}")
    raise LefError(f"{path}: the file ends without END LIBRARY")


def checked(lef):
    if not lef.layers:
        raise LefError(f"{lef.path}: no LAYER found")
    if not lef.microns:
        raise LefError(f"{lef.path}: no UNITS DATABASE MICRONS found")
    return lef


def parse(path):
    path = Path(path)
    if not path.is_file():
        raise LefError(f"no technology LEF at {path}")
    return parse_text(path.read_text(), str(path))


def kit_lef():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_LEF


# names that the comparison and the grid check read
REQUIRED = (
    "db_unit", "manufacturing_grid", "wire_width", "minimum_width", "min_spacing", "min_area", "via_size",
    "minimum_enclosure", "minimum_notch", "unit_cell_width", "unit_cell_height", "power_rail_width",
    "transistor_offset_y", "routing_grid_pitch_x", "routing_grid_pitch_y", "grid_offset_x", "grid_offset_y",
    "grid_ys", "gate_length_nmos", "gate_length_pmos", "gate_extension",
)


def load_tech(path=TECH_FILE):
    path = Path(path)
    if not path.is_file():
        raise TechMismatch(f"no lclayout technology file at {path}")
    spec = importlib.util.spec_from_file_location("glace_lclayout_tech", path)
    tech = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(tech)
    except Exception as error:
        raise TechMismatch(f"the technology file {path} cannot be loaded: {type(error).__name__}: {error}") from None
    missing = [name for name in REQUIRED if not hasattr(tech, name)]
    if missing:
        raise TechMismatch(f"the technology file {path} does not define {', '.join(missing)}")
    return tech


def quantities(tech, lef):
    """(name, value in the tech file, value in the LEF, relation) for every quantity both state, in nm."""
    nm = 1e-6 / tech.db_unit

    def length(um):
        return round(um * nm)

    def area(um2):
        return round(um2 * nm * nm)

    contacts = (l_ndiff_contact, l_pdiff_contact, l_poly_contact)
    rows = [("database unit", round(1e-6 / tech.db_unit), lef.microns, "=")]
    if lef.grid:
        rows.append(("manufacturing grid", tech.manufacturing_grid, length(lef.grid), "="))
    for layer, lef_name in ((l_metal1, "Metal1"), (l_metal2, "Metal2")):
        rows += [
            (f"{lef_name} width", tech.wire_width[layer], length(lef.value(lef_name, "WIDTH")), "="),
            (f"{lef_name} minimum width", tech.minimum_width[layer], length(lef.value(lef_name, "WIDTH")), "="),
            (f"{lef_name} spacing", tech.min_spacing[(layer, layer)], length(lef.spacing(lef_name)), "="),
            (f"{lef_name} area", tech.min_area[layer], area(lef.value(lef_name, "AREA")), "="),
        ]
    for contact in contacts:
        rows += [
            (f"Cont size ({contact})", tech.via_size[contact], length(lef.cut_size("Cont")), "="),
            (f"Cont spacing ({contact})", tech.min_spacing[(contact, contact)], length(lef.spacing("Cont")), "="),
            (f"Metal1 enclosure of Cont ({contact})", tech.minimum_enclosure[(l_metal1, contact)],
             length(lef.enclosure("Cont")), ">="),
        ]
    rows += [
        ("Via1 size", tech.via_size[l_via1], length(lef.cut_size("Via1")), "="),
        ("Via1 spacing", tech.min_spacing[(l_via1, l_via1)], length(lef.spacing("Via1")), "="),
        ("Metal1 enclosure of Via1", tech.minimum_enclosure[(l_metal1, l_via1)],
         length(lef.enclosure("Via1", "BELOW")), ">="),
        ("Metal2 enclosure of Via1", tech.minimum_enclosure[(l_metal2, l_via1)],
         length(lef.enclosure("Via1", "ABOVE")), ">="),
    ]
    return rows


def lengths(tech):
    """Every length of the tech file, with its name, for the manufacturing grid."""
    found = [(name, getattr(tech, name)) for name in (
        "unit_cell_width", "unit_cell_height", "power_rail_width", "transistor_offset_y",
        "routing_grid_pitch_x", "routing_grid_pitch_y", "grid_offset_x", "grid_offset_y",
        "gate_length_nmos", "gate_length_pmos", "gate_extension")]
    found += [(f"grid_ys {y}", y) for y in tech.grid_ys]
    for table in ("wire_width", "minimum_width", "via_size", "minimum_enclosure", "min_spacing", "minimum_notch"):
        found += [(f"{table}[{key}]", value) for key, value in getattr(tech, table).items()]
    return found


def mismatches(tech, lef):
    faults = []
    for name, ours, theirs, relation in quantities(tech, lef):
        if relation == "=" and ours != theirs:
            faults.append(f"{name}: {ours} nm in the tech file, {theirs} nm in the technology LEF")
        if relation == ">=" and ours < theirs:
            faults.append(f"{name}: {ours} nm in the tech file, under the {theirs} nm of the technology LEF")
    grid = round(lef.grid * 1e-6 / tech.db_unit) if lef.grid else tech.manufacturing_grid
    for name, value in lengths(tech):
        if value % grid:
            faults.append(f"{name}: {value} nm is off the {grid} nm manufacturing grid")
    return faults


def check(tech, lef):
    faults = mismatches(tech, lef)
    if faults:
        raise TechMismatch("; ".join(faults))
    return quantities(tech, lef)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glace.tech.techlef", description=__doc__)
    parser.add_argument("lef", nargs="?", help="technology LEF (default: the kit's)")
    parser.add_argument("--tech", default=str(TECH_FILE), help="lclayout technology file")
    args = parser.parse_args(argv)
    try:
        rows = check(load_tech(args.tech), parse(args.lef or kit_lef()))
    except (LefError, TechMismatch) as error:
        print(f"techlef: {error}", file=sys.stderr)
        return 1
    for name, ours, theirs, relation in rows:
        print(f"{name:45} {ours:>8} {relation:>2} {theirs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
