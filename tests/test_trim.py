"""Tests of the production trim (ribvane/trim.py) against a fake amplifier with known offset and slope."""

import math
import os
import stat
import sys

import numpy as np
import pytest

from ribvane.trim import (MID_CODE, SIGNED_ORDER, Die, MeasureError, code_at, join, largest_step,
                          parse_value, position, power_mode, signed_value, split, trim, worst)

LSB = 0.33e-3  # volts per trim step, inside the design window 0.31 .. 0.35 mV


def amplifier(vos, lsb=LSB, bow=0.0):
    """Fake amplifier: OUT - INP = vos + lsb * signed code (+ bow * lsb * (code / 31)^2 * 31)."""
    taken = []

    def measure(code):
        taken.append(code)
        k = signed_value(code)
        return vos + lsb * k + bow * lsb * k * k / 31

    measure.taken = taken
    return measure


# ---- codes ----

def test_code_helpers():
    assert SIGNED_ORDER == list(range(31, -1, -1)) + list(range(32, 64))
    assert MID_CODE == 0b100000 and split(MID_CODE) == (1, 0)
    assert split(0b111010) == (1, 26) and split(0b011010) == (-1, 26)
    assert signed_value(0b100101) == 5 and signed_value(0b000101) == -5
    assert join(-1, 31) == 31 and join(1, 31) == 63 and join(-1, 0) == 0
    assert position(31) == 0 and position(0) == 31 and position(32) == 32 and position(63) == 63
    assert all(code_at(position(c)) == c for c in range(64))
    with pytest.raises(ValueError):
        split(64)


# ---- the procedure ----

def test_negative_offset_raises_out():
    """OUT below INP by 2.0 mV: TRIM5 = 1 and +6 LSB (1.98 mV) leave -20 uV."""
    r = trim(amplifier(-2.0e-3))
    assert r.code == 0b100110, f"code {r.code:06b}, expected 100110"
    assert r.offset == pytest.approx(-0.02e-3, abs=1e-9)
    assert not r.full_scale
    assert r.measurements[0] == (MID_CODE, -2.0e-3), "the first measurement is not at mid-code"


def test_positive_offset_lowers_out():
    """OUT above INP by 4.1 mV: TRIM5 = 0 and 12 LSB (3.96 mV) leave +140 uV."""
    r = trim(amplifier(+4.1e-3))
    assert r.code == 0b001100, f"code {r.code:06b}, expected 001100"
    assert r.offset == pytest.approx(0.14e-3, abs=1e-9)
    assert not r.full_scale


@pytest.mark.parametrize("lsb", [LSB, 2 * LSB], ids=["lsb", "doubled_lsb"])
def test_sweep_lands_within_half_lsb(lsb):
    """Over the whole range, both signs, the code is the nearest one and within half an LSB."""
    for vos in np.linspace(-30.4, 30.4, 389) * lsb:
        r = trim(amplifier(vos, lsb))
        assert abs(r.offset) <= lsb / 2 + 1e-12, f"residual {r.offset:.3g} V beyond half an LSB at vos {vos:.4g} V"
        assert signed_value(r.code) == round(-vos / lsb), f"code {r.code} at vos {vos:.4g} V"
        assert not r.full_scale
        assert len(r.measurements) <= 8


def test_bowed_law_still_nearest_code():
    """A law bowed by up to 1 LSB at full scale: the code found is still the best one."""
    for vos in np.linspace(-9, 9, 61) * 1e-3:
        measure = amplifier(vos, bow=0.5)
        r = trim(measure)
        best = min(abs(measure(c)) for c in range(64))
        assert abs(r.offset) == pytest.approx(best, abs=1e-12), f"not the nearest code at vos {vos:.4g} V"


@pytest.mark.parametrize("vos, code", [(+15e-3, 31), (-15e-3, 63)])
def test_beyond_full_scale_clamps_and_flags(vos, code):
    r = trim(amplifier(vos))
    assert r.code == code, f"code {r.code}, expected {code}"
    assert r.full_scale, "full scale not flagged"
    assert r.offset == pytest.approx(vos + LSB * signed_value(code), abs=1e-9)
    assert abs(r.offset) > 4e-3


def test_just_inside_full_scale_not_flagged():
    """-10.2 mV: +31 LSB (10.23 mV) crosses zero, so the code is +31 but not flagged."""
    r = trim(amplifier(-10.2e-3))
    assert r.code == 63 and not r.full_scale
    assert r.offset == pytest.approx(0.03e-3, abs=1e-9)


@pytest.mark.parametrize("vos", [+0.1e-3, -0.1e-3, +0.16e-3, -0.16e-3, 0.0])
def test_within_half_lsb_stays_at_zero(vos):
    r = trim(amplifier(vos))
    assert r.code in (0, MID_CODE), f"code {r.code}: moved off mid-code for {vos} V"
    assert r.offset == vos


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), -float("inf"), "0.1e-3", True])
def test_missing_or_garbled_measure_raises(bad):
    def measure(code):
        return -2e-3 if code == MID_CODE else bad

    with pytest.raises(MeasureError):
        trim(measure)
    with pytest.raises(MeasureError):
        trim(lambda code: bad)


# ---- ngspice output ----

GOOD = "ngspice 23 -> let vos_4 = v(out)[length(time)-1] - v(inp)[length(time)-1]\nvos_4 = -8.93468e-05\n"


def test_ngspice_value_read():
    assert parse_value("vos_4", GOOD) == -8.93468e-05


def test_missing_ngspice_result_raises():
    text = "ngspice 23 -> print vos_4\nngspice 24 -> destroy all\n"
    with pytest.raises(MeasureError, match="vos_4"):
        parse_value("vos_4", text)


def test_garbled_ngspice_result_raises():
    with pytest.raises(MeasureError, match="not a number"):
        parse_value("vos_4", "vos_4 = tran\n")
    with pytest.raises(MeasureError):
        parse_value("vos_4", "vos_4 = nan\n")
    with pytest.raises(MeasureError):
        parse_value("vos_4", "vos_4 = 1e-4\nvos_4 = 2e-4\n")
    with pytest.raises(MeasureError, match="Timestep too small"):
        parse_value("vos_4", "doAnalyses: TRAN:  Timestep too small\n" + GOOD)


FAKE_NGSPICE = r'''#!{python}
import sys
# Answers `echo` lines; for `print NAME NAME_rb` prints {reply!r} (with NAME put in for {{name}})
# and NAME_rb = {rb!r} (the reference's I*RB), as ngspice prints one line a scalar.
for line in sys.stdin:
    words = line.split()
    if words[:1] == ["echo"]:
        print(" ".join(words[1:]), flush=True)
    elif words[:1] == ["print"] and {reply!r}:
        print({reply!r}.format(name=words[1]), flush=True)
        if len(words) > 2:
            print(words[2] + " = " + {rb!r}, flush=True)
    elif words[:1] == ["quit"]:
        break
'''


@pytest.mark.parametrize("reply, rb, value", [("{name} = -1.25e-04", "1.1e-01", -1.25e-4),
                                              ("", "1.1e-01", None),
                                              ("{name} = garbage", "1.1e-01", None),
                                              ("Error: no such vector", "1.1e-01", None),
                                              ("{name} = -1.25e-04", "2.0e-03", None),
                                              ("{name} = -1.25e-04", "garbage", None)])
def test_die_reads_ngspice_through_the_pipe(tmp_path, monkeypatch, reply, rb, value):
    """The pipe path, with a stand-in ngspice: a value is read; a missing or garbled one, or a
    reference that is not running (I*RB of 2 mV) or not read, raises."""
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text(FAKE_NGSPICE.format(python=sys.executable, reply=reply, rb=rb))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    for f in ("header.spice", "cells.spice", "ribvane.sp"):
        (tmp_path / f).write_text("* empty\n")
    with Die(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "ribvane.sp",
             workdir=tmp_path / "run", timeout=20) as die:
        if value is None:
            with pytest.raises(MeasureError):
                die.measure(MID_CODE)
        else:
            assert die.measure(MID_CODE) == value
            assert die.measure(MID_CODE) == value


@pytest.mark.parametrize("init", ["unset", "no_file"])
def test_die_refuses_a_run_outside_the_signoff(tmp_path, monkeypatch, init):
    """Without the sign-off's start-up file ($SPICE_USERINIT_DIR/.spiceinit) the kit's models read
    differently: Die raises before ngspice starts (the stand-in on PATH would leave a file)."""
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    started = tmp_path / "started"
    exe.write_text(f"#!{sys.executable}\nopen({str(started)!r}, 'w').close()\n")
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")
    if init == "unset":
        monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    else:
        (tmp_path / "init").mkdir()
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    for f in ("header.spice", "cells.spice", "ribvane.sp"):
        (tmp_path / f).write_text("* empty\n")
    with pytest.raises(MeasureError, match="signoff"):
        Die(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "ribvane.sp",
            workdir=tmp_path / "run", timeout=20)
    assert not started.exists(), "ngspice was started without the start-up file"


# ---- worst over corners ----

CORNERS = [("tt", 0.3e-3), ("ss", -1.2e-3), ("ff", 0.9e-3), ("ss_hot", -0.5e-3)]


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_corner_in_either_order(order):
    pairs = CORNERS if order == "given" else CORNERS[::-1]
    assert worst(pairs) == ("ss", -1.2e-3), f"worst corner wrong with the corners {order}"
    assert worst(dict(pairs)) == ("ss", -1.2e-3)


def test_worst_ties_and_bad_values():
    assert worst([("a", 1e-3), ("b", -1e-3)]) == worst([("b", -1e-3), ("a", 1e-3)])
    with pytest.raises(MeasureError):
        worst([("tt", 1e-3), ("ss", None)])
    with pytest.raises(MeasureError):
        worst([("tt", 1e-3), ("ss", math.nan)])
    with pytest.raises(MeasureError):
        worst({})


# ---- R10: steps in signed order ----

def test_largest_step_in_signed_order():
    """A linear law with one non-monotonic step at +15 -> +16 (code 47 -> 48): +16 sits at 14.7 LSB."""
    offsets = [LSB * signed_value(c) for c in range(64)]
    offsets[48] = 14.7 * LSB
    step, before, after = largest_step(offsets)
    # signed order: 47 -> 48 falls 0.3 LSB, 48 -> 49 rises 2.3 LSB; sorting would give 2.0 LSB and
    # binary order the 31-LSB jump 011111 -> 100000
    assert (before, after) == (48, 49)
    assert step == pytest.approx(2.3 * LSB, rel=1e-9)
    assert largest_step({c: LSB * signed_value(c) for c in range(64)})[0] == pytest.approx(LSB)
    offsets[5] = None
    with pytest.raises(MeasureError):
        largest_step(offsets)


# ---- the power mode of a run ----

@pytest.mark.parametrize("env, lp", [({}, False), ({"SIGNOFF_LP": "0"}, False), ({"SIGNOFF_LP": "0.0"}, False),
                                     ({"SIGNOFF_LP": "1"}, True), ({"SIGNOFF_LP": "1.0"}, True)])
def test_power_mode_from_the_signoff(env, lp):
    """lp = 1 (signoff sim ... --at lp=1 sets SIGNOFF_LP = 1.0) is low power; 0 or none is full speed."""
    assert power_mode(env) is lp


@pytest.mark.parametrize("text", ["", "yes", "0.5", "2", "nan"])
def test_power_mode_garbled_raises(text):
    with pytest.raises(MeasureError, match="SIGNOFF_LP"):
        power_mode({"SIGNOFF_LP": text})
