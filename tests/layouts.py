"""Test layouts: the library's cells and GDS files built from the shape lists in tests/cases."""

import tomllib
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "glace.toml"


def library():
    """(cell names, layout path pattern) from the sign-off configuration."""
    config = tomllib.loads(CONFIG.read_text())
    names = list(config["library"]["cells"])
    names += [cell["name"] for cell in config.get("cell", []) if cell["name"] not in names]
    return names, config["library"]["layout"]


def built(cell):
    """The GDS of a library cell, which make must have built."""
    path = ROOT / library()[1].format(cell=cell)
    if not path.is_file():
        raise AssertionError(f"{path} is not built; run make cells first")
    return path


def build(case, out):
    """Write the cells of a shape list to a GDS file and return its path.

    Each line is 'cell NAME', 'box L/D LEFT BOTTOM RIGHT TOP' or 'text L/D STRING X Y', in nm;
    lines starting with # are comments.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = None
    for row, line in enumerate(case.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        try:
            if words[0] == "cell" and len(words) == 2:
                cell = layout.create_cell(words[1])
                continue
            kind, (layer, datatype), values = words[0], map(int, words[1].split("/")), words[2:]
            if kind == "box" and len(values) == 4:
                cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*map(int, values)))
            elif kind == "text" and len(values) == 3:
                text = db.Text(values[0], db.Trans(int(values[1]), int(values[2])))
                cell.shapes(layout.layer(layer, datatype)).insert(text)
            else:
                raise ValueError(line)
        except (ValueError, AttributeError):
            raise ValueError(f"{case}:{row}: cannot read '{line}'") from None
    layout.write(str(out))
    return out
