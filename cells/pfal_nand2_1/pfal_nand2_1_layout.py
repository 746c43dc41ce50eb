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
    parallel, series, _, latch, _ = counts
    parallel_height, series_height, discharge_height, latch_height, _ = heights
    # (gate, height, fingers, first column or None to go on from the last, the two diffusion nets, device)
    sections = [
        ("Y_N", latch_height, latch, "Y" if latch % 2 == 0 else "VSS", ("Y", "VSS"), "XMN1"),
        ("A_N", parallel_height, parallel, "Y", ("Y", "PC"), "XMF1"),
        ("B", discharge_height, 1, "VSS", ("VSS", "d1"), "XMD2"),
        ("A", discharge_height, 1, None, ("d1", "Y"), "XMD1"),
        ("B_N", parallel_height, parallel, None, ("Y", "PC"), "XMF2"),
        ("A_N", discharge_height, 1, "VSS", ("VSS", "Y_N"), "XMD3"),
        ("B_N", discharge_height, 1, None, ("Y_N", "VSS"), "XMD4"),
        ("A", series_height, series, "PC" if series % 2 else "n1", ("PC", "n1"), "XMF3"),
        ("B", series_height, series, "n1", ("n1", "Y_N"), "XMF4"),
        ("Y", latch_height, latch, "Y_N", ("Y_N", "VSS"), "XMN2"),
    ]
    nets, gates = [], []
    for net, height, count, first, pair, device in sections:
        first = first or nets[-1]
        if not nets or nets[-1] != first:
            nets.append(first)
        other = pair[1] if first == pair[0] else pair[0]
        for index in range(count):
            # XMF2 lies under the A_N pad, and XMD1 and XMD2 reach A and B over other pads
            gates.append(Gate(len(nets) - 1, net, height, contact=device not in ("XMF2", "XMD1", "XMD2"),
                              discharge=device.startswith("XMD")))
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


def risers(nets, gates):
    """The Y_N diffusion of XMD3 and XMD4, left of the n1 strap, which rises to the Y_N crossing."""
    return sorted({column for gate in gates if gate.discharge and gate.net in ("A_N", "B_N")
                   for column in (gate.slot, gate.slot + 1) if nets[column] == "Y_N"})


def crossings(nets, gates):
    """B_N from XMF2 over XMD3 to XMD4, A from XMD1 to XMF3 and B from XMD2 to XMF4, nested in that order."""
    def slots(net, discharge):
        return [gate.slot for gate in gates if gate.net == net and gate.discharge == discharge and not gate.link]

    return [
        pfal.Crossing("B_N", (slots("B_N", False)[-1], slots("B_N", True)[0]), pfal.LOW),
        pfal.Crossing("A", (slots("A", True)[0], slots("A", False)[0]), pfal.METAL),
        pfal.Crossing("B", (slots("B", True)[0], slots("B", False)[0]), pfal.HIGH),
    ]


# Beside a shorter finger the Activ steps down Act.c from its own gate, which keeps the taller
# fingers next to the latch NMOS clear of the template's NWell at the sides.
DESIGN = pfal.Design(
    name="pfal_nand2_1",
    keys=("w_parallel", "w_series", "w_discharge", "w_latch_n", "w_latch_p"),
    devices=("parallel NMOS", "series NMOS", "discharge NMOS", "latch NMOS", "latch PMOS"),
    inputs=("A", "A_N", "B", "B_N"),
    nmos_row=nmos_row,
    activ_step=pfal.HALF_GATE + pfal.SD_EXTENSION,
    link_shift=pfal.LINK_SHIFT,
    internal=internal,
    own=("d1",),
    crossings=crossings,
    risers=risers,
    most={"w_discharge": 1},
)
widths, plan, build, report = DESIGN.widths, DESIGN.plan, DESIGN.build, DESIGN.report


if __name__ == "__main__":
    DESIGN.main(sys.argv)
