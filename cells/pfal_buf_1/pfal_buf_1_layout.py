"""Layout of pfal_buf_1, drawn with klayout.db in nm at the widths chosen by the sizing study."""

import sys
from pathlib import Path

# the script runs as a file from make, so the package is found from the repository
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from glace.layout import pfal  # noqa: E402
from glace.layout.pfal import Gate  # noqa: E402

OTHER_SIDE = {**pfal.OTHER_SIDE, "A": "A_N", "A_N": "A", "VSS": "VSS"}


def nmos_row(counts, heights):
    """(column nets, gates) of the NMOS row, left to right."""
    function_count, _, latch_count, _ = counts
    function_height, discharge_height, latch_height, _ = heights
    # latch NMOS outside, from VSS or Y at the side to Y; function NMOS inside, from Y
    left = ["Y" if (latch_count - index) % 2 == 0 else "VSS" for index in range(latch_count)]
    left += ["Y" if index % 2 == 0 else "PC" for index in range(function_count + 1)]
    left_gates = [("Y_N", latch_height)] * latch_count + [("A", function_height)] * function_count
    right = [OTHER_SIDE[net] for net in reversed(left)]
    right_gates = [(OTHER_SIDE[net], height) for net, height in reversed(left_gates)]

    # The discharge pair sits between the halves on a VSS diffusion of its own, XMD1 from Y and
    # XMD2 to Y_N. An odd number of function fingers ends on PC, so the pair takes breaks at both sides.
    pair = [("A_N", discharge_height), ("A", discharge_height)]
    if function_count % 2:
        nets = left + ["Y", "VSS", "Y_N"] + right
        kinds = left_gates + [None] + pair + [None] + right_gates
    else:
        nets = left + ["VSS"] + right
        kinds = left_gates + pair + right_gates
    gates = [Gate(slot, *kind) for slot, kind in enumerate(kinds) if kind]
    first = len(left) - 1 + function_count % 2
    for gate in gates:
        gate.link = gate.slot in (latch_count - 1, len(nets) - 1 - latch_count)
        gate.discharge = gate.slot in (first, first + 1)
    # XMD1 has no contact under the A pad and joins A_N in poly over the contact of XMD2
    gates[[gate.slot for gate in gates].index(first)].contact = False
    return nets, gates


def crossings(nets, gates):
    """A_N from XMD1 over the contact of XMD2 to the first finger of XMF2."""
    leg = next(gate.slot for gate in gates if not gate.contact)
    landing = next(gate.slot for gate in gates if gate.net == "A_N" and gate.slot > leg)
    return [pfal.Crossing("A_N", (leg, landing), pfal.LOW)]


# beside a shorter finger the Activ steps down Gat.d away from that finger's poly
DESIGN = pfal.Design(
    name="pfal_buf_1",
    keys=("w_function", "w_discharge", "w_latch_n", "w_latch_p"),
    devices=("function NMOS", "discharge NMOS", "latch NMOS", "latch PMOS"),
    inputs=("A", "A_N"),
    nmos_row=nmos_row,
    activ_step=pfal.PITCH - pfal.HALF_GATE - pfal.POLY_SPACE_ACTIV,
    crossings=crossings,
    most={"w_discharge": 1},
)
widths, plan, build, report = DESIGN.widths, DESIGN.plan, DESIGN.build, DESIGN.report


if __name__ == "__main__":
    DESIGN.main(sys.argv)
