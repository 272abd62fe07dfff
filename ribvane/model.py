"""Offset-versus-code model of the Ribvane buffer, and the `model` command bench.

The law (one line of the trim DAC, rv_trimdac, on the input stage's load):

    offset(code) = Vos0 + s * sum_i bit_i * I_i / gm1,        I_i = 2**i * I_u[s]

    code   6-bit sign-magnitude trim code: TRIM5 = sign, TRIM4..0 = magnitude
    s      +1 when TRIM5 = 1 (the units sink from A: OUT rises), -1 when TRIM5 = 0 (from D3)
    bit_i  TRIM_i, i = 0..4; bit i of the DAC is 2**i unit cells (rv_trimunit) on its node Ui
    I_u[s] one unit cell's current as node A sees it: directly on A for s = +1, through the load
           mirror (XM3, XM4) for s = -1
    gm1    the input stage's transconductance into node A, the fold's loss included
    Vos0   the follower's offset OUT - INP at mid-code (TRIM = 100000: every unit dumped)

The parameters come from block simulations that the bench runs at the corner it is given,
through the sign-off's $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

1. the follower at mid-code (INP = 0.3 V through 10 kOhm, INN on OUT, 10 kOhm on OUT): Vos0 and
   the level of node A, V_A;
2. rv_input fed by rv_bias and loaded by rv_core as in use, with node A held at V_A by a source
   and INN at 0.3 V: the source's current I_A at mid-code, at +1 and at -1 gives I_u[+1] and
   I_u[-1]; at INP = 0.3 V +- DV it gives gm1 = dI_A / d(INP - INN).

Held at V_A, node A's current is what the loop must cancel: closed, INP - INN moves until
I_A + gm1 * (INP - INN) = 0, so every unit current I adds I / gm1 to OUT - INP (INN is OUT). The weights 2**i
are the DAC's design, not measured bit by bit: a slip in one bit's units or switches is what the
comparison with the transistors finds.

The bench then sweeps the transistor follower through all 64 codes in one ngspice process and
prints err_uv, the largest |model - transistors| over the codes (row model_agreement).

Both power modes. Every simulation runs with LP at VSS (full speed) or at VDD (low power: rv_bias
scales every bias current to about a third), so the law has a set of parameters in each mode:
Vos0, I_u[s] and gm1 at full speed, Vos0_LP, I_u_LP[s] and gm1_LP in low power. The bench takes its
mode from the sign-off's deck parameter lp ($SIGNOFF_LP; full speed when it is not set): the fit,
the 64-code sweep and err_uv are that mode's, so the row model_agreement reads the full-speed
figure.

One code serves both modes: the trim finds it at full speed, and the die then runs with it in low
power. The law predicts what that leaves:

    c            = the trim's search (trim.trim) run on offset_FS(code)
    offset_LP(c) = Vos0_LP + s * sum_i bit_i * 2**i * I_u_LP[s] / gm1_LP

The current part of the correction moves with I_u/gm1 between the modes, the Vth part of the offset
does not (the architecture's risk 1); the ratio of the trim's spans, offset(+31) - offset(-31),
between the modes is lsb_ratio_model = LSB_LP / LSB_FS. The bench fits the other mode's law from its
own block simulations (the follower at mid-code and the fixture, no sweep) and prints, for its
nominal die, c, offset_LP(c) and the transistors' low-power offset at c. The code comes from the law
at the bench's supply and temperature, which are the trim's (27 C, 1.8 V) at tt. A die whose
full-speed offset is under half an LSB keeps mid-code, where offset_LP(c) is Vos0_LP, read at the
same operating point as the transistors' figure: there the two agree by construction, and the
low-power law's LSB is checked by the low-power run's err_uv at all 64 codes.
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass

from ribvane import smallsignal, trim
from ribvane.trim import (ERROR, FULL_SCALE, MID_CODE, MeasureError, checked, join, mode_name,
                          parse_value, position, power_mode, signed_value, split, startup_file)

DV = 0.5e-3  # V, the input step for gm1: small against the pair's 2*n*Vt linear range
V_IN = 0.3  # V, the follower's input level (the trim's, in trim.FOLLOWER)
CODES = range(64)


class ModelError(MeasureError):
    """A block simulation that is missing, garbled or makes no sense for the law."""


# ---- the law --------------------------------------------------------------------------------

@dataclass(frozen=True)
class Params:
    vos0: float  # V, Vos0: follower offset at mid-code
    gm1: float  # S, gm1: input stage into node A
    i_unit_up: float  # A, I_u[+1]: one unit on A (TRIM5 = 1)
    i_unit_down: float  # A, I_u[-1]: one unit through the load mirror (TRIM5 = 0)

    def i_unit(self, s):
        return self.i_unit_up if s > 0 else self.i_unit_down


def offset(code, p):
    """offset(code) = Vos0 + s * sum_i bit_i * 2**i * I_u[s] / gm1 (volts)."""
    s, magnitude = split(code)
    total = sum(((magnitude >> i) & 1) * 2 ** i * p.i_unit(s) for i in range(5))  # sum_i bit_i I_i
    return p.vos0 + s * total / p.gm1


def lsb(p, s):
    """Input-referred LSB on side s: I_u[s] / gm1 (volts)."""
    return p.i_unit(s) / p.gm1


def span(p):
    """The trim's range, offset(+31) - offset(-31) = 31 * (I_u[+1] + I_u[-1]) / gm1 (volts)."""
    return offset(join(1, FULL_SCALE), p) - offset(join(-1, FULL_SCALE), p)


def check_params(p, what):
    """p as a Params with finite values, gm1 and both unit currents positive; ModelError otherwise."""
    if not isinstance(p, Params):
        raise ModelError(f"no {what} parameters of the law: {p!r}")
    for name in ("vos0", "gm1", "i_unit_up", "i_unit_down"):
        value = checked(getattr(p, name), f"{what} {name}")
        if name != "vos0" and not value > 0:
            raise ModelError(f"{what} {name} = {value:.4g}: not positive")
    return p


@dataclass(frozen=True)
class LowPowerPrediction:
    code: int  # c: the code the trim's search finds on the full-speed law
    vos_fs: float  # V, offset_FS(c): what the trim leaves at full speed
    vos_lp: float  # V, offset_LP(c): the same die and code in low power
    lsb_ratio: float  # LSB_LP / LSB_FS, as the ratio of the trim's spans


def trim_on_law(p_fs):
    """The trim's search (trim.trim) run on the full-speed law offset_FS(code): its TrimResult."""
    check_params(p_fs, "full-speed")
    return trim.trim(lambda code: offset(code, p_fs))


def predict_low_power(p_fs, p_lp):
    """The low-power offset of a die trimmed at full speed, by the law:
    c = trim.trim(offset_FS), then offset_LP(c) = Vos0_LP + s * sum_i bit_i * 2**i * I_u_LP[s] / gm1_LP."""
    check_params(p_lp, "low-power")
    found = trim_on_law(p_fs)
    return LowPowerPrediction(code=found.code, vos_fs=found.offset, vos_lp=offset(found.code, p_lp),
                              lsb_ratio=span(p_lp) / span(p_fs))


# ---- parameters from the block simulations ---------------------------------------------------

def fit(vos0, i_a):
    """Parameters of the law from the block results.

    vos0: the follower's OUT - INP at mid-code (V).
    i_a:  currents (A) into node A from its holding source, a mapping with the keys
          'mid' (mid-code, INP = INN), 'up1' (code +1), 'down1' (code -1), 'inp_hi' and
          'inp_lo' (mid-code, INP = 0.3 V + DV and - DV).
    Held at V_A, node A takes from its source what the stage leaves it: a unit that sinks from A
    takes one unit more, I_u[+1] = I(+1) - I(mid); a unit taken from the mirror's diode side lowers
    the mirrored current that XMC4 draws from A by one unit, I_u[-1] = I(mid) - I(-1); and a higher
    INP leaves XM1 less current for X4, so XMC4 draws more from A: gm1 = (I(INP high) - I(INP low))
    / (2 DV). Closed, the loop sets INP - INN = -I_A / gm1, so each adds I / gm1 to OUT - INP. Each
    must come out positive."""
    need = ("mid", "up1", "down1", "inp_hi", "inp_lo")
    missing = [k for k in need if k not in i_a]
    if missing:
        raise ModelError(f"block simulation gave no current for {', '.join(missing)}")
    i = {k: checked(i_a[k], f"I_A at {k}") for k in need}
    vos0 = checked(vos0, "Vos0")
    gm1 = (i["inp_hi"] - i["inp_lo"]) / (2 * DV)  # gm1 = dI_A / d(INP - INN)
    up = i["up1"] - i["mid"]  # I_u[+1]
    down = i["mid"] - i["down1"]  # I_u[-1]
    for name, value in (("gm1", gm1), ("I_u[+1]", up), ("I_u[-1]", down)):
        if not value > 0:
            raise ModelError(f"{name} = {value:.4g} from the block simulation: not positive, "
                             "the block does not act as the law says")
    return Params(vos0=vos0, gm1=gm1, i_unit_up=up, i_unit_down=down)


def compare(transistors, p):
    """Model against transistors at every code.

    transistors: the 64 offsets (V), a mapping or sequence indexed by code.
    Returns (rows, worst): rows = [(code, transistor, model, difference)] in signed order, and
    worst = the row with the largest |difference| (the first in signed order on a tie)."""
    rows = []
    for pos in range(64):
        code = next(c for c in CODES if position(c) == pos)
        t = checked(transistors[code], f"transistor offset at code {code}")
        m = offset(code, p)
        rows.append((code, t, m, m - t))
    worst = max(rows, key=lambda r: abs(r[3]))
    return rows, worst


# ---- ngspice ----------------------------------------------------------------------------------

FOLLOWER = """\
* ribvane follower for the offset model: INP = 0.3 V through 10 kOhm, INN on OUT, 10 kOhm || 30 pF
""" + trim.FOLLOWER + """{code_sources}
.control
set num_threads=1
{temp}
{mode}
op
let vos_mid = v(out) - v(inp)
let va_mid = v(xdut.a)
let rb_mid = v(vdd) - v(xdut.xbias.sp)
print vos_mid va_mid rb_mid
{ops}
{sweep}
.endc
.end
"""

# The code's bits from one swept source: bit b of round(v(code)) at VDD or VSS. The sweep is the
# bench's stimulus on the TRIM pins, as a tester drives them.
CODE_SOURCES = "VCODE code 0 {mid}\n" + "\n".join(
    f"BT{b} trim{b} 0 V = v(vdd)*(floor((v(code)+0.5)/{2 ** b}) - 2*floor((v(code)+0.5)/{2 ** (b + 1)}))"
    for b in range(6))

FIXTURE = """\
* rv_input fed by rv_bias and loaded by rv_core as in use; node A held at the follower's level V_A
.include {header}
.include {netlist}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
VSUP vdd 0 {vdd}
VPD pd 0 0
VLP lp 0 {lp}
Xbias vdd 0 pd pdb pb nb pdc pdcb wakeb lp lpm lpmb lps rv_bias
Xinput vdd 0 inp inn pb nb pd trim5 trim4 trim3 trim2 trim1 trim0 a d3 wakeb lpm lpmb lps rv_input
Xcore vdd 0 a d3 out pb nb pdc pdcb lps lpmb pdb rv_core
VA a 0 {va}
VINP inp 0 {vin}
VINN inn 0 {vin}
RL out 0 10k
{code_sources}
.control
set num_threads=1
{temp}
op
let ia_mid = -i(VA)
let rb_mid = v(vdd) - v(xbias.sp)
print ia_mid rb_mid
alter VCODE dc = 33
op
let ia_up1 = -i(VA)
print ia_up1
alter VCODE dc = 1
op
let ia_down1 = -i(VA)
print ia_down1
alter VCODE dc = {mid}
alter VINP dc = {vin_hi}
op
let ia_inp_hi = -i(VA)
print ia_inp_hi
alter VINP dc = {vin_lo}
op
let ia_inp_lo = -i(VA)
print ia_inp_lo
.endc
.end
"""

RUNNING_RB = 0.055  # V across rv_bias's RB when its reference runs (half of the 110 mV design)


def run_ngspice(deck_text, workdir, name, timeout=900):
    """Write a deck, run ngspice in batch in workdir, return its output; raise on any error line.
    Refused without the sign-off's start-up file, as the trim's sessions are (trim.startup_file())."""
    try:
        startup_file()
    except MeasureError as e:
        raise ModelError(str(e)) from None
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck_text)
    try:
        done = subprocess.run(["ngspice", "-b", path], cwd=workdir, capture_output=True, text=True,
                              timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    except subprocess.TimeoutExpired:
        raise ModelError(f"ngspice on {name} gave no result within {timeout} s") from None
    text = done.stdout + done.stderr
    with open(os.path.join(workdir, f"{name}.log"), "w") as f:
        f.write(text)
    if done.returncode != 0:
        raise ModelError(f"ngspice on {name} exited with {done.returncode}")
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise ModelError(f"ngspice on {name} reported: {bad[0].strip()}")
    return text


def read_sweep(path):
    """The 64-code sweep written by wrdata: columns code, vos, code, rb. Returns (vos, rb) by code."""
    try:
        with open(path) as f:
            lines = [l.split() for l in f if l.strip()]
    except OSError as e:
        raise ModelError(f"no sweep result: {e}") from None
    if len(lines) != 64 or any(len(l) != 4 for l in lines):
        raise ModelError(f"{path}: {len(lines)} rows, not 64 rows of 4 columns")
    vos, rb = {}, {}
    for l in lines:
        try:
            x, v, x2, r = (float(t) for t in l)
        except ValueError:
            raise ModelError(f"{path}: a row is not numbers: {' '.join(l)}") from None
        code = round(x)
        if abs(x - code) > 1e-6 or x2 != x or code in vos or not 0 <= code <= 63:
            raise ModelError(f"{path}: unexpected sweep point {x}")
        vos[code] = checked(v, f"OUT - INP at code {code}")
        rb[code] = checked(r, f"I*RB at code {code}")
    return vos, rb


# The follower at single codes, each an operating point (without the sweep).
CODE_OP = """alter VCODE dc = {code}
op
let vos_c{code} = v(out) - v(inp)
let rb_c{code} = v(vdd) - v(xdut.xbias.sp)
print vos_c{code} rb_c{code}"""

SWEEP = """dc VCODE 0 63 1
let vos = v(out) - v(inp)
let rb = v(vdd) - v(xdut.xbias.sp)
wrdata code_sweep.txt vos rb"""


def simulate(header, netlist, workdir, vdd, temp=None, sweep=True, top="ip/ribvane.sp", lp=False, codes=()):
    """Run the follower (its mid-code point, and the 64-code sweep when sweep is set, or an operating
    point at each of codes without it) and the block fixture, at supply vdd, at temperature temp (the
    header's when None) and in one power mode (lp: LP at VDD, else at VSS).

    Returns (params, transistors): the law's parameters in that mode and the transistor offsets by
    code (all 64 with the sweep, those of codes without it, None when neither)."""
    codes = [int(c) for c in codes]
    if sweep and codes:
        raise ValueError("codes are taken one by one only without the sweep")
    for c in codes:
        split(c)
    os.makedirs(workdir, exist_ok=True)
    header, netlist, top = (os.path.abspath(x) for x in (header, netlist, top))
    sources = CODE_SOURCES.format(mid=MID_CODE)
    at = "" if temp is None else f"option temp={float(temp)}"
    result = os.path.join(workdir, "code_sweep.txt")
    if os.path.exists(result):
        os.remove(result)
    level = vdd if lp else 0.0  # LP at VDD: low power
    text = run_ngspice(FOLLOWER.format(header=header, netlist=netlist, top=top, vdd=vdd,
                                       code_sources=sources, temp=at, mode=f"alter VLP dc = {level}",
                                       ops="\n".join(CODE_OP.format(code=c) for c in codes),
                                       sweep=SWEEP if sweep else ""),
                       workdir, "model_follower")
    if parse_value("rb_mid", text) < RUNNING_RB:
        raise ModelError("the follower's reference is not running at mid-code")
    vos0 = parse_value("vos_mid", text)
    va = parse_value("va_mid", text)
    transistors = None
    if sweep:
        transistors, rb = read_sweep(result)
        stopped = [c for c in CODES if rb[c] < RUNNING_RB]
        if stopped:
            raise ModelError(f"the follower's reference is not running at codes {stopped}")
    elif codes:
        transistors = {}
        for c in codes:
            if parse_value(f"rb_c{c}", text) < RUNNING_RB:
                raise ModelError(f"the follower's reference is not running at code {c}")
            transistors[c] = parse_value(f"vos_c{c}", text)
    text = run_ngspice(FIXTURE.format(header=header, netlist=netlist, vdd=vdd, va=f"{va:.9f}", lp=level,
                                      vin=V_IN, vin_hi=V_IN + DV, vin_lo=V_IN - DV, mid=MID_CODE,
                                      code_sources=sources, temp=at), workdir, "model_fixture")
    if parse_value("rb_mid", text) < RUNNING_RB:
        raise ModelError("the fixture's reference is not running")
    i_a = {k: parse_value(f"ia_{k}", text) for k in ("mid", "up1", "down1", "inp_hi", "inp_lo")}
    return fit(vos0, i_a), transistors


# ---- the bench --------------------------------------------------------------------------------

def table(rows):
    """Lines of the code table: code, signed value, transistors, model, difference (uV)."""
    out = ["* code  signed   transistors uV      model uV   model - transistors uV"]
    for code, t, m, d in rows:
        out.append(f"* {code:4d}  {signed_value(code):+4d}   {t * 1e6:12.1f}  {m * 1e6:12.1f}  {d * 1e6:12.1f}")
    return out


def params_line(p):
    """The law's parameters on one line of text."""
    return (f"Vos0 {p.vos0 * 1e6:+.1f} uV, gm1 {p.gm1 * 1e6:.2f} uS, I_u[+1] {p.i_unit_up * 1e9:.3f} nA, "
            f"I_u[-1] {p.i_unit_down * 1e9:.3f} nA, LSB {lsb(p, 1) * 1e6:.1f} / {lsb(p, -1) * 1e6:.1f} uV")


def params_record(p):
    return {"vos0_uv": p.vos0 * 1e6, "gm1_us": p.gm1 * 1e6,
            "i_unit_na": {"+": p.i_unit_up * 1e9, "-": p.i_unit_down * 1e9}}


def bench():
    """Signoff command bench `model`, in the mode of the deck parameter lp (full speed without it): fit
    the law at the corner, compare at all 64 codes (err_uv); fit the other mode's law from its block
    simulations and predict the low-power offset left by the full-speed code."""
    env = os.environ
    workdir = env["SIGNOFF_DIR"]
    header, netlist, vdd = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"])
    lp = power_mode(env)
    mode = mode_name(lp)
    p, transistors = simulate(header, netlist, workdir, vdd, lp=lp)
    rows, worst = compare(transistors, p)
    print(f"* offset model at {env.get('SIGNOFF_CORNER', '?')}, {mode}: {params_line(p)}")
    for line in table(rows):
        print(line)
    code, t, m, d = worst
    print(f"* worst code {code} ({signed_value(code):+d}): model {m * 1e6:+.1f} uV, "
          f"transistors {t * 1e6:+.1f} uV")

    # The low-power offset with the full-speed code: the other mode's law from its block simulations
    # (in a folder of its own); the transistors at that code from this mode's sweep in low power, else
    # from one more operating point of the low-power follower.
    other = os.path.join(workdir, mode_name(not lp).replace(" ", "_"))
    if lp:
        p_fs, _ = simulate(header, netlist, other, vdd, sweep=False, lp=False)
        p_lp, p_other = p, p_fs
        pred = predict_low_power(p_fs, p_lp)
        tran_lp = transistors[pred.code]
    else:
        p_fs = p
        c = trim_on_law(p_fs).code
        p_lp, at_code = simulate(header, netlist, other, vdd, sweep=False, lp=True, codes=[c])
        p_other = p_lp
        pred = predict_low_power(p_fs, p_lp)
        tran_lp = at_code[pred.code]
    print(f"* offset model at {env.get('SIGNOFF_CORNER', '?')}, {mode_name(not lp)}: {params_line(p_other)}")
    print(f"* trim on the full-speed law: code {pred.code} ({signed_value(pred.code):+d}), "
          f"offset {pred.vos_fs * 1e6:+.1f} uV at full speed")
    print(f"* low power at that code: law {pred.vos_lp * 1e6:+.1f} uV, transistors {tran_lp * 1e6:+.1f} uV; "
          f"LSB_LP / LSB_FS = {pred.lsb_ratio:.4f}")

    by_code = sorted(rows)  # the record lists the codes 0 .. 63 in order; the table above is in signed order
    record = {
        "mark": "model",
        "corner": env.get("SIGNOFF_CORNER"),
        "mode": mode,
        "lp": int(lp),
        "codes": [r[0] for r in by_code],
        "signed": [signed_value(r[0]) for r in by_code],
        "transistor_uv": [r[1] * 1e6 for r in by_code],
        "model_uv": [r[2] * 1e6 for r in by_code],
        "err_uv": abs(d) * 1e6,
        "worst_code": code,
        "params": params_record(p),
        "low_power_prediction": {
            "code": pred.code, "signed": signed_value(pred.code),
            "vos_fs_uv": pred.vos_fs * 1e6, "vos_lp_pred_uv": pred.vos_lp * 1e6,
            "vos_lp_tran_uv": tran_lp * 1e6, "lsb_ratio_model": pred.lsb_ratio,
            "params_fs": params_record(p_fs), "params_lp": params_record(p_lp)},
    }
    with open(os.path.join(workdir, "model.json"), "w") as f:
        json.dump(record, f, indent=1)
    print(f"err_uv = {abs(d) * 1e6:.2f}")
    print(f"lsb_ratio_model = {pred.lsb_ratio:.4f}")
    print(f"vos_lp_pred_uv = {abs(pred.vos_lp) * 1e6:.2f}")
    print(f"vos_lp_tran_uv = {abs(tran_lp) * 1e6:.2f}")
    print(f"lp_pred_err_uv = {abs(pred.vos_lp - tran_lp) * 1e6:.2f}")
    # The two-stage small-signal model at the same corner and mode, beside the transistors' loop gain (no row).
    for line in smallsignal.bench_lines(header, netlist, os.path.join(workdir, "smallsignal"), vdd,
                                        float(env["SIGNOFF_TEMP"]), lp=lp):
        print(line)


if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        sys.exit("usage: python3 -m ribvane.model bench")
    try:
        bench()
    except (MeasureError, KeyError, OSError) as e:
        sys.exit(f"model failed: {e!r}")
