import re
from pathlib import Path

import pytest

from glace import spice
from layouts import library

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "schematic"
CELLS_DOC = ROOT / "doc" / "cells.rst"
BODIES = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}


def cell_table(path=CELLS_DOC):
    """{cell: (pins, transistors)} from the first list-table of doc/cells.rst."""
    rows = []
    for line in path.read_text().splitlines():
        if rows and not line.startswith("   "):
            break
        if line.startswith("   * - "):
            rows.append([line[7:].strip()])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:].strip())
    if not rows or rows[0][:4] != ["Cell", "Function", "Pins (besides VDD, VSS)", "Transistors"]:
        raise ValueError(f"{path} has no cell table")
    table = {}
    for row in rows[1:]:
        count = int(row[3]) if row[3].isdigit() else None
        table[row[0]] = ([pin.strip() for pin in row[2].split(",")], count)
    return table


def check(path, cell, pins, transistors):
    """The schematic's .subckt of cell, held to its row of the table; fails with SpiceError."""
    ports = spice.ports(path, cell)
    expected = sorted(pins) + ["VDD", "VSS"]
    if ports != expected:
        raise spice.SpiceError(f"{path}: ports of {cell} are {' '.join(ports)}, not {' '.join(expected)}")
    found = spice.devices(path, cell)
    if transistors is not None and len(found) != transistors:
        raise spice.SpiceError(f"{path}: {cell} has {len(found)} transistors, not {transistors}")
    for name, nets, model, parameters in found:
        if parameters["l"] != "0.13u":
            raise spice.SpiceError(f"{path}: {name} has l={parameters['l']}, not 0.13u")
        if not re.fullmatch(r"[0-9.]+u", parameters["w"]):
            raise spice.SpiceError(f"{path}: {name} has w={parameters['w']}, not a width in um")
        if nets[3] != BODIES[model]:
            raise spice.SpiceError(f"{path}: the body of {name} is {nets[3]}, not {BODIES[model]}")
    return found


@pytest.mark.parametrize("cell", library()[0])
def test_library_schematic(cell):
    table = cell_table()
    assert cell in table, f"{cell} is not in the cell table of doc/cells.rst"
    pins, transistors = table[cell]
    check(ROOT / "cells" / cell / f"{cell}.spice", cell, pins, transistors)


def test_table_rows():
    table = cell_table()
    assert table["pfal_ha_1"] == (["A", "A_N", "B", "B_N", "PC", "S", "S_N", "CO", "CO_N"], 32)
    assert table["cmos2pfal_1"] == (["A", "PC", "Y", "Y_N"], 8)
    assert table["pfal2cmos_dlat_1"] == (["D", "D_N", "EN", "Q"], 9)


def test_missing_table(tmp_path):
    path = tmp_path / "cells.rst"
    path.write_text("Cells\n=====\n")
    with pytest.raises(ValueError, match="no cell table"):
        cell_table(path)


NAND2 = (["A", "A_N", "B", "B_N", "PC", "Y", "Y_N"], 8)


@pytest.mark.parametrize("case, message", [
    ("no_ends", "has no .ends"),
    ("port_order", "ports of pfal_nand2_1 are A A_N B B_N PC Y_N Y VDD VSS"),
    ("missing_port", "ports of pfal_nand2_1 are A A_N B PC Y Y_N VDD VSS"),
    ("no_width", "XMF3 has no w"),
    ("other_model", "is not an instance of sg13_lv_nmos or sg13_lv_pmos"),
    ("dangling", "net n1, n2 of pfal_nand2_1 reaches only one device terminal"),
    ("unused_port", "port B_N of pfal_nand2_1 reaches no device"),
    ("seven_devices", "has 7 transistors, not 8"),
    ("long_gate", "XMF1 has l=0.15u"),
    ("body", "the body of XMP1 is PC, not VDD"),
    ("twice", "names a device twice"),
])
def test_garbled_schematic_fails(case, message):
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        check(CASES / f"{case}.spice", "pfal_nand2_1", *NAND2)


def test_good_case_passes():
    assert len(check(CASES / "good.spice", "pfal_nand2_1", *NAND2)) == 8


def test_missing_schematic(tmp_path):
    with pytest.raises(spice.SpiceError, match="no schematic at"):
        check(tmp_path / "absent.spice", "pfal_nand2_1", *NAND2)


def test_every_cell_folder_is_signed_off():
    folders = sorted(path.name for path in (ROOT / "cells").iterdir() if path.is_dir())
    assert folders == sorted(library()[0])
