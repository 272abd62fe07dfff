"""Production trim of the Ribvane buffer (the tester's one-point offset trim).

The buffer is closed as a follower at 0.3 V into 10 kOhm; measure(code) returns the signed
OUT - INP in volts for a 6-bit sign-magnitude trim code (TRIM5 = 1 raises OUT, TRIM4..0 = magnitude,
0b100000 = mid-code). The procedure:

1. measure at mid-code;
2. TRIM5 = 1 when OUT - INP < 0 (OUT must rise), else 0;
3. magnitude by successive approximation from bit 4 down to bit 0: set the bit, measure, keep it
   while the offset keeps its first sign;
4. compare the code found with its neighbours in signed order (-31 .. -0, +0 .. +31) and take the
   one with the smallest |offset|; the ends (+-31) have one neighbour only, so the code is clamped
   there, and full scale is flagged when the offset at +-31 still has its first sign.

A missing or garbled measurement raises MeasureError; nothing defaults to zero.

`python3 -m ribvane.trim bench` is the signoff command bench: it trims one die (the corner's
process and the sample's seed, from $SIGNOFF_HEADER) in ngspice at 27 C and 1.8 V, then measures
with that code at $SIGNOFF_VDD and $SIGNOFF_TEMP.
"""

import math
import numbers
import os
import re
import select
import subprocess
import sys
import time
from dataclasses import dataclass

SIGN = 0b100000  # TRIM5: 1 raises OUT
MAGNITUDE = 0b011111  # TRIM4..0
MID_CODE = SIGN  # sign set, magnitude 0: no correction
FULL_SCALE = 31
TRIM_TEMP, TRIM_VDD = 27.0, 1.8  # trim conditions
RUNNING_RB = 0.055  # V across rv_bias's RB: half its 110 mV design value


class MeasureError(RuntimeError):
    """A measurement that is missing, garbled or failed."""


# ---- codes ----------------------------------------------------------------------------------

def split(code):
    """Code -> (sign, magnitude); sign is +1 when TRIM5 = 1 (raises OUT), else -1."""
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is not 6 bits")
    return (1 if code & SIGN else -1), code & MAGNITUDE


def join(sign, magnitude):
    """(sign, magnitude) -> code."""
    if sign not in (1, -1) or not 0 <= magnitude <= FULL_SCALE:
        raise ValueError(f"no trim code for sign {sign}, magnitude {magnitude}")
    return (SIGN if sign > 0 else 0) | magnitude


def signed_value(code):
    """Correction in LSBs: -31 .. +31 (both -0 and +0 are 0)."""
    sign, magnitude = split(code)
    return sign * magnitude


def position(code):
    """Place of a code in signed order -31 .. -0, +0 .. +31 (codes 31 .. 0, 32 .. 63): 0 .. 63."""
    sign, magnitude = split(code)
    return 32 + magnitude if sign > 0 else 31 - magnitude


def code_at(pos):
    """Code at a place in signed order (the inverse of position)."""
    if not 0 <= pos <= 63:
        raise ValueError(f"signed-order position {pos} is outside 0 .. 63")
    return join(1, pos - 32) if pos >= 32 else join(-1, 31 - pos)


SIGNED_ORDER = [code_at(p) for p in range(64)]


def largest_step(offset_of_code):
    """R10: largest |change| of offset between adjacent codes in signed order, never sorted.

    offset_of_code maps each of the 64 codes to its offset (a mapping or a sequence indexed by
    code). Returns (step, code_before, code_after)."""
    values = [checked(offset_of_code[c], c) for c in SIGNED_ORDER]
    steps = [abs(b - a) for a, b in zip(values, values[1:])]
    i = max(range(len(steps)), key=steps.__getitem__)
    return steps[i], SIGNED_ORDER[i], SIGNED_ORDER[i + 1]


# ---- the procedure --------------------------------------------------------------------------

def checked(value, what):
    """A measurement as a finite float, or MeasureError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise MeasureError(f"measurement of {what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise MeasureError(f"measurement of {what} is not finite: {value!r}")
    return float(value)


@dataclass(frozen=True)
class TrimResult:
    code: int  # the recorded trim code
    offset: float  # signed OUT - INP left at that code, volts
    full_scale: bool  # clamped at +-31 with the offset still of its first sign
    measurements: tuple  # ((code, volts), ...) in the order taken


def trim(measure):
    """Run the production trim on one die through measure(code) -> signed OUT - INP (volts)."""
    taken = {}
    order = []

    def offset(code):
        if code not in taken:
            taken[code] = checked(measure(code), f"code {code}")
            order.append((code, taken[code]))
        return taken[code]

    first = offset(MID_CODE)
    sign = 1 if first < 0 else -1  # OUT low: TRIM5 = 1 raises it

    def keeps_first_sign(v):
        return (v < 0) == (first < 0)

    magnitude = 0
    for bit in (16, 8, 4, 2, 1):
        if keeps_first_sign(offset(join(sign, magnitude | bit))):
            magnitude |= bit

    found = position(join(sign, magnitude))
    candidates = [code_at(p) for p in (found, found - 1, found + 1) if 0 <= p <= 63]
    code = min(candidates, key=lambda c: abs(offset(c)))
    full_scale = abs(signed_value(code)) == FULL_SCALE and keeps_first_sign(offset(code))
    return TrimResult(code, offset(code), full_scale, tuple(order))


def worst(values):
    """Worst (largest |value|) over corners: (corner, value) from a mapping or (corner, value) pairs.

    Independent of the order given: equal magnitudes go to the first corner name in sorted order."""
    pairs = sorted((str(k), k, checked(v, k)) for k, v in dict(values).items())
    if not pairs:
        raise MeasureError("no values to take the worst of")
    _, corner, value = max(pairs, key=lambda p: abs(p[2]))
    return corner, value


# ---- ngspice: one process per die -----------------------------------------------------------

ERROR = re.compile(r"error|abort|too small|could not find|unknown subckt|not found|cannot|can't",
                   re.IGNORECASE)


def parse_value(name, text):
    """The number printed as `name = number` in ngspice output; raise on error lines or none."""
    bad = [line for line in text.splitlines() if ERROR.search(line)]
    if bad:
        raise MeasureError(f"ngspice reported: {bad[0].strip()}")
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"ngspice printed {len(found)} values of {name}, not one")
    try:
        return checked(float(found[0]), name)
    except ValueError:
        raise MeasureError(f"ngspice printed {name} = {found[0]!r}, not a number") from None


# The follower at the trim conditions' input, shared by the trim and the offset model (ribvane/model.py);
# the trim pins trim5 .. trim0 are the user's to drive, and so is the mode pin lp (VLP, full speed at 0 V).
FOLLOWER = """\
.include {header}
.include {netlist}
.include {top}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
VSUP vdd 0 {vdd}
VPD pd 0 0
VIN src 0 0.3
RIN src inp 10k
XDUT vdd 0 inp out out pd trim5 trim4 trim3 trim2 trim1 trim0 lp ribvane
RL out 0 10k
CL out 0 30p
VLP lp 0 0
"""

DECK = """\
* ribvane follower for the production trim: INP = 0.3 V through 10 kOhm, INN on OUT, 10 kOhm || 30 pF
* each measurement is an operating point; the bias's start-up branch leaves it no zero-current
* state, and each one is checked for a running reference all the same (I*RB over 55 mV)
""" + FOLLOWER + """{trim_sources}
.control
set num_threads=1
.endc
.end
"""


def power_mode(env):
    """The power mode of a command bench's run, from the sign-off's deck parameter lp: True (low power,
    LP at VDD) when $SIGNOFF_LP is 1 (signoff sim ... --at lp=1), False (full speed) when it is 0 or not
    set. Any other value raises: a mode that cannot be read is not taken as full speed."""
    text = env.get("SIGNOFF_LP")
    if text is None:
        return False
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_LP = {text!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise MeasureError(f"SIGNOFF_LP = {text!r}: lp is 0 (full speed) or 1 (low power)")
    return value == 1.0


def mode_name(lp):
    return "low power" if lp else "full speed"


def startup_file():
    """The sign-off's ngspice start-up file, $SPICE_USERINIT_DIR/.spiceinit; MeasureError without it.

    It sets ngbehavior=hsa for the kit and one thread: without it the kit's models read differently,
    so a run outside the sign-off's environment is refused rather than measured on other models."""
    init = os.environ.get("SPICE_USERINIT_DIR", "")
    path = os.path.join(init, ".spiceinit")
    if not init or not os.path.isfile(path):
        raise MeasureError("no sign-off start-up file ($SPICE_USERINIT_DIR/.spiceinit): run it through signoff")
    return path


class Session:
    """An interactive ngspice process (self.proc) with its log (self.log), closed on leaving a `with`.
    A subclass sets self.timeout (seconds, a guard that fails) and self.count before start(), which
    refuses to start ngspice without the sign-off's start-up file (startup_file())."""

    def start(self, deck, workdir, log_name):
        startup_file()
        self.log = open(os.path.join(workdir, log_name), "w")
        self.proc = subprocess.Popen(["ngspice", "-p", deck], stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     cwd=workdir, env={**os.environ, "OMP_NUM_THREADS": "1"})

    def exchange(self, commands):
        """Send commands; return what ngspice printed up to a marker echoed after them."""
        self.count += 1
        marker = f"@@end{self.count}@@"
        self.proc.stdin.write(f"{commands}\necho {marker}\n".encode())
        self.proc.stdin.flush()
        out, deadline = b"", time.monotonic() + self.timeout
        while marker.encode() + b"\n" not in out:
            left = deadline - time.monotonic()
            if left <= 0 or not select.select([self.proc.stdout], [], [], left)[0]:
                raise MeasureError(f"ngspice gave no answer within {self.timeout} s")
            chunk = os.read(self.proc.stdout.fileno(), 65536)
            if not chunk:
                self.log.write(out.decode(errors="replace"))
                raise MeasureError(f"ngspice exited; its last lines: {out.decode(errors='replace')[-300:]!r}")
            out += chunk
        return out.decode(errors="replace")

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write(b"quit\n")
                self.proc.stdin.close()
                self.proc.wait(timeout=10)
            except (OSError, subprocess.TimeoutExpired):
                self.proc.kill()
                self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


class Die(Session):
    """One die (the header's process and seed) in one interactive ngspice process; like every Session
    it refuses to start without the sign-off's start-up file.

    Its mismatch is drawn once, when the deck is read; codes, supply and temperature change by
    `alter` and `option temp`, with no reset, so every measurement sees the same die."""

    def __init__(self, header, netlist, top="ip/ribvane.sp", workdir=".", timeout=600):
        self.timeout = timeout
        self.count = 0
        self.vdd = TRIM_VDD
        self.lp = False  # the power mode: the trim is always taken at full speed
        os.makedirs(workdir, exist_ok=True)
        deck = os.path.join(workdir, "trim_follower.sp")
        sources = "\n".join(f"VTRIM{b} trim{b} 0 0" for b in range(5, -1, -1))
        with open(deck, "w") as f:
            f.write(DECK.format(header=os.path.abspath(header), netlist=os.path.abspath(netlist),
                                top=os.path.abspath(top), vdd=self.vdd, trim_sources=sources))
        self.start(deck, workdir, "trim_ngspice.log")
        self.run("echo loaded")  # raises on errors while the deck is read

    def run(self, commands):
        """Send commands, return what ngspice printed up to a marker echoed after them."""
        text = self.exchange(commands)
        self.log.write(text)
        self.log.flush()
        bad = [line for line in text.splitlines() if ERROR.search(line)]
        if bad:
            raise MeasureError(f"ngspice reported: {bad[0].strip()}")
        return text

    def conditions(self, vdd, temp):
        """Supply and temperature for the next measurements."""
        self.vdd = float(vdd)
        self.run(f"alter VSUP dc = {self.vdd}\noption temp={float(temp)}")

    def mode(self, lp):
        """The power mode for the next measurements: LP at VDD (low power) or at VSS (full speed)."""
        self.lp = bool(lp)

    def measure(self, code):
        """Signed OUT - INP (volts) at a code, from the operating point; raises unless the bias's
        reference runs there (I*RB, V(VDD) - V(SP) of rv_bias, over RUNNING_RB volts)."""
        split(code)
        levels = [self.vdd if code >> b & 1 else 0.0 for b in range(6)]
        name = f"vos_{self.count + 1}"
        text = self.run("\n".join(
            [f"alter VTRIM{b} dc = {levels[b]}" for b in range(6)]
            + [f"alter VLP dc = {self.vdd if self.lp else 0.0}"]
            + ["op", f"let {name} = v(out) - v(inp)", f"let {name}_rb = v(vdd) - v(xdut.xbias.sp)",
               f"print {name} {name}_rb", "destroy all"]))
        rb = parse_value(f"{name}_rb", text)
        if rb < RUNNING_RB:
            raise MeasureError(f"the reference was not running at code {code}: I*RB = {rb * 1e3:.1f} mV")
        return parse_value(name, text)



def bench():
    """Signoff command bench: trim at 27 C / 1.8 V at full speed, then measure with that code at the
    corner's supply and temperature, at full speed (vos_uv) and in low-power mode (vos_lp_uv): one trim
    serves both modes."""
    env = os.environ
    workdir = env["SIGNOFF_DIR"]
    with Die(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], workdir=workdir) as die:
        die.conditions(TRIM_VDD, TRIM_TEMP)
        result = trim(die.measure)
        die.conditions(env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"])
        final = die.measure(result.code)
        die.mode(lp=True)
        final_lp = die.measure(result.code)
    for code, volts in result.measurements:
        print(f"* code {code:2d} ({signed_value(code):+3d}): OUT - INP {volts * 1e6:+.1f} uV")
    print(f"* full scale: {'yes' if result.full_scale else 'no'}")
    print(f"code = {result.code}")
    print(f"vos_trim_uv = {abs(result.offset) * 1e6:.2f}")
    print(f"vos_uv = {abs(final) * 1e6:.2f}")
    print(f"vos_lp_uv = {abs(final_lp) * 1e6:.2f}")


if __name__ == "__main__":
    if sys.argv[1:] != ["bench"]:
        sys.exit("usage: python3 -m ribvane.trim bench")
    try:
        bench()
    except (MeasureError, KeyError, OSError) as e:
        sys.exit(f"trim failed: {e!r}")
