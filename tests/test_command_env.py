# ============================================================================
# test_command_env.py  Environment of the command benches
# ============================================================================

from pathlib import Path

import pytest

from benches.command_env import command_environment

GIVEN = {"SIGNOFF_DIR": "run", "SIGNOFF_HEADER": "run/header.spice", "SIGNOFF_NETLIST": "run/cells.spice",
         "SIGNOFF_TEMP": "-40"}


def test_values_come_back_in_order():
    assert command_environment(GIVEN) == (Path("run"), "run/header.spice", "run/cells.spice", -40.0)


@pytest.mark.parametrize("name", sorted(GIVEN))
def test_missing_name_is_an_error(name):
    with pytest.raises(ValueError, match=name):
        command_environment({key: value for key, value in GIVEN.items() if key != name})


def test_garbled_temperature_is_an_error():
    with pytest.raises(ValueError, match="not a number"):
        command_environment(GIVEN | {"SIGNOFF_TEMP": "cold"})
