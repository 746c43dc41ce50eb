"""Layout of pfal_nand2_1, drawn with klayout.db in nm at the widths chosen by the sizing study."""

import sys
from pathlib import Path

# the script runs as a file from make, so the package is found from the repository
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glace.layout import pfal  # noqa: E402
from glace.layout.pfal import Gate  # noqa: E402


def nmos_row(counts, heights):
    """(column nets, gates) of the NMOS row, left to right.

    Sections that meet on different nets are split by a break in the Activ, one column wide.
    """
    parallel, series, latch, _ = counts
    parallel_height, series_height, latch_height, _ = heights
    # (gate, height, fingers, first column or None to go on from the last, the two diffusion nets)
    sections = [
        ("Y_N", latch_height, latch, "Y" if latch % 2 == 0 else "VSS", ("Y", "VSS")),
        ("A_N", parallel_height, parallel, "Y", ("Y", "PC")),
        ("B_N", parallel_height, parallel, None, ("Y", "PC")),
        ("A", series_height, series, "PC", ("PC", "n1")),
        ("B", series_height, series, "n1", ("n1", "Y_N")),
        ("Y", latch_height, latch, "Y_N", ("Y_N", "VSS")),
    ]
    nets, gates = [], []
    for net, height, count, first, pair in sections:
        first = first or nets[-1]
        if not nets or nets[-1] != first:
            nets.append(first)
        other = pair[1] if first == pair[0] else pair[0]
        for index in range(count):
            gates.append(Gate(len(nets) - 1, net, height))
            nets.append(other if index % 2 == 0 else first)
    gates[latch - 1].link = True
    gates[-latch].link = True
    return nets, gates


def series_node(nets, gates):
    """Columns of n1 that join at the strap over XMF3, and those that join at the bus beside the VSS rail."""
    beside = {}
    for gate in gates:
        for column in (gate.slot, gate.slot + 1):
            if nets[column] == "n1":
                beside.setdefault(gate.net, set()).add(column)
    upper, lower = sorted(beside["A"]), sorted(beside["B"])
    # XMF3's n1 columns meet the first column of XMF4 at the strap, and XMF4's own at the bus
    strap = sorted(set(upper) | {lower[0]}) if set(upper) != {lower[0]} else []
    bus = lower if len(lower) > 1 else []
    return strap, bus


def internal(nets, gates):
    strap, bus = series_node(nets, gates)
    return {"n1": bus}, strap


# Beside a shorter finger the Activ steps down Act.c from its own gate, which keeps the taller
# fingers next to the latch NMOS clear of the template's NWell at the sides.
DESIGN = pfal.Design(
    name="pfal_nand2_1",
    keys=("w_parallel", "w_series", "w_latch_n", "w_latch_p"),
    devices=("parallel NMOS", "series NMOS", "latch NMOS", "latch PMOS"),
    inputs=("A", "A_N", "B", "B_N"),
    nmos_row=nmos_row,
    activ_step=pfal.HALF_GATE + pfal.SD_EXTENSION,
    link_shift=pfal.LINK_SHIFT,
    internal=internal,
)
widths, plan, build, report = DESIGN.widths, DESIGN.plan, DESIGN.build, DESIGN.report


if __name__ == "__main__":
    DESIGN.main(sys.argv)
