"""Tests of the trimmed-offset record by the model (ribvane/offset_record.py): the trim log read, a
die trimmed on the law with a known answer, and the extrapolation's fixed seed."""

import pytest

from ribvane.model import ModelError, Params
from ribvane.offset_record import extrapolate, read_trim_log, trimmed

LOG = """* code 32 ( +0): OUT - INP +1300.0 uV
* code 16 (-16): OUT - INP -3980.0 uV
code = 28
vos_trim_uv = 20.00
vos_uv = 150.50
"""

# LSB 330 uV at 27 C on both sides, 360 uV at the corner; no systematic offset.
P27 = Params(vos0=0.0, gm1=200e-6, i_unit_up=66e-9, i_unit_down=66e-9)
PC = Params(vos0=50e-6, gm1=200e-6, i_unit_up=72e-9, i_unit_down=72e-9)


def test_read_trim_log_known_answer():
    mid, code, left = read_trim_log(LOG, "log")
    assert mid == pytest.approx(1300e-6) and code == 28 and left == pytest.approx(150.5e-6)


@pytest.mark.parametrize("bad", [LOG.replace("* code 32 ( +0)", "* code 33 ( +1)"),
                                 LOG.replace("code = 28", "code = twenty"),
                                 LOG.replace("vos_uv = 150.50\n", ""),
                                 LOG + "code = 29\n",
                                 ""])
def test_read_trim_log_missing_or_garbled_raises(bad):
    with pytest.raises(ModelError):
        read_trim_log(bad, "log")


def test_die_trimmed_on_the_law():
    """x = +1.30 mV needs -4 LSB (-1.32 mV): code 4 (sign 0, magnitude 4), 20 uV left at 27 C; at the
    corner the same code gives 1.30 + 0.05 - 4 * 0.36 = -0.09 mV."""
    code, at27, corner = trimmed(1.30e-3, P27, PC)
    assert code == 0b000100
    assert at27 == pytest.approx(-20e-6, abs=1e-9)
    assert corner == pytest.approx(-90e-6, abs=1e-9)
    code, at27, corner = trimmed(-1.30e-3, P27, PC)
    assert code == 0b100100 and at27 == pytest.approx(20e-6, abs=1e-9)


def test_extrapolation_is_fixed_by_its_seed():
    a = extrapolate(P27, PC, 1.3e-3, dice=50)
    b = extrapolate(P27, PC, 1.3e-3, dice=50)
    assert (a[1] == b[1]).all() and a[2] == b[2]
    assert max(abs(a[0])) <= 330e-6 / 2 + 1e-9  # within half an LSB at 27 C inside the range
