# ============================================================================
# __init__.py  ESCAT readout package
# ============================================================================

from escat.bitstream import BitstreamError, decode_mu, parse_bits, read_bits, triangle_weights
from escat.linearizer import Coefficients, load_coefficients, mu_to_celsius, trim_gain, trimmed_celsius

__all__ = [
    "BitstreamError",
    "Coefficients",
    "decode_mu",
    "load_coefficients",
    "mu_to_celsius",
    "parse_bits",
    "read_bits",
    "triangle_weights",
    "trim_gain",
    "trimmed_celsius",
]
