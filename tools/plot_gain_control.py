#!/usr/bin/env python3
"""Plot gain against control"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools.records import RecordError, plt, read_table, save_figure


def main():
    parser = argparse.ArgumentParser(description="Plot the gain_control bench's curve.")
    parser.add_argument("data", type=Path, help="gain_control.txt written by the bench")
    parser.add_argument("output", type=Path, help="PNG to write")
    arguments = parser.parse_args()
    try:
        columns = read_table(arguments.data, ("controls", "gains"))
    except RecordError as error:
        sys.exit(f"plot_gain_control: error: {error}")

    # print the curve as it is plotted
    for control, gain in zip(columns["controls"], columns["gains"]):
        print(f"control {control:.3f} V  gain {gain:8.2f} dB")

    # draw it, the null floored at 120 dB below full as the bench prints it
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(columns["controls"], columns["gains"], marker="o", markersize=3)
    axes.set_xlabel("control_p - control_n (V)")
    axes.set_ylabel("gain at 100 MHz (dB)")
    axes.set_ylim(max(min(columns["gains"]) - 5, -60), max(columns["gains"]) + 5)
    axes.grid(True, alpha=0.4)
    axes.set_title("COEVA gain against control, all cells extracted, tt", fontsize=10)
    save_figure(figure, arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
