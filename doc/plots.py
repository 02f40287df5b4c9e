# ------------------------------------------------------------------------------
# plots.py    Generates the datasheet's model and levels plots
# ------------------------------------------------------------------------------
"""Draw the model spectrum at tt and the code error of the 16 levels.

Reads the bench folders of a sign-off run (default build/signoff/nitsar/spec)
and writes doc/nitsar_model_spectrum.png and doc/nitsar_levels_error.png.
"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot"]
LSB = 1.6 / 512
MID_CODE = 255.5


def read_csv(path):
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; run signoff first")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


# ==============================================================================
# Model spectrum
# ==============================================================================

def spectrum_plot(runs, output):
    rows = read_csv(runs / "model" / "tt" / "spectrum.csv")
    frequency = [float(row["frequency_hz"]) / 1e6 for row in rows]
    level = [float(row["dbfs"]) for row in rows]

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(frequency, level, linewidth=0.7, color="#1f4e79")
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Level (dBFS)")
    axes.set_xlim(0, 5)
    axes.set_ylim(-120, 5)
    axes.grid(True, linewidth=0.3)
    axes.set_title("Model output spectrum at tt, -0.5 dBFS near 4.9 MHz", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


# ==============================================================================
# Code error of the levels
# ==============================================================================

def levels_plot(runs, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for corner, marker in zip(CORNERS, "osd"):
        rows = sorted(read_csv(runs / "levels" / corner / "codes.csv"), key=lambda row: float(row["input_v"]))
        inputs = [float(row["input_v"]) for row in rows]
        ideal = [value / LSB + MID_CODE for value in inputs]
        transistor = [int(row["code"]) - code for row, code in zip(rows, ideal)]
        model = [int(row["model_code"]) - code for row, code in zip(rows, ideal)]
        line = axes.plot(inputs, transistor, marker, markersize=4, label=f"{corner}, transistors", fillstyle="none")
        axes.plot(inputs, model, "--", linewidth=0.8, color=line[0].get_color(), label=f"{corner}, model")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Differential input (V)")
    axes.set_ylabel("Code minus ideal (LSB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=3)
    axes.set_title("Codes of the 16 levels against the ideal code, before best fit", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/nitsar/spec", help="bench folders of a sign-off run")
    parser.add_argument("--doc", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    runs, doc = Path(arguments.runs), Path(arguments.doc)
    try:
        spectrum_plot(runs, doc / "nitsar_model_spectrum.png")
        levels_plot(runs, doc / "nitsar_levels_error.png")
    except (FileNotFoundError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
