"""Trimmed offset over 1,000 dice at 27 C and at each corner with the same codes: a record by the model.

What is simulated, at each corner's process (`offset_record` command bench, through the sign-off):
the law's parameters (ribvane/model.py: Vos0, gm1, I_u[+1], I_u[-1]) from the block simulations at
the trim conditions (27 C, 1.8 V) and at the corner's own supply and temperature. What is measured on
transistors with mismatch: the untrimmed offset of 20 dice a corner, the mid-code measurement that the
sign-off's trim bench logs for each seed (its spread gives sigma), with the code that the trim recorded
and the offset left at the corner.

What the model extrapolates: 1,000 dice a corner, each die's random offset x drawn from N(0, sigma)
(fixed seed) about the nominal Vos0. The die is trimmed by the product's own procedure
(ribvane.trim.trim) on the law at the trim conditions,

    measure(code) = offset_trim(code) + x,

and its offset at the corner is offset_corner(code) + x with the code recorded. The law holds x fixed
from 27 C to the corner's temperature and supply (the threshold part of a mismatch does not move with
temperature; the current-factor part does, and is left out), and gives every die the nominal LSB (the
DAC's own mismatch, about 4 % of an LSB at the carry, is left out). The same law applied to the 20
measured dice is set beside the transistors' figures as a check.

`python3 -m ribvane.offset_record bench` is the command bench; `python3 -m ribvane.offset_record
collect SIM_DIR SIGNOFF_DIR OUT` writes the record (JSON) from the bench's runs and the sign-off's
trim logs.
"""

import glob
import json
import os
import re
import subprocess
import sys
from dataclasses import asdict

import numpy as np

from ribvane.model import ModelError, Params, offset, simulate
from ribvane.trim import MID_CODE, TRIM_TEMP, TRIM_VDD, checked, trim

DICE = 1000
SEED = 20261225  # fixed: the record is the same on every run
CORNERS = ("tt", "ss", "ss_hot", "ff")
LIMIT_UV = {"tt": 600.0, "ss": 2000.0, "ss_hot": 2000.0, "ff": 2000.0}  # the specification's rows


def bench():
    """Command bench: the law's parameters at the trim conditions and at the corner's."""
    env = os.environ
    workdir = env["SIGNOFF_DIR"]
    vdd, temp = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"])
    at_trim, _ = simulate(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                          os.path.join(workdir, "trim_conditions"), TRIM_VDD, temp=TRIM_TEMP, sweep=False)
    at_corner, _ = simulate(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                            os.path.join(workdir, "corner_conditions"), vdd, temp=temp, sweep=False)
    record = {"corner": env.get("SIGNOFF_CORNER"), "vdd": vdd, "temp": temp,
              "trim": asdict(at_trim), "at_corner": asdict(at_corner)}
    with open(os.path.join(workdir, "offset_record.json"), "w") as f:
        json.dump(record, f, indent=1)
    for name, p in (("27 C, 1.8 V", at_trim), (f"{temp:g} C, {vdd:g} V", at_corner)):
        print(f"* {name}: Vos0 {p.vos0 * 1e6:+.1f} uV, gm1 {p.gm1 * 1e6:.2f} uS, "
              f"I_u[+1] {p.i_unit_up * 1e9:.3f} nA, I_u[-1] {p.i_unit_down * 1e9:.3f} nA")
    print(f"lsb_trim_uv = {at_trim.i_unit_up / at_trim.gm1 * 1e6:.2f}")
    print(f"lsb_corner_uv = {at_corner.i_unit_up / at_corner.gm1 * 1e6:.2f}")


# ---- the sign-off's trim logs -----------------------------------------------------------------

MID_LINE = re.compile(rf"^\* code\s+{MID_CODE}\s+\(\s*\+0\): OUT - INP\s+(\S+) uV\s*$", re.MULTILINE)


def read_trim_log(text, where):
    """(mid-code offset V, code, |offset| left at the corner V) from one trim bench log."""
    mids = MID_LINE.findall(text)
    codes = re.findall(r"^code = (\S+)\s*$", text, re.MULTILINE)
    left = re.findall(r"^vos_uv = (\S+)\s*$", text, re.MULTILINE)
    if len(mids) != 1 or len(codes) != 1 or len(left) != 1:
        raise ModelError(f"{where}: {len(mids)} mid-code lines, {len(codes)} codes and {len(left)} "
                         "offsets, not one each")
    try:
        mid, code, vos = float(mids[0]) * 1e-6, int(codes[0]), float(left[0]) * 1e-6
    except ValueError:
        raise ModelError(f"{where}: a garbled value") from None
    return checked(mid, where), code, checked(vos, where)


def trim_dice(signoff_dir, corner):
    """The measured dice of one corner from the sign-off run: [(mid, code, |left|)] by seed."""
    logs = sorted(glob.glob(os.path.join(signoff_dir, "spec", "trim", f"{corner}_sample_*", "command.log")))
    if len(logs) < 20:
        raise ModelError(f"{signoff_dir}: {len(logs)} trim logs at {corner}, not 20")
    out = []
    for log in logs:
        with open(log) as f:
            out.append(read_trim_log(f.read(), log))
    return out


# ---- the dice ---------------------------------------------------------------------------------

def trimmed(x, p_trim, p_corner):
    """A die with random offset x: (code, offset at 27 C, offset at the corner), volts."""
    result = trim(lambda code: offset(code, p_trim) + x)
    return result.code, result.offset, offset(result.code, p_corner) + x


def extrapolate(p_trim, p_corner, sigma, dice=DICE, seed=SEED):
    """Offsets (V) at 27 C and at the corner of `dice` dice with x ~ N(0, sigma)."""
    xs = np.random.default_rng(seed).normal(0.0, sigma, dice)
    rows = [trimmed(float(x), p_trim, p_corner) for x in xs]
    return np.array([r[1] for r in rows]), np.array([r[2] for r in rows]), [r[0] for r in rows]


def params_of(run_json, key):
    try:
        return Params(**run_json[key])
    except (KeyError, TypeError) as e:
        raise ModelError(f"offset record run: no parameters {key}: {e}") from None


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise ModelError(f"no commit to name the run by: {e}") from None
    return head + ("-dirty" if dirty else "")


def collect(sim_dir, signoff_dir, out_path):
    corners = {}
    for corner in CORNERS:
        runs = glob.glob(os.path.join(sim_dir, "spec", "offset_record", corner, "offset_record.json"))
        if len(runs) != 1:
            raise ModelError(f"{sim_dir}: {len(runs)} offset_record runs at {corner}, not one")
        with open(runs[0]) as f:
            run = json.load(f)
        p_trim, p_corner = params_of(run, "trim"), params_of(run, "at_corner")
        measured = trim_dice(signoff_dir, corner)
        xs = np.array([m[0] for m in measured]) - p_trim.vos0  # each die's random part
        sigma = float(np.std(xs, ddof=1))
        check = [trimmed(float(x), p_trim, p_corner) for x in xs]
        at27, at_corner, codes = extrapolate(p_trim, p_corner, sigma)
        worst = float(np.max(np.abs(at_corner)))
        corners[corner] = {
            "vdd": run["vdd"], "temp": run["temp"],
            "sigma_untrimmed_uv": sigma * 1e6,
            "lsb_trim_uv": p_trim.i_unit_up / p_trim.gm1 * 1e6,
            "lsb_corner_uv": p_corner.i_unit_up / p_corner.gm1 * 1e6,
            "vos_uv": [v * 1e6 for v in at_corner],
            "vos_27c_uv": [v * 1e6 for v in at27],
            "worst_uv": worst * 1e6,
            "worst_27c_uv": float(np.max(np.abs(at27))) * 1e6,
            "limit_uv": LIMIT_UV[corner],
            "over_limit": int(np.sum(np.abs(at_corner) * 1e6 > LIMIT_UV[corner])),
            "full_scale_codes": int(sum(1 for c in codes if c & 31 == 31)),
            "check_20_dice": {
                "codes_transistors": [m[1] for m in measured],
                "codes_model": [c[0] for c in check],
                "left_transistors_uv": [m[2] * 1e6 for m in measured],
                "left_model_uv": [abs(c[2]) * 1e6 for c in check],
            },
        }
    record = {
        "mark": "model",
        "what": f"Trimmed offset over {DICE} dice a corner, each trimmed at 27 C and 1.8 V on its "
                "corner's process and measured at the corner with the code recorded",
        "simulated": "the offset law's parameters from block simulations at each corner's process, at 27 C "
                     "and 1.8 V and at the corner's supply and temperature (offset_record bench); the "
                     "untrimmed offset, code and offset left of 20 mismatch dice a corner (the sign-off's "
                     "trim bench, transistors)",
        "extrapolated": f"{DICE} dice a corner drawn from N(0, sigma) of the 20 measured dice (seed {SEED}), "
                        "trimmed by the product's procedure on the law; each die's random offset held fixed "
                        "from 27 C to the corner; the DAC's own mismatch left out",
        "run": {"command": f"make offset-record (signoff sim signoff/ribvane.toml offset_record; "
                           f"trim logs of {signoff_dir})", "commit": commit()},
        "dice": DICE,
        "seed": SEED,
        "corners": corners,
    }
    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    with open(out_path, "w") as f:
        json.dump(record, f, indent=1)
    for corner, c in corners.items():
        chk = c["check_20_dice"]
        diff = max(abs(a - b) for a, b in zip(chk["left_model_uv"], chk["left_transistors_uv"]))
        same = sum(a == b for a, b in zip(chk["codes_model"], chk["codes_transistors"]))
        print(f"{corner}: sigma {c['sigma_untrimmed_uv']:.0f} uV, LSB {c['lsb_trim_uv']:.1f} -> "
              f"{c['lsb_corner_uv']:.1f} uV; {DICE} dice: worst {c['worst_uv']:.0f} uV "
              f"(27 C: {c['worst_27c_uv']:.0f}), {c['over_limit']} over {c['limit_uv']:.0f} uV; "
              f"20 measured dice: codes equal {same}/20, |model - transistors| of the offset left "
              f"at most {diff:.0f} uV")


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["bench"] and len(sys.argv) == 2:
            bench()
        elif sys.argv[1:2] == ["collect"] and len(sys.argv) == 5:
            collect(*sys.argv[2:])
        else:
            sys.exit("usage: python3 -m ribvane.offset_record bench | collect SIM_DIR SIGNOFF_DIR OUT")
    except (ModelError, KeyError, OSError, ValueError) as e:
        sys.exit(f"offset record failed: {e!r}")
