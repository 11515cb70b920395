"""The relock model replays the logic's wake: its wait must be the RTL's reset value of the wake-wait register."""
import re
from pathlib import Path

from model.relock import WAKE_WAIT

RTL = Path(__file__).resolve().parent.parent / "rtl" / "plarx_ctrl.sv"


def reset_value(register):
    found = re.findall(rf"\b{register}\s*<=\s*\d+'d(\d+)\s*;", RTL.read_text())
    assert found, f"no reset value of {register} in {RTL}"
    return int(found[0])


def test_model_wake_wait_is_the_logic_default():
    assert WAKE_WAIT == reset_value("reg_wake_wait")


def test_missing_register_fails():
    import pytest
    with pytest.raises(AssertionError, match="no reset value"):
        reset_value("reg_no_such_register")
