#!/usr/bin/env python3
"""Plot a hot write, a hot read and a cold read from a read_access run folder, for the datasheet (--8t for the 8T build)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import patterns, rawfile  # noqa: E402

CYCLES = {"hot write, word 3": 8, "hot read, word 3": 9, "cold read, word 6": 7}


def traces_6t(cycle):
    hot = cycle.hot
    return [("clk", "CLK"), ("x1.wlen", "WLEN"),
            (f"x1.xhot.wl{cycle.address}" if hot else "x1.cwl2", "wordline"),
            ("x1.sae_h" if hot else "x1.sae_c", "SAE"),
            ("x1.hbl0" if hot else "x1.cbl0", "BL0"), ("x1.hblb0" if hot else "x1.cblb0", "BLB0"),
            ("q0", "Q0")]


def traces_8t(cycle):
    if not cycle.hot:
        return traces_6t(cycle)
    line = "wwl" if cycle.op == "write" else "rwl"
    bitlines = [("x1.hwbl0", "BL0"), ("x1.hwblb0", "BLB0")] if cycle.op == "write" else [("x1.hrbl0", "BL0"),
                                                                                           ("vm_h", "BL threshold")]
    return [("clk", "CLK"), ("x1.wlen", "WLEN"), (f"x1.xhot.{line}{cycle.address}", "wordline"),
            ("x1.sae_h", "SAE")] + bitlines + [("q0", "Q0")]


def main(folder, output, eight_t=False):
    waves = rawfile.read(Path(folder) / "tran.raw")
    time = rawfile.vector(waves, "time")
    figure, axes = plt.subplots(1, len(CYCLES), figsize=(10, 3.2), sharey=True)
    for axis, (title, index) in zip(axes, CYCLES.items()):
        start, stop = patterns.fall_ns(index) - 1, patterns.fall_ns(index) + 4
        window = (time * 1e9 >= start) & (time * 1e9 <= stop)
        t = time[window] * 1e9 - patterns.fall_ns(index)
        cycle = patterns.READ_ACCESS[index]
        traces = traces_8t(cycle) if eight_t else traces_6t(cycle)
        for name, label in traces:
            style = ":" if label == "BL threshold" else "--" if label.startswith("BL") else "-"
            axis.plot(t, rawfile.vector(waves, name)[window], style, label=label, linewidth=1)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("ns from CLK fall")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[-1].legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if argument != "--8t"]
    if len(arguments) != 2:
        sys.exit("usage: plot_read.py [--8t] RUN_FOLDER OUTPUT_PNG")
    main(arguments[0], arguments[1], eight_t="--8t" in sys.argv[1:])
