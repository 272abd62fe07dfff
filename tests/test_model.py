"""Tests of the offset-versus-code model (ribvane/model.py): the law on synthetic parameters with a
known answer, the fit from block currents, the worst code, and missing or garbled simulations
through a stand-in ngspice."""

import math
import os
import stat
import sys

import pytest

from dataclasses import replace

from ribvane.model import (DV, ModelError, Params, compare, fit, lsb, offset, predict_low_power,
                           read_sweep, simulate, span)
from ribvane.trim import MID_CODE, MeasureError, join, position

# Synthetic parameters: unequal LSBs on the two sides so that a swapped sign shows.
P = Params(vos0=-40e-6, gm1=200e-6, i_unit_up=66e-9, i_unit_down=64e-9)


def test_law_known_answer():
    """offset(code) = Vos0 + s * sum_i bit_i 2**i I_u[s] / gm1, worked by hand."""
    assert offset(MID_CODE, P) == pytest.approx(-40e-6, abs=1e-12)
    assert offset(join(-1, 0), P) == pytest.approx(-40e-6, abs=1e-12)
    # +21 = 0b110101: 16 + 4 + 1 units of 66 nA over 200 uS = 6.930 mV
    assert offset(0b110101, P) == pytest.approx(-40e-6 + 6.930e-3, abs=1e-9)
    # -21 = 0b010101: 21 units of 64 nA through the mirror = -6.720 mV
    assert offset(0b010101, P) == pytest.approx(-40e-6 - 6.720e-3, abs=1e-9)
    # each bit alone: weights 1, 2, 4, 8, 16 (a weight off by one or doubled shows here)
    for i in range(5):
        assert offset(join(1, 1 << i), P) == pytest.approx(-40e-6 + (1 << i) * 330e-6, abs=1e-9)
    assert offset(join(1, 31), P) == pytest.approx(-40e-6 + 31 * 330e-6, abs=1e-9)
    assert offset(join(-1, 31), P) == pytest.approx(-40e-6 - 31 * 320e-6, abs=1e-9)
    assert lsb(P, 1) == pytest.approx(330e-6) and lsb(P, -1) == pytest.approx(320e-6)


def test_law_rejects_codes_outside_six_bits():
    for code in (-1, 64):
        with pytest.raises(ValueError):
            offset(code, P)


def currents(i0=3e-9, gm1=200e-6, up=66e-9, down=64e-9):
    """Block currents into A from its source that the law's parameters make (see fit)."""
    return {"mid": i0, "up1": i0 + up, "down1": i0 - down,
            "inp_hi": i0 + gm1 * DV, "inp_lo": i0 - gm1 * DV}


def test_fit_known_answer():
    p = fit(-40e-6, currents())
    assert p.vos0 == pytest.approx(-40e-6, abs=1e-15)
    assert p.gm1 == pytest.approx(200e-6, rel=1e-9)
    assert p.i_unit_up == pytest.approx(66e-9, rel=1e-9)
    assert p.i_unit_down == pytest.approx(64e-9, rel=1e-9)


@pytest.mark.parametrize("bad", [
    {"gm1": -200e-6},  # the input steps read the wrong way round
    {"up": -66e-9},  # a unit on A that lowers OUT
    {"down": -64e-9},  # a unit on D3 that raises OUT
    {"up": 0.0},  # no unit current at all
])
def test_fit_rejects_a_block_that_does_not_act_as_the_law(bad):
    with pytest.raises(ModelError, match="not positive"):
        fit(-40e-6, currents(**bad))


@pytest.mark.parametrize("garble", ["missing", "nan", "text", "none"])
def test_fit_missing_or_garbled_current_raises(garble):
    i_a = currents()
    if garble == "missing":
        del i_a["down1"]
    elif garble == "nan":
        i_a["inp_hi"] = math.nan
    elif garble == "text":
        i_a["up1"] = "6.6e-8"
    else:
        i_a["mid"] = None
    with pytest.raises(MeasureError):
        fit(-40e-6, i_a)


def transistors_from(p, errors=None):
    """Offsets by code that follow the law exactly, with the errors (code -> volts) added."""
    errors = errors or {}
    return {c: offset(c, p) - errors.get(c, 0.0) for c in range(64)}


@pytest.mark.parametrize("first, last", [(-80e-6, 50e-6), (50e-6, -80e-6)])
def test_worst_code_in_either_place(first, last):
    """Unequal errors at the first (-31, code 31) and the last (+31, code 63) place in signed
    order, in both orders: the larger |error| is the worst, whichever end it sits at."""
    rows, worst = compare(transistors_from(P, {31: first, 63: last}), P)
    assert [r[0] for r in rows][0] == 31 and [r[0] for r in rows][-1] == 63
    code, t, m, d = worst
    assert code == (31 if abs(first) > abs(last) else 63)
    assert abs(d) == pytest.approx(80e-6, abs=1e-12)


def test_compare_exact_law_and_garbled_transistor_value():
    rows, worst = compare(transistors_from(P), P)
    assert len(rows) == 64 and abs(worst[3]) < 1e-15
    assert [position(r[0]) for r in rows] == list(range(64))
    bad = transistors_from(P)
    bad[17] = math.inf
    with pytest.raises(MeasureError, match="code 17"):
        compare(bad, P)


def sweep_text(values, rb=0.11):
    return "".join(f" {c:.8e} {v:.8e} {c:.8e} {rb:.8e}\n" for c, v in values.items())


def test_read_sweep_known_and_garbled(tmp_path):
    f = tmp_path / "sweep.txt"
    law = transistors_from(P)
    f.write_text(sweep_text(law))
    vos, rb = read_sweep(f)
    assert vos[53] == pytest.approx(law[53], abs=1e-12) and rb[0] == pytest.approx(0.11)
    cases = {
        "short": "".join(sweep_text(law).splitlines(True)[:63]),
        "text": sweep_text(law).replace("5.30000000e+01", "fifty-three", 1),
        "repeat": sweep_text({**{c: v for c, v in law.items() if c != 5}}) + sweep_text({4: 0.0}),
        "columns": sweep_text(law).replace(" 1.10000000e-01\n", "\n", 1),
    }
    for name, text in cases.items():
        f.write_text(text)
        with pytest.raises(ModelError):
            read_sweep(f)
    with pytest.raises(ModelError):
        read_sweep(tmp_path / "absent.txt")


# ---- the pipe through a stand-in ngspice ----

FAKE_NGSPICE = r'''#!{python}
import sys
# Stand-in for `ngspice -b DECK`: answers the model's two decks from a known law, or as told by MODE.
import re
mode = {mode!r}
deck = open(sys.argv[-1]).read()
vos0, gm1, up, down, va = -40e-6, 200e-6, 66e-9, 64e-9, 0.55
if "alter VLP dc = 1.8" in deck or "VLP lp 0 1.8" in deck:  # LP at VDD: the low-power law
    vos0, gm1, up, down, va = 25e-6, 80e-6, 20e-9, 22e-9, 0.52

def law(c):
    s = 1 if c & 32 else -1
    return vos0 + s * (c & 31) * (up if s > 0 else down) / gm1

if mode == "error":
    print("Error: unknown subckt: rv_core")
    sys.exit(1)
if "let vos_mid" in deck:  # the follower
    print("vos_mid = %.10e" % vos0)
    if mode != "no_va":
        print("va_mid = %.10e" % va)
    print("rb_mid = %.10e" % (0.002 if mode == "dead" else 0.11))
    rows = [" %.8e %.8e %.8e %.8e" % (c, law(c), c, 0.11) for c in range(64)]
    if mode == "short_sweep":
        rows = rows[:40]
    if "dc VCODE 0 63 1" in deck:
        open("code_sweep.txt", "w").write("\n".join(rows) + "\n")
    for c in map(int, re.findall(r"^print vos_c(\d+) rb_c", deck, re.MULTILINE)):
        if mode != "no_code":
            print("vos_c%d = %.10e" % (c, law(c)))
        print("rb_c%d = %.10e" % (c, 0.002 if mode == "dead_code" else 0.11))
else:
    assert "VA a 0 %.9f" % va in deck, "the fixture must hold A at the follower's level, in its mode"
    i0 = vos0 * gm1
    dv = {dv!r}
    out = {{"mid": i0, "up1": i0 + up, "down1": i0 - down,
           "inp_hi": i0 + gm1 * dv, "inp_lo": i0 - gm1 * dv}}
    print("ia_mid = %.10e" % out["mid"])
    print("rb_mid = 1.1e-01")
    for k in ("up1", "down1", "inp_hi", "inp_lo"):
        if mode == "garbled" and k == "down1":
            print("ia_down1 = garbage")
        else:
            print("ia_%s = %.10e" % (k, out[k]))
'''


def fake_ngspice(tmp_path, monkeypatch, mode, startup=True):
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode, dv=DV))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")
    # the sign-off's start-up file, which run_ngspice requires
    if startup:
        init = tmp_path / "init"
        init.mkdir()
        (init / ".spiceinit").write_text("set num_threads=1\n")
        monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    else:
        monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    for f in ("header.spice", "cells.spice", "ribvane.sp"):
        (tmp_path / f).write_text("* empty\n")


def run_simulate(tmp_path, **kw):
    return simulate(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 1.8,
                    top=tmp_path / "ribvane.sp", **kw)


def test_simulate_through_the_pipe(tmp_path, monkeypatch):
    """The two decks read back: the fit recovers the stand-in's law and the sweep agrees with it."""
    fake_ngspice(tmp_path, monkeypatch, "good")
    p, transistors = run_simulate(tmp_path)
    assert p.gm1 == pytest.approx(200e-6, rel=1e-6)
    assert p.i_unit_up == pytest.approx(66e-9, rel=1e-6)
    assert p.i_unit_down == pytest.approx(64e-9, rel=1e-6)
    rows, worst = compare(transistors, p)
    assert abs(worst[3]) < 1e-9


@pytest.mark.parametrize("mode", ["error", "no_va", "dead", "short_sweep", "garbled"])
def test_simulate_missing_or_garbled_result_raises(tmp_path, monkeypatch, mode):
    fake_ngspice(tmp_path, monkeypatch, mode)
    """A failed run, a value not printed or not a number, a reference that is not running, or a
    sweep short of 64 codes: each raises (ModelError is a MeasureError)."""
    with pytest.raises(MeasureError):
        run_simulate(tmp_path)


def test_simulate_refuses_a_run_outside_the_signoff(tmp_path, monkeypatch):
    """No sign-off start-up file: the stand-in answers well, but nothing is simulated."""
    fake_ngspice(tmp_path, monkeypatch, "good", startup=False)
    with pytest.raises(ModelError, match="signoff"):
        run_simulate(tmp_path)
    assert not (tmp_path / "run" / "model_follower.log").exists()


def test_simulate_in_either_mode_through_the_pipe(tmp_path, monkeypatch):
    """LP at VDD in both decks gives the stand-in's low-power law (gm1 80 uS, 20 and 22 nA), LP at 0 V
    its full-speed law; without the sweep, the follower's offset at the codes asked."""
    fake_ngspice(tmp_path, monkeypatch, "good")
    p, at_code = run_simulate(tmp_path, lp=True, sweep=False, codes=[2, 53])
    follower = (tmp_path / "run" / "model_follower.sp").read_text()
    fixture = (tmp_path / "run" / "model_fixture.sp").read_text()
    assert "alter VLP dc = 1.8" in follower and "VLP lp 0 1.8" in fixture
    assert p.vos0 == pytest.approx(25e-6, rel=1e-6) and p.gm1 == pytest.approx(80e-6, rel=1e-6)
    assert p.i_unit_up == pytest.approx(20e-9, rel=1e-6)
    assert p.i_unit_down == pytest.approx(22e-9, rel=1e-6)
    # -2: 25 uV - 2 * 275 uV; +21: 25 uV + 21 * 250 uV
    assert set(at_code) == {2, 53}
    assert at_code[2] == pytest.approx(-525e-6, abs=1e-9)
    assert at_code[53] == pytest.approx(5275e-6, abs=1e-9)
    p, _ = run_simulate(tmp_path, lp=False)
    assert "alter VLP dc = 0.0" in (tmp_path / "run" / "model_follower.sp").read_text()
    assert "VLP lp 0 0.0" in (tmp_path / "run" / "model_fixture.sp").read_text()
    assert p.gm1 == pytest.approx(200e-6, rel=1e-6)


@pytest.mark.parametrize("mode", ["no_code", "dead_code"])
def test_simulate_missing_code_result_raises(tmp_path, monkeypatch, mode):
    """An offset not printed at a code asked for, or a reference not running there, raises."""
    fake_ngspice(tmp_path, monkeypatch, mode)
    with pytest.raises(MeasureError):
        run_simulate(tmp_path, lp=True, sweep=False, codes=[2])


def test_codes_one_by_one_only_without_the_sweep(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "good")
    with pytest.raises(ValueError):
        run_simulate(tmp_path, codes=[2])
    with pytest.raises(ValueError):
        run_simulate(tmp_path, sweep=False, codes=[64])


# ---- the low-power offset with the full-speed code ----

# Made-up laws: full speed LSBs 330 / 320 uV; low power 250 / 275 uV (22 nA / 80 uS on the mirror side).
P_FS = Params(vos0=500e-6, gm1=200e-6, i_unit_up=66e-9, i_unit_down=64e-9)
P_LP = Params(vos0=520e-6, gm1=80e-6, i_unit_up=20e-9, i_unit_down=22e-9)


def test_low_power_prediction_known_answer():
    """Worked by hand. Full speed, +500 uV at mid-code: TRIM5 = 0; the search keeps bit 0 alone
    (-1 leaves +180 uV, -2 already -140 uV), and the neighbours -2 (-140), -1 (+180), -0 (+500) give
    c = -2 = code 2. In low power the same code leaves 520 - 2 * 275 = -30 uV. The spans are
    31 * 42 nA / 80 uS and 31 * 130 nA / 200 uS: LSB_LP / LSB_FS = 0.525 / 0.65 = 0.80769."""
    pred = predict_low_power(P_FS, P_LP)
    assert pred.code == join(-1, 2) == 2
    assert pred.vos_fs == pytest.approx(-140e-6, abs=1e-12)
    assert pred.vos_lp == pytest.approx(-30e-6, abs=1e-12), "the mirror side's low-power LSB is 275 uV"
    assert pred.lsb_ratio == pytest.approx(0.525 / 0.65, rel=1e-12)
    assert span(P_FS) == pytest.approx(31 * 650e-6, rel=1e-12)


def test_low_power_prediction_uses_each_mode_on_its_side():
    """Negative offset at full speed: TRIM5 = 1, units on A. -700 uV: +2 leaves -40 uV, +3 +290 uV,
    so c = +2 = code 34; low power: -650 + 2 * 250 = -150 uV (the low-power law, not the full-speed one)."""
    pred = predict_low_power(replace(P_FS, vos0=-700e-6), replace(P_LP, vos0=-650e-6))
    assert pred.code == join(1, 2) == 34
    assert pred.vos_fs == pytest.approx(-40e-6, abs=1e-12)
    assert pred.vos_lp == pytest.approx(-150e-6, abs=1e-12)


@pytest.mark.parametrize("p_lp", [None, replace(P_LP, gm1=math.nan), replace(P_LP, vos0=None),
                                  replace(P_LP, i_unit_down=0.0), replace(P_LP, i_unit_up="2e-8")],
                         ids=["none", "nan", "missing_vos0", "no_unit", "text"])
def test_low_power_prediction_missing_or_garbled_parameter_raises(p_lp):
    with pytest.raises(MeasureError):
        predict_low_power(P_FS, p_lp)


def test_low_power_prediction_needs_the_full_speed_law():
    with pytest.raises(MeasureError):
        predict_low_power(replace(P_FS, gm1=-200e-6), P_LP)
    with pytest.raises(MeasureError):
        predict_low_power(None, P_LP)

