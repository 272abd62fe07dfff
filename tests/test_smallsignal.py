"""Tests of the two-stage small-signal model (ribvane/smallsignal.py), with parameters given directly
(no ngspice): known answers that a factor of 2 or a sign slip would miss, ngspice output that is
missing or garbled, and the worst picked in either order."""

import json
import math
import os
import stat
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ribvane.smallsignal import (CLOADS_PF, Capacitance, Follower, MeasureError, Model, Params, cap_matrix,
                                 collect, find_roles, parse_listing, read_prints, read_wrdata, ugb_and_pm,
                                 unity_crossings, worst)

CASES = Path(__file__).parent / "cases"

GM1, CC, CL = 200e-6, 5e-12, 30e-12  # GBW = gm1/Cc = 4e7 rad/s (6.366 MHz)
GBW = GM1 / CC


def two_pole(**changes):
    """A pure two-pole loop: GBW = gm1/Cc, p2 = gm_out/CL = GBW (C1 = 0), no zero (Rc = 1/gm_out),
    and every other pole absent (its capacitance zero). A1 = 1e4, A2 = 1200 with RL = 1 MOhm."""
    gm_out = GBW * CL
    p = Params(vdd_v=1.8, temp_c=27, vout_v=0.3, gm1_s=GM1,
               g_c4_s=1.0, g_x4_s=1.0, c_x4_f=0.0, g_c3_s=1.0, g_x3_s=1.0, c_x3_f=0.0,
               gm3_s=1e-3, gm4_s=1e-3, c_d3_f=0.0,
               g_a_s=GM1 / 1e4, c_a_f=0.0, c_ao_f=0.0, cc_f=CC, rc_ohm=1 / gm_out,
               gm_outn_s=gm_out, gm_outp_s=0.0, a_gp=1.0, g_gp_s=1.0, c_gp_f=0.0,
               g_out_s=0.0, c_out_f=0.0, cgs_in_f=0.0, r_src_ohm=10e3, a1_ac=1e4, a_gp_ac=1.0)
    return replace(p, **changes)


# ---- known answers ----

def test_two_pole_known_answer():
    """p2 = GBW: |T(wu)| = 1 gives (wu/GBW)^2 = (sqrt(5) - 1)/2, so wu = 0.786 GBW and
    PM = 90 - atan(0.786) = 51.83 deg (the dominant pole adds 90 deg less a few millidegrees)."""
    m = Model(two_pole(), CL, rl=1e6)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert m.gbw_hz == pytest.approx(GBW / (2 * math.pi), rel=1e-12)
    assert m.hz(m.p2) == pytest.approx(GBW / (2 * math.pi), rel=1e-12)
    assert m.a0 == pytest.approx(1e4 * 1200, rel=1e-12)
    assert m.loop_gain([1e-9])[0] == pytest.approx(m.a0, rel=1e-6)  # p1 at 0.53 Hz
    assert m.ugb_hz() == pytest.approx(x * GBW / (2 * math.pi), rel=3e-3), "UGB off the hand value"
    assert m.pm_deg() == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.1), "PM off the hand value"


@pytest.mark.parametrize("changes, pm_hand", [
    ({"gm1_s": 2 * GM1, "g_a_s": 2 * GM1 / 1e4}, 38.7),  # GBW doubled: p2 = GBW/2
    ({"cc_f": 2 * CC}, 65.5),  # GBW halved: p2 = 2 GBW
])
def test_factor_of_two_in_gm1_or_cc_moves_the_answer(changes, pm_hand):
    """The hand answers for gm1 or Cc doubled (p2/GBW of 1/2 and 2) lie far from 51.8 deg."""
    m = Model(two_pole(**changes), CL, rl=1e6)
    r = m.hz(m.p2) / m.gbw_hz  # p2 = r GBW; |T(wu)| = 1: y^4/r^2 + y^2 - 1 = 0, y = wu/GBW
    y = r * math.sqrt((-1 + math.sqrt(1 + 4 / r ** 2)) / 2)
    assert m.pm_deg() == pytest.approx(90 - math.degrees(math.atan(y / r)), abs=0.1)
    assert m.pm_deg() == pytest.approx(pm_hand, abs=0.3)
    assert abs(m.pm_deg() - 51.83) > 10


def test_lhp_zero_on_p2_leaves_one_pole():
    """Rc = 1/gm_out + 1/(GBW Cc) puts the zero at -GBW, on p2: the loop is one pole, UGB = GBW and
    PM = 90 deg. A zero in the right half-plane would leave PM = 0 (its lag adds to p2's)."""
    gm_out = GBW * CL
    m = Model(two_pole(rc_ohm=1 / gm_out + 1 / (GBW * CC)), CL, rl=1e6)
    assert m.z == pytest.approx(-GBW, rel=1e-9), "the zero is not at -GBW (left half-plane)"
    assert m.ugb_hz() == pytest.approx(GBW / (2 * math.pi), rel=3e-3)
    assert m.pm_deg() == pytest.approx(90.0, abs=0.1)


def test_rc_below_one_over_gm_out_is_a_rhp_zero():
    """k = Rc gm_out = 1/2: z = +gm_out/(Cc (1 - k)) = +2 gm_out/Cc, and PM falls below the two-pole 51.8."""
    gm_out = GBW * CL
    m = Model(two_pole(rc_ohm=0.5 / gm_out), CL, rl=1e6)
    assert m.z == pytest.approx(2 * gm_out / CC, rel=1e-9)
    wu = 2 * math.pi * m.ugb_hz()
    hand = 90 - math.degrees(math.atan(wu / GBW) + math.atan(wu / m.z))
    assert m.pm_deg() == pytest.approx(hand, abs=0.1)
    assert m.pm_deg() < 50


def test_each_pole_where_its_formula_puts_it():
    """Each extra pole from its parameters, and its lag at one frequency."""
    p = two_pole(c_a_f=1e-12, c_gp_f=1e-13, g_gp_s=1e-4, gm_outp_s=1e-3, a_gp=0.8,
                 c_x4_f=2e-13, g_x4_s=2e-4, g_c4_s=1.9e-4, c_x3_f=3e-13, g_x3_s=2e-4, g_c3_s=1.8e-4,
                 gm3_s=2e-4, gm4_s=2e-4, c_d3_f=1e-12, cgs_in_f=0.3e-12, c_ao_f=0.1e-12, c_out_f=1e-12)
    m = Model(p, CL)
    assert m.hz(m.p_src) == pytest.approx(1 / (math.pi * 10e3 * 0.3e-12), rel=1e-12)
    assert m.p_gp == pytest.approx(-1e-4 / 1e-13, rel=1e-12)
    assert m.p_x4 == pytest.approx(-2e-4 / 2e-13, rel=1e-12)
    assert m.p_d3 == pytest.approx(-(1.8e-4 / 2e-4) * 2e-4 / 1e-12, rel=1e-12)
    assert m.gm_out == pytest.approx(GBW * CL + 0.8e-3, rel=1e-12)
    assert m.gm1 == pytest.approx(GM1 * 0.95, rel=1e-12)  # a_4 = 0.95, k_m = 1
    assert m.gbw == pytest.approx(GM1 * 0.95 / 5.1e-12, rel=1e-12)  # Cm = Cc + C_AO
    c1, c2 = 1e-12, CL + 1e-12
    assert m.p2 == pytest.approx(-m.gm_out * 5.1e-12 / (c1 * c2 + 5.1e-12 * (c1 + c2)), rel=1e-12)
    assert m.p3 == pytest.approx(-(1 / m.rc) * (1 / c1 + 1 / c2 + 1 / CC), rel=1e-12)
    # the extra factors at 20 MHz against the two-stage part alone
    f = 20e6
    s = 2j * math.pi * f
    extra = ((GBW * CL + 0.8 * 1e-3 / (1 - s / m.p_gp)) / m.gm_out
             * (1 + 1 / ((1 - s / m.p_x3) * (1 - s / m.p_d3))) / (2 * (1 - s / m.p_x4))
             / (1 - s / m.p_src))
    core = m.a0 * (1 + s * m.tau_z) / ((1 - s / m.p1) * (1 - s / m.p2) * (1 - s / m.p3))
    assert m.loop_gain([f])[0] == pytest.approx(core * extra, rel=1e-9)


def test_cap_matrix_follows_the_device_frame():
    """One device drawn drain-up and source-up (as extracted fingers are): ngspice reports V_DS < 0 and
    the intrinsic capacitances in the swapped frame for the second, overlaps and junctions on their
    terminals. Both drawings must give the same node capacitances: the large intrinsic source side
    (css) on VSS, not on OUT."""
    from ribvane.smallsignal import QUANTITIES, Mos
    intrinsic = {q: 0.0 for q in QUANTITIES}
    intrinsic.update(cgg=9e-15, cgs=-7e-15, cgb=-2e-15, csg=-5e-15, css=6e-15, cbg=-4e-15, cbb=4e-15,
                     cdg=0.0, cbs=0.0, csb=-1e-15, cbd=0.0)
    up = Mos("m.up", "out", "a", "0", "0", "n")
    down = Mos("m.down", "0", "a", "out", "0", "n")
    v_up = {**intrinsic, "vds": 0.3, "cgdo": 2e-15, "cgso": 2.5e-15, "capbd": 3e-15, "capbs": 3.5e-15}
    v_down = {**intrinsic, "vds": -0.3, "cgdo": 2.5e-15, "cgso": 2e-15, "capbd": 3.5e-15, "capbs": 3e-15}
    c_up = Capacitance([up], {"m.up": v_up}, [])
    c_down = Capacitance([down], {"m.down": v_down}, [])
    assert c_up.total("out") == pytest.approx(2e-15 + 3e-15)  # overlap and junction of the drain
    for c in (c_up, c_down):
        assert c.total("out") == pytest.approx(c_up.total("out"), abs=1e-20)
        assert c.total("a") == pytest.approx(9e-15 + 4.5e-15, abs=1e-20)
        assert c.between("a", "out") == pytest.approx(2e-15, abs=1e-20)
        assert c.total("0") == pytest.approx(c_up.total("0"), abs=1e-20)


# ---- crossings and worst picks ----

def _loop(segments):
    """A synthetic loop gain: log|T| and phase piecewise linear in log f through the given points."""
    f = np.logspace(0, 8, 801)
    lf = np.log10(f)
    xs, mags, phs = zip(*segments)
    mag = np.interp(lf, xs, mags)
    ph = np.radians(np.interp(lf, xs, phs))
    return f, 10 ** mag * np.exp(1j * ph)


@pytest.mark.parametrize("order", ["first_worse", "last_worse"])
def test_worst_margin_over_crossings_in_either_order(order):
    """|T| falls through 1 at 1e5 Hz, comes back above 1 at 1e6 Hz and falls through again at 1e7 Hz:
    the UGB is the first crossing, the PM the worst of the three, whichever that is."""
    phases = [-120, -130, -150] if order == "first_worse" else [-150, -130, -120]
    worst_pm = 180 + min(phases)
    f, t = _loop([(0, 3, 0), (4.5, 1, -90), (5, 0, phases[0]), (5.5, -0.5, phases[0]),
                  (6, 0, phases[1]), (6.5, 0.5, phases[1]), (7, 0, phases[2]), (8, -2, -200)])
    found = unity_crossings(f, t)
    assert [round(math.log10(fu), 2) for fu, _ in found] == [5.0, 6.0, 7.0]
    ugb, pm = ugb_and_pm(found)
    assert ugb == pytest.approx(1e5, rel=1e-6)
    assert pm == pytest.approx(worst_pm, abs=1e-6), f"worst margin wrong with the crossings {order}"


def test_no_crossing_or_positive_feedback_raises():
    f, t = _loop([(0, -1, 0), (8, -3, -90)])
    with pytest.raises(MeasureError):
        ugb_and_pm(unity_crossings(f, t))
    f, t = _loop([(0, 3, 180), (8, -3, 90)])
    with pytest.raises(MeasureError, match="negative feedback"):
        unity_crossings(f, t)
    f, t = _loop([(0, 3, 0), (8, -3, -90)])
    t[400] = np.nan
    with pytest.raises(MeasureError):
        unity_crossings(f, t)


POINTS = [{"corner": "tt", "temp": 27, "cload_pf": 50, "pm_deg": 65.0, "ugb_mhz": 5.4},
          {"corner": "ff", "temp": 125, "cload_pf": 50, "pm_deg": 59.6, "ugb_mhz": 7.0},
          {"corner": "ss_hot", "temp": 125, "cload_pf": 10, "pm_deg": 75.8, "ugb_mhz": 3.8}]


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_worst_point_in_either_order(order):
    points = POINTS if order == "given" else POINTS[::-1]
    assert worst(points, "pm_deg")["corner"] == "ff", f"worst PM wrong with the points {order}"
    assert worst(points, "ugb_mhz")["corner"] == "ss_hot", f"worst UGB wrong with the points {order}"
    with pytest.raises(MeasureError):
        worst([], "pm_deg")
    with pytest.raises(MeasureError):
        worst(POINTS + [{"corner": "ss", "pm_deg": float("nan"), "ugb_mhz": 1.0}], "pm_deg")


# ---- ngspice output, missing or garbled ----

def test_prints_read():
    text = "@m.x1[gm] = 2.0609232012e-04\nv(xdut.a) = 4.02e-02,2.13e-09\n"
    got = read_prints(text, ["@m.x1[gm]", "v(xdut.a)"])
    assert got["@m.x1[gm]"] == 2.0609232012e-04 and got["v(xdut.a)"] == complex(4.02e-2, 2.13e-9)


@pytest.mark.parametrize("text", [
    "",  # nothing printed
    "@m.x1[gm] = nan\n",
    "@m.x1[gm] = garbage\n",
    "@m.x1[gm] = 1e-4\n@m.x1[gm] = 2e-4\n",
    "Error: no such device or model name m.x1\n@m.x1[gm] = 1e-4\n",
    "Warning from checkvalid: vector @m.x1[gm] is not available or has zero length.\n",
    "doAnalyses: TRAN:  Timestep too small\n@m.x1[gm] = 1e-4\n",
    "@m.x1[gm] = 1e-4,2e-4,3e-4\n",
], ids=["missing", "nan", "garbage", "twice", "error", "not_available", "timestep", "three_parts"])
def test_missing_or_garbled_print_raises(text):
    with pytest.raises(MeasureError):
        read_prints(text, ["@m.x1[gm]"])


def test_wrdata_missing_or_garbled_raises(tmp_path):
    good = "".join(f" {10 ** (k / 10):.6e}  {1e3 / (1 + k):.6e} {-k:.6e}\n" for k in range(40))
    (tmp_path / "good.txt").write_text(good)
    f, t = read_wrdata(tmp_path / "good.txt")
    assert len(f) == 40 and t[3] == complex(250.0, -3.0)
    (tmp_path / "bad.txt").write_text(good + " 1.0e+09 garbage 0\n")
    (tmp_path / "short.txt").write_text(good.split("\n", 1)[0] + "\n")
    (tmp_path / "two.txt").write_text(good.replace(" -3.000000e+00", ""))
    for name in ("bad.txt", "short.txt", "two.txt", "absent.txt"):
        with pytest.raises(MeasureError):
            read_wrdata(tmp_path / name)


def test_params_missing_or_garbled_raise():
    d = two_pole().as_dict()
    assert Params.from_dict(d) == two_pole()
    with pytest.raises(MeasureError):
        Params.from_dict({k: v for k, v in d.items() if k != "cc_f"})
    with pytest.raises(MeasureError):
        Params.from_dict({**d, "gm1_s": None})
    with pytest.raises(MeasureError):
        Params.from_dict({**d, "rc_ohm": float("inf")})


# ---- roles from the extracted netlist ----

def listing():
    return (CASES / "listing_extracted_tt.txt").read_text()


def test_roles_of_the_extracted_core():
    r = find_roles(*parse_listing(listing()))
    assert (r.gp, r.vddo, r.cx, r.d3) == ("xdut.xcore.gp", "xdut.xcore.xoutput_vddo", "xdut.xcore.xcomp_cx", "xdut.d3")
    assert (r.s, r.x3, r.x4) == ("xdut.xinput.s", "xdut.xinput.x3", "xdut.xinput.x4")
    assert len(r.out_n) == 25 and len(r.out_p) == 10 and len(r.switch) == 40  # one finger each
    assert len(r.tg) == 20 and sum(m.polarity == "n" for m in r.tg) == 19
    assert len(r.mim) == 4
    assert len(r.float_n) == 2 and len(r.float_p) == 5


@pytest.mark.parametrize("cut, says", [
    (lambda line: " out xdut.a 0 0 " in line or " 0 xdut.a out 0 " in line, "output NMOS"),
    (lambda line: ".c1 " in line, "MIM"),
    (lambda line: " : m.xdut.xinput.xm1." in line, "INP"),
], ids=["no_output_nmos", "no_mim", "no_inp_device"])
def test_role_not_found_raises(cut, says):
    text = "\n".join(line for line in listing().splitlines() if not cut(line))
    with pytest.raises(MeasureError, match=says):
        find_roles(*parse_listing(text))


def test_role_found_twice_raises():
    """A second MIM from OUT to another node: Cc's far plate is no longer one node."""
    extra = "  9999 : c.xdut.xcore.x999.c1 xdut.xcore.other out\n"
    with pytest.raises(MeasureError, match="CX"):
        find_roles(*parse_listing(listing() + extra))
    extra = "  9999 : m.xdut.xcore.x998.msky130_fd_pr__pfet_01v8_lvt out xdut.xcore.gq xdut.xcore.xoutput_vddo vdd p\n"
    with pytest.raises(MeasureError, match="GP"):
        find_roles(*parse_listing(listing() + extra))


def test_garbled_listing_raises():
    with pytest.raises(MeasureError):
        parse_listing("ngspice 3 -> listing e\n")
    with pytest.raises(MeasureError):
        parse_listing("  12 : m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt out xdut.a\n")
    with pytest.raises(MeasureError):
        parse_listing("  12 : m.xdut.x1.mwhatever out xdut.a 0 0 model\n")


# ---- the ngspice pipe, with a stand-in ngspice ----

FAKE_NGSPICE = r'''#!{python}
import sys
# Answers `echo` lines; to a `print` it gives {reply!r} for each vector (NAME put in for {{name}}).
for line in sys.stdin:
    words = line.split()
    if words[:1] == ["echo"]:
        print(" ".join(words[1:]), flush=True)
    elif words[:1] == ["print"]:
        for name in words[1:]:
            print({reply!r}.format(name=name), flush=True)
    elif words[:1] == ["quit"]:
        break
'''


def stand_in(tmp_path, monkeypatch, reply):
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text(FAKE_NGSPICE.format(python=sys.executable, reply=reply))
    exe.chmod(exe.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    for f in ("header.spice", "cells.spice", "ribvane.sp"):
        (tmp_path / f).write_text("* empty\n")


@pytest.mark.parametrize("reply, ok", [("{name} = 0.25", True), ("", False), ("{name} = garbage", False),
                                       ("Error: no such vector", False), ("{name} = 0.01", False)],
                         ids=["value", "missing", "garbled", "error", "reference_off"])
def test_follower_reads_ngspice_through_the_pipe(tmp_path, monkeypatch, reply, ok):
    """The operating point through the pipe: values are read; a missing or garbled one, an error, or a
    bias reference that is not running (I*RB of 10 mV) raises."""
    stand_in(tmp_path, monkeypatch, reply)
    with Follower(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 1.8, 27,
                  top=tmp_path / "ribvane.sp", timeout=20) as sim:
        if ok:
            assert sim.operating_point()["v(out)"] == 0.25
        else:
            with pytest.raises(MeasureError):
                sim.operating_point()


@pytest.mark.parametrize("lp, level", [(False, "0.0"), (True, "1.62")])
def test_follower_deck_in_either_mode(tmp_path, monkeypatch, lp, level):
    """LP at VSS for full speed, at the supply (1.62 V here) for low power."""
    stand_in(tmp_path, monkeypatch, "{name} = 0.25")
    with Follower(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path / "run", 1.62, 27,
                  top=tmp_path / "ribvane.sp", timeout=20, lp=lp):
        pass
    deck = (tmp_path / "run" / "smallsignal_follower.sp").read_text().splitlines()
    assert [line for line in deck if line.startswith("VLP ")] == [f"VLP lp 0 {level}"]


def test_follower_refuses_a_run_outside_the_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(MeasureError, match="signoff"):
        Follower(tmp_path / "h", tmp_path / "n", tmp_path / "run", 1.8, 27)


# ---- the record's collector ----

def _run(folder, corner, temp, pm, lp=0):
    folder.mkdir(parents=True)
    points = [{"corner": corner, "temp": temp, "cload_pf": cl, "pm_deg": pm - cl / 10, "ugb_mhz": 5.0,
               "mark": "model"} for cl in range(10, 51)]
    checks = [{"corner": corner, "temp": temp, "cload_pf": cl, "pm_deg": pm, "ugb_mhz": 5.1,
               "mark": "transistors (core extracted)"} for cl in CLOADS_PF]
    (folder / "pm_record.json").write_text(json.dumps(
        {"corner": corner, "vdd": 1.8, "temp": temp, "lp": lp, "params": two_pole().as_dict(), "points": points,
         "checks": checks}))


def test_collect_keeps_every_run_and_says_what_was_simulated(tmp_path):
    runs, keep, out = tmp_path / "runs", tmp_path / "keep", tmp_path / "records" / "pm.json"
    _run(runs / "tt", "tt", 27.0, 70.0)
    _run(runs / "ff", "ff", 125.0, 64.0)
    collect(str(runs), str(keep), str(out))
    for d in ("tt", "ff"):
        (runs / d / "pm_record.json").unlink()
    _run(runs / "tt_temp_-40.0", "tt", -40.0, 72.0)
    summary = collect(str(runs), str(keep), str(out))
    assert json.loads(out.read_text()) == summary
    assert {"what", "simulated", "extrapolated", "run", "points", "checks"} <= set(summary)
    assert "model" in summary["what"] and "tt -40 C" in summary["simulated"]
    assert set(summary["run"]) == {"command", "commit"} and summary["run"]["commit"]
    assert len(summary["points"]) == 3 * 41 and all(p["mark"] == "model" for p in summary["points"])
    assert len(summary["checks"]) == 3 * 3
    assert summary["worst_pm"]["corner"] == "ff" and summary["worst_pm"]["cload_pf"] == 50
    with pytest.raises(MeasureError):
        collect(str(tmp_path / "none"), str(keep), str(out))


def test_collect_one_mode_at_a_time(tmp_path):
    """Low-power runs are kept apart (CORNER_TEMP_lp.json) and said to be low power; runs of the other
    mode than the records kept, or a record without its mode, raise and add nothing."""
    runs, keep, out = tmp_path / "runs", tmp_path / "keep", tmp_path / "pm.json"
    _run(runs / "tt_lp", "tt", 27.0, 60.0, lp=1)
    summary = collect(str(runs), str(keep), str(out))
    assert sorted(os.listdir(keep)) == ["tt_27_lp.json"]
    assert summary["lp"] == 1 and "low power" in summary["what"] and "lp=1" in summary["run"]["command"]
    _run(runs / "ff", "ff", 125.0, 64.0, lp=0)
    with pytest.raises(MeasureError, match="both power modes"):
        collect(str(runs), str(keep), str(out))
    assert sorted(os.listdir(keep)) == ["tt_27_lp.json"]
    lone = tmp_path / "lone"
    _run(lone / "ff", "ff", 125.0, 64.0)
    record = json.loads((lone / "ff" / "pm_record.json").read_text())
    del record["lp"]
    (lone / "ff" / "pm_record.json").write_text(json.dumps(record))
    with pytest.raises(MeasureError, match="'lp'"):
        collect(str(lone), str(tmp_path / "keep2"), str(out))
