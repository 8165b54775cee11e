#!/usr/bin/env python3
# ============================================================================
# plots.py  Datasheet curves from signoff run folders
# ============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.convert_post import COLUMNS, WAVE_FILE, read_wave  # noqa: E402

CORNER_COLORS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
INACCURACY_LIMIT_C = 2.0
DPI = 100


class PlotError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Error against temperature
# ----------------------------------------------------------------------------

def read_table(path, column):
    """Header and rows of a whitespace table that names temp_c and the error column.

    The header may be a comment line that ends in a note in parentheses,
    as model_accuracy writes it.
    """
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    heads = [index for index, line in enumerate(lines) if "temp_c" in line.lstrip("#").split()]
    if not heads:
        raise PlotError(f"{path} has no temp_c column")
    header = lines[heads[0]].lstrip("#").split("(")[0].split()
    lines = [lines[heads[0]]] + [line for line in lines[heads[0] + 1:] if not line.startswith("#")]
    if len(lines) < 3:
        raise PlotError(f"{path} holds fewer than two temperatures")
    if "temp_c" not in header or column not in header:
        raise PlotError(f"{path} has no temp_c or {column} column")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise PlotError(f"{path} has a line that is not numbers: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise PlotError(f"{path} has ragged columns or a value that is not finite")
    return header, rows


def sorted_curve(header, rows, column):
    temp = rows[:, header.index("temp_c")]
    order = np.argsort(temp)
    return temp[order], rows[order, header.index(column)]


def read_error_table(path, column):
    """Temperatures and errors of a table with one supply, in temperature order."""
    header, rows = read_table(path, column)
    if "vdd_v" in header and len(set(rows[:, header.index("vdd_v")])) > 1:
        raise PlotError(f"{path} holds more than one supply")
    return sorted_curve(header, rows, column)


def read_error_curves(path, column):
    """{supply in V or None: (temperatures, errors)}, one curve for each supply of the table."""
    header, rows = read_table(path, column)
    if "vdd_v" not in header:
        return {None: sorted_curve(header, rows, column)}
    supplies = rows[:, header.index("vdd_v")]
    curves = {}
    for vdd in sorted(set(supplies)):
        chosen = rows[supplies == vdd]
        if len(chosen) < 2:
            raise PlotError(f"{path} holds fewer than two temperatures at {vdd:g} V")
        curves[float(vdd)] = sorted_curve(header, chosen, column)
    return curves


def corner_of(path):
    for part in reversed(Path(path).parts):
        for corner in sorted(CORNER_COLORS, key=len, reverse=True):
            if part == corner or part.startswith(corner + "_"):
                return corner
    return None


def find_tables(roots, name):
    tables = sorted({path for root in roots for path in Path(root).rglob(name)})
    if not tables:
        raise PlotError(f"no {name} under {', '.join(str(root) for root in roots)}")
    return tables


def plot_accuracy(tables, column, out):
    figure, axes = plt.subplots(figsize=(6.0, 3.4))
    labelled = set()
    worst = 0.0
    for path in tables:
        corner = corner_of(path)
        for temp, error in read_error_curves(path, column).values():
            label = corner if corner not in labelled else None
            labelled.add(corner)
            axes.plot(temp, error, color=CORNER_COLORS.get(corner, "tab:gray"), linewidth=0.8, alpha=0.7, label=label)
            worst = max(worst, float(np.max(np.abs(error))))
    for limit in (-INACCURACY_LIMIT_C, INACCURACY_LIMIT_C):
        axes.axhline(limit, color="black", linestyle="--", linewidth=0.8)
    span = max(2.5, 1.1 * worst)
    axes.set_ylim(-span, span)
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Error after trim (°C)")
    axes.grid(linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8, frameon=False)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    return len(tables)


# ----------------------------------------------------------------------------
# Conversion waveforms
# ----------------------------------------------------------------------------

def find_wave(folder):
    folder = Path(folder)
    if (folder / WAVE_FILE).is_file():
        return folder / WAVE_FILE
    waves = sorted(folder.rglob(WAVE_FILE))
    if len(waves) != 1:
        raise PlotError(f"{len(waves)} files {WAVE_FILE} under {folder}, one is expected")
    return waves[0]


def plot_conversion(path, out):
    wave = read_wave(path)
    if "out2" not in wave:
        raise PlotError(f"{path} has no out2 column")
    high = 0.5 * float(np.max(wave["clk"]))
    release = wave["time"][np.argmax(wave["rst_n"] > high)]
    keep = wave["time"] >= release - 20e-6
    time = (wave["time"][keep] - release) * 1e3

    figure, (analog, logic) = plt.subplots(2, 1, sharex=True, figsize=(6.0, 4.2),
                                           gridspec_kw={"height_ratios": [2, 1]})
    analog.plot(time, wave["out1"][keep], linewidth=0.7, label="OUT1")
    analog.plot(time, wave["out2"][keep], linewidth=0.7, label="OUT2")
    analog.plot(time, wave["vref"][keep], color="black", linestyle="--", linewidth=0.7, label="VREF")
    analog.set_ylabel("V")
    analog.grid(linewidth=0.3)
    analog.legend(loc="lower center", bbox_to_anchor=(0.5, 1.0), fontsize=8, ncol=3, frameon=False)

    for offset, name in ((2.4, "bs"), (1.2, "swap"), (0.0, "done")):
        logic.plot(time, offset + (wave[name][keep] > high) * 0.9, linewidth=0.6, color="black")
    logic.set_yticks([0.45, 1.65, 2.85], ["DONE", "SWAP", "BS"])
    logic.set_xlabel("Time from RST_N rising (ms)")
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet curves from signoff run folders.")
    parser.add_argument("--convert", type=Path, help="run folder of one convert run")
    parser.add_argument("--accuracy", type=Path, nargs="+", help="run folders holding model_accuracy tables")
    parser.add_argument("--accuracy-file", default="accuracy.txt", help="name of the per-run error table")
    parser.add_argument("--accuracy-column", default="error_c", help="error column of that table")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    if not args.convert and not args.accuracy:
        parser.error("give --convert, --accuracy or both")

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        if args.convert:
            wave = find_wave(args.convert)
            plot_conversion(wave, args.out / "escat_conversion.png")
            print(f"escat_conversion.png from {wave}")
        if args.accuracy:
            tables = find_tables(args.accuracy, args.accuracy_file)
            count = plot_accuracy(tables, args.accuracy_column, args.out / "escat_accuracy.png")
            print(f"escat_accuracy.png from {count} tables")
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
