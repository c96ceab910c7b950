# ----------------------------------------------------------------------------
# ac_plot.py : front-end transimpedance over corners
# ----------------------------------------------------------------------------

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from wrdata import read_table


def read_response(path):
    """Frequency and transimpedance in dBOhm from the ac bench's wrdata table."""
    table = read_table(path, ("frequency", "zt"), 3, ValueError)
    return table["frequency"], table["zt"]


def main(arguments):
    if len(arguments) < 2:
        print("usage: ac_plot.py PNG CORNER=ac.txt ...", file=sys.stderr)
        return 2
    figure, axes = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    try:
        for item in arguments[1:]:
            corner, path = item.split("=", 1)
            frequency, response = read_response(path)
            axes.semilogx(frequency / 1e9, response, label=corner, linewidth=1)
    except ValueError as error:
        print(f"ac_plot: {error}", file=sys.stderr)
        return 1
    axes.set_xlim(0.01, 20)
    axes.set_ylim(50, 75)
    axes.axhline(68, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("vp - vn over photocurrent (dBOhm)")
    axes.set_title("front end, drawn pairs extracted", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments[0])
    print(f"ac plot written to {arguments[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
