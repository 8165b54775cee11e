#!/usr/bin/env python3
# ============================================================================
# fit_linearizer.py  Nominal linearizer coefficients from the front-end sweep
# ============================================================================
"""Fit escat/coefficients.json to the typical front end's DC temperature sweep.

The sweep is the frontend_dc bench at the tt corner, run through signoff. The
conversions that the specification's rows judge are never used here.
"""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/escat.toml"
SWEEP = ROOT / "build/signoff/escat.sim.frontend_dc/spec/frontend_dc/tt/frontend_dc.txt"
OUTPUT = ROOT / "escat/coefficients.json"

A, B, M = 0, 6, 4.5
DEGREE = 2
ALPHAS = np.arange(8.0, 40.0, 0.05)


def read_sweep(path):
    """Temperature and X = VBEH/dVBE averaged over the swap and chopper states."""
    lines = path.read_text().splitlines()
    header = lines[0].split()
    data = np.array([[float(v) for v in line.split()] for line in lines[1:] if line.strip()])
    columns = {name: data[:, i] for i, name in enumerate(header)}
    temp = columns["temp"] if "temp" in columns else data[:, 0]
    ratios = [columns[name] / columns[name.replace("vbeh", "dvbe")] for name in header if name.startswith("vbeh")]
    if len(ratios) != 4:
        raise ValueError(f"{path} holds {len(ratios)} states, 4 are expected")
    return temp, np.mean(ratios, axis=0)


def fit(temp, x):
    best = None
    for alpha in ALPHAS:
        ratio = alpha / (x + alpha)
        poly = np.polynomial.polynomial.polyfit(ratio, temp, DEGREE)
        residual = temp - np.polynomial.polynomial.polyval(ratio, poly)
        worst = float(np.max(np.abs(residual)))
        if best is None or worst < best[0]:
            best = (worst, float(alpha), poly)
    return best


def main():
    command = ["signoff", "sim", CONFIG, "frontend_dc", "--corner", "tt"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout.strip())
    if result.returncode != 0 or not SWEEP.is_file():
        print(f"error: the sweep did not run\n{result.stderr}", file=sys.stderr)
        return 1

    temp, x = read_sweep(SWEEP)
    worst, alpha, poly = fit(temp, x)
    coefficients = {
        "generator": "scripts/fit_linearizer.py from the frontend_dc bench at tt (transistors)",
        "a": A,
        "b": B,
        "m": M,
        "alpha": round(alpha, 4),
        "poly": [float(f"{c:.8g}") for c in poly],
        "fit_worst_residual_c": round(worst, 4),
        "x_at": {f"{t:g}": round(float(v), 4) for t, v in zip(temp, x) if t in (-40, 25, 27, 125)},
    }
    OUTPUT.write_text(json.dumps(coefficients, indent=2) + "\n")
    print(f"alpha {alpha:.2f}, worst residual {worst:.4f} C, written to {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
