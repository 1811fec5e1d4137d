#!/usr/bin/env python3
"""Block diagram of the stage for the datasheet: python3 doc/block_diagram.py [PNG]."""

import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

OUTPUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "datasheet", "block_diagram.png")

# name: (left, bottom, width, height, label)
BLOCKS = {
    "bias": (4, 47, 22, 10, "bias generator\n(bias)"),
    "cmfb": (60, 47, 22, 10, "switched-capacitor\nCMFB (cmfb)"),
    "boost_n": (4, 26, 20, 11, "NMOS-cascode\nbooster (boost_n)"),
    "main": (33, 25, 24, 13, "main OTA, folded\ncascode (ota_main)"),
    "boost_p": (66, 26, 20, 11, "PMOS-cascode\nbooster (boost_p)"),
    "network": (14, 4, 62, 11, "switched-capacitor network (sc_network)\nCs, Cf 1 pF per side, transmission gates"),
    "array": (83, 4, 16, 11, "converter's array\n1 pF per side"),
}
OUTSIDE = {"array"}
CORE = (1.5, 22.5, 87, 18)


def box(axes, name):
    left, bottom, width, height, label = BLOCKS[name]
    dashed = name in OUTSIDE
    axes.add_patch(FancyBboxPatch((left, bottom), width, height, boxstyle="round,pad=0.3",
                                  facecolor="white" if dashed else "#e8eef7", edgecolor="black",
                                  linestyle="--" if dashed else "-", linewidth=1.0))
    axes.text(left + width / 2, bottom + height / 2, label, ha="center", va="center", fontsize=7.5)


def arrow(axes, start, end, label=None, where=None, both=False, align="center"):
    axes.annotate("", xy=end, xytext=start,
                  arrowprops=dict(arrowstyle="<|-|>" if both else "-|>", color="black", linewidth=0.9,
                                  shrinkA=0, shrinkB=0, mutation_scale=8))
    if label:
        x, y = where or ((start[0] + end[0]) / 2, (start[1] + end[1]) / 2)
        axes.text(x, y, label, ha=align, va="center", fontsize=6.5,
                  bbox=dict(facecolor="white", edgecolor="none", pad=0.5))


def draw(path):
    figure, axes = plt.subplots(figsize=(7.2, 4.4), dpi=100)
    axes.set_xlim(-6, 101)
    axes.set_ylim(-5, 63)
    axes.axis("off")

    # ota_core, the drawn block
    left, bottom, width, height = CORE
    axes.add_patch(FancyBboxPatch((left, bottom), width, height, boxstyle="round,pad=0.3", facecolor="none",
                                  edgecolor="0.5", linestyle=":", linewidth=1.0))
    axes.text(left + 0.8, bottom + height - 1.2, "ota_core (drawn)", fontsize=6.5, color="0.35", va="top")

    for name in BLOCKS:
        box(axes, name)

    # booster loops on the cascodes
    arrow(axes, (24.3, 31.5), (32.7, 31.5), "FN, GN", both=True)
    arrow(axes, (57.3, 31.5), (65.7, 31.5), "FP, GP", both=True)

    # signal path
    arrow(axes, (38, 15.3), (38, 24.7), "SUMP, SUMN", align="center")
    arrow(axes, (52, 24.7), (52, 15.3), "OTP, OTN", align="center")
    arrow(axes, (76.3, 9.5), (82.7, 9.5))
    axes.text(79.5, 12.5, "OUTP\nOUTN", ha="center", va="bottom", fontsize=6.5)

    # common-mode loop
    arrow(axes, (55, 38.3), (63, 46.7), "OTP, OTN", where=(55.5, 43.5))
    arrow(axes, (67, 46.7), (57.3, 35.5), "VCMFB", where=(66, 43))

    # bias lines
    arrow(axes, (20, 46.7), (36, 38.3), "VBN VBP VCN VCP\nVRN VRP", where=(19, 41.5))
    arrow(axes, (26.3, 52), (59.7, 52), "VBN", where=(43, 52))

    # pins
    pin = dict(fontsize=7, fontweight="bold", va="center")
    axes.text(-5.5, 52, "IREF", **pin)
    arrow(axes, (-0.5, 52), (3.7, 52))
    axes.text(-5.5, 11.5, "INP, INN", **pin)
    axes.text(-5.5, 7.5, "VCMI, VCMO", **pin)
    arrow(axes, (7.5, 11.5), (13.7, 11.5))
    arrow(axes, (10, 7.5), (13.7, 7.5))
    axes.text(45, -3.5, "P1, P1E, P2", ha="center", **pin)
    arrow(axes, (45, -2), (45, 3.7))
    axes.text(71, 61.5, "VCMO, P1, P2", ha="center", **pin)
    arrow(axes, (71, 60.3), (71, 57.7))
    axes.text(99, -3.5, "P2E (converter)", ha="right", fontsize=6.5, va="center")
    arrow(axes, (91, -2), (91, 3.7))

    figure.patch.set_facecolor("white")
    figure.tight_layout(pad=0.2)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=100, facecolor="white")
    plt.close(figure)


def main(argv):
    draw(argv[0] if argv else OUTPUT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
