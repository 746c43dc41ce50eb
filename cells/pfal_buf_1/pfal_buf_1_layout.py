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
    function_count, latch_count, _ = counts
    function_height, latch_height, _ = heights
    # latch NMOS outside, from VSS or Y at the side to Y; function NMOS inside, from Y
    left = ["Y" if (latch_count - index) % 2 == 0 else "VSS" for index in range(latch_count)]
    left += ["Y" if index % 2 == 0 else "PC" for index in range(function_count + 1)]
    left_gates = [("Y_N", latch_height)] * latch_count + [("A", function_height)] * function_count
    right = [OTHER_SIDE[net] for net in reversed(left)]
    right_gates = [(OTHER_SIDE[net], height) for net, height in reversed(left_gates)]
    if function_count % 2:
        # an odd number of fingers ends on PC, which both sides share
        nets = left + right[1:]
        kinds = left_gates + right_gates
    else:
        nets = left + right
        kinds = left_gates + [None] + right_gates
    gates = [Gate(slot, *kind) for slot, kind in enumerate(kinds) if kind]
    for gate in gates:
        gate.link = gate.slot in (latch_count - 1, len(nets) - 1 - latch_count)
    return nets, gates


# beside a shorter finger the Activ steps down Gat.d away from that finger's poly
DESIGN = pfal.Design(
    name="pfal_buf_1",
    keys=("w_function", "w_latch_n", "w_latch_p"),
    devices=("function NMOS", "latch NMOS", "latch PMOS"),
    inputs=("A", "A_N"),
    nmos_row=nmos_row,
    activ_step=pfal.PITCH - pfal.HALF_GATE - pfal.POLY_SPACE_ACTIV,
)
widths, plan, build, report = DESIGN.widths, DESIGN.plan, DESIGN.build, DESIGN.report


if __name__ == "__main__":
    DESIGN.main(sys.argv)
