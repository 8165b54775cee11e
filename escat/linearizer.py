# ============================================================================
# linearizer.py  Bitstream average to temperature, with PTAT trim
# ============================================================================

import json
from dataclasses import dataclass
from pathlib import Path

KELVIN = 273.15
COEFFICIENT_FILE = Path(__file__).with_name("coefficients.json")


@dataclass(frozen=True)
class Coefficients:
    a: float          # DAC units on X for BS = 1
    b: float          # DAC units on X for BS = 0
    m: float          # R2 / R1
    alpha: float      # weight of dVBE in the PTAT ratio
    poly: tuple       # degrees C as a polynomial in the PTAT ratio, lowest order first

    def x_from_mu(self, mu):
        return self.m * (self.b - mu * (self.b - self.a))

    def mu_from_x(self, x):
        return (self.b - x / self.m) / (self.b - self.a)


def load_coefficients(path=COEFFICIENT_FILE):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no linearizer coefficients at {path}")
    data = json.loads(path.read_text())
    return Coefficients(
        a=float(data["a"]),
        b=float(data["b"]),
        m=float(data["m"]),
        alpha=float(data["alpha"]),
        poly=tuple(float(c) for c in data["poly"]),
    )


def ptat_ratio(x, alpha):
    # alpha*dVBE / (VBE + alpha*dVBE), close to linear in absolute temperature
    return alpha / (x + alpha)


def x_to_celsius(x, coefficients):
    ratio = ptat_ratio(x, coefficients.alpha)
    return sum(c * ratio**k for k, c in enumerate(coefficients.poly))


def mu_to_celsius(mu, coefficients):
    if not 0.0 < mu < 1.0:
        raise ValueError(f"bitstream average {mu} is outside the modulator's range")
    return x_to_celsius(coefficients.x_from_mu(mu), coefficients)


def trim_gain(reading_c, reference_c=25.0):
    """PTAT trim gain on the kelvin reading, from one reading at a known temperature."""
    return (reference_c + KELVIN) / (reading_c + KELVIN)


def trimmed_celsius(reading_c, gain):
    return gain * (reading_c + KELVIN) - KELVIN
