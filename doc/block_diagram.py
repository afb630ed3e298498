# ==============================================================================
# block_diagram.py : generates doc/block_diagram.png of the DLL
# ==============================================================================
"""Generates doc/block_diagram.png: build/venv/bin/python doc/block_diagram.py"""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyBboxPatch

COMMAND = "build/venv/bin/python doc/block_diagram.py"

ANALOG = "#dce9f5"
LOGIC  = "#f5e6c8"
OUTPUT = "#dff0d8"
EDGE   = "#333333"


def block(axes, x, y, width, height, label, colour=ANALOG, size=8):
    axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.02",
                                  facecolor=colour, edgecolor=EDGE, linewidth=0.9))
    axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=size)


def arrow(axes, start, end, label="", offset=(0.0, 0.12), both=False):
    style = "<|-|>" if both else "-|>"
    axes.annotate("", xy=end, xytext=start,
                  arrowprops=dict(arrowstyle=style, color=EDGE, linewidth=0.8, shrinkA=0, shrinkB=0))
    if label:
        middle = ((start[0] + end[0]) / 2 + offset[0], (start[1] + end[1]) / 2 + offset[1])
        axes.text(*middle, label, ha="center", va="bottom", fontsize=6.5, color="#444444")


def draw(path):
    figure, axes = plt.subplots(figsize=(9.0, 5.4), dpi=100)
    axes.set_xlim(-0.1, 14)
    axes.set_ylim(0, 8.4)
    axes.axis("off")

    # Line
    block(axes, 0.9, 6.7, 1.5, 0.8, "ref_buffer\ninverter and\nreplica stage", size=7)
    axes.add_patch(FancyBboxPatch((3.0, 6.6), 5.6, 1.0, boxstyle="round,pad=0.02",
                                  facecolor="white", edgecolor=EDGE, linewidth=0.9))
    for stage in range(8):
        block(axes, 3.12 + stage * 0.68, 6.75, 0.56, 0.5, str(stage + 1), size=7)
    axes.text(5.8, 7.75, "delay line, eight delay_stage (NAND2 varactor bands and trims)",
              ha="center", fontsize=7)
    arrow(axes, (0.1, 7.1), (0.9, 7.1), "ref_in")
    arrow(axes, (2.4, 7.1), (3.0, 7.1), "tap0")
    arrow(axes, (8.6, 7.1), (9.3, 7.1), "tap1..8")

    # Loop
    block(axes, 0.9, 4.9, 1.5, 0.7, "phase_detector")
    block(axes, 2.8, 4.9, 1.4, 0.7, "charge_pump")
    block(axes, 4.6, 4.9, 1.3, 0.7, "loop_filter\ncap_cmim", size=7)
    block(axes, 6.3, 4.9, 1.2, 0.7, "line_bias")
    block(axes, 2.8, 3.7, 1.4, 0.7, "bias_mirror\nrppd", size=7)
    block(axes, 4.6, 3.7, 1.3, 0.7, "preset_switch", size=7)
    block(axes, 6.3, 3.7, 1.6, 0.7, "vctrl_monitor", size=7)
    arrow(axes, (1.65, 6.7), (1.65, 5.6), "tap0", offset=(0.25, 0.0))
    axes.plot([8.1, 8.1, 2.2], [6.75, 6.3, 6.3], color=EDGE, linewidth=0.8)
    arrow(axes, (2.2, 6.3), (2.2, 5.6))
    axes.text(2.4, 6.0, "tap8", fontsize=6.5, color="#444444")
    arrow(axes, (2.4, 5.25), (2.8, 5.25))
    arrow(axes, (4.2, 5.25), (4.6, 5.25))
    arrow(axes, (5.9, 5.25), (6.3, 5.25))
    axes.text(6.1, 5.7, "vctrl", ha="center", fontsize=6.5, color="#444444")
    arrow(axes, (6.9, 5.6), (6.9, 6.6), "vbn, vbp", offset=(0.45, 0.0))
    arrow(axes, (3.5, 4.4), (3.5, 4.9))
    arrow(axes, (4.2, 4.05), (4.6, 4.05))
    axes.text(4.4, 3.5, "vpreset", ha="center", fontsize=6.5, color="#444444")
    arrow(axes, (5.25, 4.4), (5.25, 4.9))
    arrow(axes, (5.9, 4.05), (6.3, 4.05))

    # Sensing
    block(axes, 0.9, 2.5, 1.5, 0.7, "tap_sampler")
    block(axes, 2.8, 2.5, 1.4, 0.7, "ref_divider\n÷64", size=7)
    block(axes, 4.6, 2.5, 1.9, 0.7, "spacing_detector\nsigma-delta", size=7)
    arrow(axes, (1.65, 3.45), (1.65, 3.2))
    axes.text(1.85, 3.22, "tap0..8", fontsize=6.5, color="#444444")
    arrow(axes, (3.5, 3.45), (3.5, 3.2))
    axes.text(3.7, 3.22, "tap0", fontsize=6.5, color="#444444")
    arrow(axes, (5.55, 3.45), (5.55, 3.2))
    axes.text(5.75, 3.22, "tap0..8", fontsize=6.5, color="#444444")

    # Outputs
    block(axes, 9.3, 6.8, 1.6, 0.7, "interpolator\ncmd", colour=OUTPUT, size=7)
    block(axes, 9.3, 5.7, 1.6, 0.7, "interpolator\nwrs", colour=OUTPUT, size=7)
    block(axes, 11.3, 6.8, 1.4, 0.7, "output_buffer", colour=OUTPUT, size=7)
    block(axes, 11.3, 5.7, 1.4, 0.7, "output_buffer", colour=OUTPUT, size=7)
    arrow(axes, (9.1, 7.1), (9.1, 6.05))
    arrow(axes, (9.1, 6.05), (9.3, 6.05))
    arrow(axes, (10.9, 7.15), (11.3, 7.15))
    arrow(axes, (10.9, 6.05), (11.3, 6.05))
    arrow(axes, (12.7, 7.15), (13.9, 7.15), "cmd_clk")
    arrow(axes, (12.7, 6.05), (13.9, 6.05), "wr_strobe")
    axes.text(13.3, 5.45, "150 fF each", ha="center", fontsize=6.5, color="#444444")

    # Control logic
    block(axes, 0.9, 0.5, 11.8, 0.9,
          "dll_top (SystemVerilog, hk_clk 25 MHz): sequencer, band search and arm, lock and reference loss,\n"
          "spacing trim, code steppers, strobe sweep, APB4 registers", colour=LOGIC, size=7.5)
    for x in (1.65, 3.5, 5.55):
        arrow(axes, (x, 2.5), (x, 1.4))
    arrow(axes, (7.1, 3.7), (7.1, 1.4), "vctrl_low, high", offset=(0.6, 0.0))
    arrow(axes, (10.1, 1.4), (10.1, 5.7), "positions, enables", offset=(0.75, 0.0), both=True)
    arrow(axes, (8.5, 1.4), (8.5, 6.6), "band, trims", offset=(0.45, 0.0))
    arrow(axes, (12.7, 0.95), (13.9, 0.95), "APB4, irq", both=True)
    axes.plot([0.5, 0.5], [1.4, 5.25], color=EDGE, linewidth=0.8)
    arrow(axes, (0.5, 5.25), (0.9, 5.25))
    axes.text(0.42, 3.3, "enables, preset and code, detector select", rotation=90,
              ha="right", va="center", fontsize=6.5, color="#444444")

    figure.tight_layout(pad=0.2)
    figure.savefig(path, metadata={"Description": f"Generated by {COMMAND}"})
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).with_name("block_diagram.png")))
    arguments = parser.parse_args()
    draw(arguments.out)


if __name__ == "__main__":
    main()
