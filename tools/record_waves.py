"""Record the DUT's rails of one sizing chain over one wave, as the residue fixture of tests/test_sizing.py."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from glace import sizing  # noqa: E402

COLUMNS = ["v(s2_y)", "v(s2_y_n)", "v(pc_dut)"]
RECORDED_WAVE = 6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("--widths", nargs=3, type=float, metavar=("W_FUNCTION", "W_LATCH_N", "W_LATCH_P"), required=True)
    parser.add_argument("--folder", default="build/sizing/record")
    args = parser.parse_args()

    cell = sizing.load(args.config)
    widths = dict(zip(["w_function", "w_latch_n", "w_latch_p"], args.widths))
    run = sizing.Run("slow", sizing.RULE_SLOW_MHZ, cell.max_capacitance_ff, "alt")
    result = sizing.simulate(cell, widths, run, args.folder)

    period = 1e-6 / run.mhz
    start = RECORDED_WAVE * period + sizing.DUT * period / 4
    times = result.waves["time"]
    keep = (times >= start) & (times <= start + 1.5 * period)
    table = np.column_stack([times[keep]] + [result.waves[name][keep] for name in COLUMNS])
    header = (
        f"# recorded by tools/record_waves.py from the sizing chain of {cell.name} "
        f"({sizing.width_text(widths)}, {run.tag()}), wave {RECORDED_WAVE}\n"
        + " ".join(["time"] + COLUMNS)
    )
    np.savetxt(args.out, table, fmt="%.6e", header=header, comments="")


if __name__ == "__main__":
    main()
