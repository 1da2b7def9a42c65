#!/usr/bin/env python3
# ----------------------------------------------------------------------
# column_plot.py        VDD current and VDDV of the column_on runs
# ----------------------------------------------------------------------
import argparse
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
spec = importlib.util.spec_from_file_location("column_on", HERE / "column_on.py")
column_on = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column_on)

CORNERS = ("tt_27", "ss_125", "ff_m40")


def plot(runs, output):
    """Two panels, VDD current and VDDV against time, staged and unstaged, for each corner run."""
    figure, (current, rail) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))
    for corner, path in runs:
        vectors = column_on.read(path)
        times = vectors["time"] * 1e9
        for name, style in (("s", "-"), ("u", "--")):
            label = f"{corner}, {'staged' if name == 's' else 'unstaged'}"
            current.plot(times, -vectors[f"i(vvdd{name})"] * 1e3, style, linewidth=0.8, label=label)
            rail.plot(times, vectors[f"v(vddv{name})"], style, linewidth=0.8, label=label)
    current.set_xlim(0, 15)
    current.set_ylabel("VDD current (mA)")
    rail.set_ylabel("VDDV (V)")
    rail.set_xlabel("time (ns)")
    current.legend(fontsize=7, ncol=2)
    figure.suptitle("column_on: 24 fingers staged by HVSWDRV against 24 at once, 5 pF on VDDV")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=120)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="a signoff run's spec folder, such as build/signoff/pgdom/spec")
    parser.add_argument("output", type=Path, help="PNG to write")
    options = parser.parse_args()
    runs = [(corner, options.spec / "column_on" / corner / column_on.DATA) for corner in CORNERS]
    try:
        plot(runs, options.output)
    except column_on.BenchError as error:
        sys.exit(f"column_plot.py: {error}")
    print(f"plot: {options.output}")


if __name__ == "__main__":
    main()
