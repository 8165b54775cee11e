# ============================================================================
# command_env.py  Run folder, header and netlist of a command bench
# ============================================================================

import os
from pathlib import Path

NAMES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")


def command_environment(environ=os.environ):
    """Run folder, header, netlist and temperature that signoff gives a command bench."""
    missing = [name for name in NAMES if not environ.get(name)]
    if missing:
        raise ValueError(f"{', '.join(missing)} not set")
    try:
        temp = float(environ["SIGNOFF_TEMP"])
    except ValueError:
        raise ValueError(f"SIGNOFF_TEMP is not a number: {environ['SIGNOFF_TEMP']!r}") from None
    return Path(environ["SIGNOFF_DIR"]), environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], temp
