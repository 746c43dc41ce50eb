"""Hand-written ngspice benches, run from the repository root and held to the bounds of their figures."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from glace import ngspice

ROOT = Path(__file__).resolve().parents[1]

INCLUDE = re.compile(r"^(\s*\.inc(?:lude)?\s+)(['\"]?)([^'\"\s]+)\2(.*)$", re.IGNORECASE)
EXTRACTED = re.compile(r"^build/extracted/([\w.]+)\.spice$")
NAME = re.compile(r"^[a-z_][a-z0-9_]*$")
BOUND_KEYS = {"min", "max", "unit"}


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    min: float = None
    max: float = None
    unit: str = ""

    def misses(self, value):
        """Why value is outside the bounds, or None."""
        if not math.isfinite(value):
            return f"{self.name} = {value} is not a number"
        if self.min is not None and value < self.min:
            return f"{self.name} = {value:.6g} is below its min {self.min:g}"
        if self.max is not None and value > self.max:
            return f"{self.name} = {value:.6g} is above its max {self.max:g}"
        return None


def shown(path, root=ROOT):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path(root).resolve()))
    except ValueError:
        return str(path)


def load_figures(path):
    """The figures that a bench must print, from the [figures] tables of its toml file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no figures file at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"figures"})
    if unknown:
        raise BenchError(f"{path}: unknown key {', '.join(unknown)}")
    tables = data.get("figures")
    if not isinstance(tables, dict) or not tables:
        raise BenchError(f"{path}: no [figures.NAME] tables")

    figures = []
    for name, bounds in tables.items():
        if not NAME.match(name):
            raise BenchError(f"{path}: figure name '{name}' must be lower case letters, digits and underscores")
        if not isinstance(bounds, dict):
            raise BenchError(f"{path}: figures.{name} must be a table")
        unknown = sorted(set(bounds) - BOUND_KEYS)
        if unknown:
            raise BenchError(f"{path}: figures.{name} has unknown key {', '.join(unknown)}")
        for key in ("min", "max"):
            value = bounds.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
                raise BenchError(f"{path}: figures.{name}.{key} must be a number")
        figure = Figure(name, bounds.get("min"), bounds.get("max"), str(bounds.get("unit", "")))
        if figure.min is not None and figure.max is not None and figure.min > figure.max:
            raise BenchError(f"{path}: figures.{name} has min {figure.min:g} above max {figure.max:g}")
        figures.append(figure)
    return figures


def prepare(deck, root=ROOT, schematic=False):
    """The deck's text with every .include made absolute from root, and whether it includes cells.

    With schematic, an extracted cell (build/extracted/CELL.spice) is replaced by the cell's
    schematic, which has the same .subckt name and ports.
    """
    deck = Path(deck)
    if not deck.is_file():
        raise BenchError(f"no bench at {deck}")
    root = Path(root).resolve()
    where = shown(deck, root)
    lines = []
    cells = False
    for number, line in enumerate(deck.read_text().splitlines(), 1):
        match = INCLUDE.match(line)
        if match:
            head, _, target, rest = match.groups()
            if Path(target).is_absolute():
                raise BenchError(f"{where}:{number}: .include {target} must be a path from the repository root")
            extracted = EXTRACTED.match(target)
            cells = cells or bool(extracted)
            if schematic and extracted:
                cell = extracted.group(1)
                target = f"cells/{cell}/{cell}.spice"
            path = root / target
            if not path.is_file():
                hint = " (make benches extracts it)" if extracted and not schematic else ""
                raise BenchError(f"{where}:{number}: no netlist at {target}{hint}")
            line = f"{head}{path}{rest}"
        lines.append(line)
    return "\n".join(lines) + "\n", cells


@dataclass
class Result:
    deck: str
    figures: list
    values: dict
    # where the cells came from, empty for a deck without cells
    netlists: str = ""

    def misses(self):
        return [miss for figure in self.figures if (miss := figure.misses(self.values[figure.name]))]

    def title(self):
        return f"{self.deck} on the {self.netlists} netlists" if self.netlists else self.deck

    def table(self):
        rows = [("figure", "value", "min", "max", "unit", "")]
        for figure in self.figures:
            value = self.values[figure.name]
            rows.append((figure.name, f"{value:.6g}", bound_text(figure.min), bound_text(figure.max), figure.unit,
                         "miss" if figure.misses(value) else "pass"))
        widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
        return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows)

    def write(self, path, command):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        lines = [f"# generated by glace/bench.py ({command}) from {self.title()}"]
        lines += [f"{name} = {value:.7g}" for name, value in self.values.items()]
        path.write_text("\n".join(lines) + "\n")


def bound_text(value):
    return "" if value is None else f"{value:g}"


def folder_name(deck, schematic):
    return Path(deck).stem + ("_schematic" if schematic else "")


def run(deck, figures_path=None, root=ROOT, folder=None, schematic=False, spiceinit=None):
    """The figures of one run of the bench, which must print every figure of its toml file."""
    deck = Path(deck)
    figures = load_figures(figures_path or deck.with_suffix(".toml"))
    text, cells = prepare(deck, root, schematic)
    folder = Path(folder) if folder else Path(root) / "build" / "benches" / folder_name(deck, schematic)
    try:
        found = ngspice.run(text, folder, [figure.name for figure in figures], spiceinit=spiceinit)
    except ngspice.SimulationError as error:
        raise BenchError(f"{shown(deck, root)}: {error}") from None
    values = {figure.name: found[figure.name] for figure in figures}
    netlists = ("schematic" if schematic else "extracted") if cells else ""
    return Result(shown(deck, root), figures, values, netlists)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glace.bench")
    parser.add_argument("deck", help="benches/interface/NAME.sp, with its bounds in NAME.toml beside it")
    parser.add_argument("--schematic", action="store_true", help="the cells' schematics in place of build/extracted")
    parser.add_argument("--figures", help="file for the figures (default: the run folder's NAME.figures)")
    parser.add_argument("--command", default="python -m glace.bench", help="the command named in the figures file")
    args = parser.parse_args(argv)

    deck = Path(args.deck)
    try:
        result = run(deck, schematic=args.schematic)
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    print(result.title())
    print(result.table())

    out = args.figures or ROOT / "build" / "benches" / folder_name(deck, args.schematic) / f"{deck.stem}.figures"
    result.write(out, args.command)
    misses = result.misses()
    for miss in misses:
        print(f"bench: {result.deck}: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
