#!/usr/bin/env python3
# ----------------------------------------------------------------------
# block_diagram.py  Draws doc/block_diagram.png
# ----------------------------------------------------------------------

import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

BLOCKS = {
    "photodiode\n(bench model)": (0.2, 2.2, 1.6, 0.9),
    "lumen_core\n64-unit diode, binary legs,\nsteering, 1 pF MIM, reset": (2.6, 1.9, 2.6, 1.5),
    "lumen_comparator\nauto-zeroed first stage,\nreplica, output stage": (6.0, 1.9, 2.4, 1.5),
    "lumen_bias\nbeta multiplier": (7.0, 0.1, 2.0, 0.9),
    "lumen_sar\nsky130_fd_sc_hd": (9.2, 1.9, 2.0, 1.5),
}

ARROWS = [
    ((1.8, 2.65), (2.6, 2.65), "pd"),
    ((5.2, 2.95), (6.0, 2.95), "node"),
    ((6.0, 2.35), (5.2, 2.35), "az, dump"),
    ((8.4, 2.65), (9.2, 2.65), "cmp"),
    ((8.0, 1.0), (8.0, 1.9), "nbias, pbias"),
    ((10.2, 1.9), (10.2, 1.2), ""),
    ((10.2, 1.2), (3.9, 1.2), "rst, sel, selh"),
    ((3.9, 1.2), (3.9, 1.9), " "),
    ((11.2, 2.95), (12.0, 2.95), "code0..5, valid"),
    ((12.0, 2.35), (11.2, 2.35), "clk, en"),
    ((3.9, 4.1), (3.9, 3.4), "iref 508 pA"),
]


def main():
    figure, axes = plt.subplots(figsize=(9, 3.4), dpi=110)
    for label, (x, y, width, height) in BLOCKS.items():
        axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.03",
                                      facecolor="#eef3f8", edgecolor="#28435f"))
        axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=7.5)
    for start, end, label in ARROWS:
        axes.annotate("", xy=end, xytext=start,
                      arrowprops=dict(arrowstyle="->" if label else "-", color="#28435f"))
        if label:
            upright = start[0] == end[0]
            axes.text((start[0] + end[0]) / 2 + (0.08 if upright else 0),
                      (start[1] + end[1]) / 2 + (0 if upright else 0.08), label,
                      ha="left" if upright else "center", va="center" if upright else "bottom",
                      fontsize=6.5)
    axes.set_xlim(0, 13.2)
    axes.set_ylim(0, 4.3)
    axes.axis("off")
    figure.tight_layout()
    figure.savefig(pathlib.Path(__file__).with_name("block_diagram.png"))


if __name__ == "__main__":
    main()
