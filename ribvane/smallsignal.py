"""Two-stage small-signal model of the Ribvane follower loop (product code).

The buffer is a two-stage Miller amplifier. The folded pfet_01v8_lvt pair drives node A (the gate
of the output NMOS) through the cascodes X3/X4 and the mirror at D3; the class-AB push-pull stage
drives OUT, its PMOS through the floating pair's node GP; Cc (MIM) in series with the
replica-biased transmission gate Rc runs from OUT back to A. Closed as a follower (INN on OUT),
with 10 kOhm || CL on the pin and INP behind the DAC's 10 kOhm, its loop gain is

    T(s) = A0 * (1 + s*tau_z) / ((1 - s/p1) * (1 - s/p2) * (1 - s/p3)) * H_ab(s) * H_in(s) * H_src(s)

    A1 = Gm1*R1,  A2 = gm_out*R2,  A0 = A1*A2        R1 = 1/G_A, R2 = 1/(g_ds,out + 1/RL)
    GBW = Gm1/Cm                                     Cm = Cc + C_AO (the MIM, and C_gd of the output NMOS
                                                     with the wiring from A to OUT, which bypasses Rc)
    p1 = -1/(R1*(C1 + Cm) + R2*(C2 + Cm) + gm_out*R1*R2*Cm)          ~ -GBW/A0
    p2 = -gm_out*Cm/(C1*C2 + Cm*(C1 + C2))                           ~ -gm_out/CL   (C1 << Cm << CL)
    z  = -1/((Rc - 1/gm_out)*Cc)                     left half-plane while Rc > 1/gm_out (k = Rc*gm_out > 1)
    p3 = -(1/Rc)*(1/C1 + 1/C2 + 1/Cc)                ~ -1/(Rc*C1), the nulling resistor's pole
    H_ab(s)  = (gm_outN + a_GP*gm_outP/(1 - s/p_GP))/gm_out         class-AB node GP: p_GP = -G_GP/C_GP
    H_in(s)  = (1 + k_m/((1 - s/p_X3)*(1 - s/p_D3))) / ((1 + k_m)*(1 - s/p_X4))
                                                     fold poles p_X = -G_X/C_X, mirror pole p_D3 = -a_3*gm3/C_D3
    H_src(s) = 1/(1 - s/p_src)                       p_src = -2/(Rs*Cgs): f = 1/(pi*Rs*Cgs)

with Gm1 = gm1*a_4*(1 + k_m)/2 (a_X = g_C/G_X is the share of a fold node's current that its cascode
passes on, k_m = gm4/gm3 the mirror's ratio) and gm_out = gm_outN + a_GP*gm_outP. Poles and zeros
are s-plane roots in rad/s; the *_hz properties give their magnitudes in Hz.

Every value comes from one operating point of the follower (OUT at 0.3 V, mid-code) that `measure`
simulates at the corner it is given, through the sign-off's $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
ngspice's `listing e` gives every device with its nodes, the devices are found by their role from
their connections (the extracted core renumbers them), and their BSIM4 operating-point quantities
are summed over fingers. The conductance at A is a terminal measurement (a current into A with the
loop broken at INN, at 0.1 Hz). `transistor_loop` measures the transistors' own loop gain as the
ac bench does, for comparison.

What the model leaves out: node CX between Rc and Cc (its own capacitance is a few fF, a pole far
above the others); the Miller multiplication of the output PMOS's C_gd at GP (OUT moves against
GP near the UGB), and the couplings of A and GP to the nodes that move with them; INP's capacitance
to nodes other than the pair's source; the tail node S; the gds of the top source's cascode at GP;
the frequency dependence of the fold's cascodes looking into node A (they are taken as sources of
1/g_C); every non-quasi-static effect. These are second-order at the UGB. Against the
transistors, core extracted, at tt, ss and ff (ss_hot is ss at 125 C), each at -40, 27 and
125 C, with 10, 30 and 50 pF, the model's UGB came out 1.0 to 2.2 % high and its phase margin
1.4 to 3.3 deg low (make pm-record at commit 80364db): its lumped poles take a little more phase
than the transistors lose.

Both power modes: the follower runs with LP at VSS (full speed) or at VDD (low power, every bias
current about a third), and the model is the same; only its operating point changes. The benches
take the mode from the sign-off's deck parameter lp ($SIGNOFF_LP; full speed when it is not set).
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass, fields

import numpy as np

from ribvane.trim import RUNNING_RB, MeasureError, Session, checked, mode_name, power_mode

VIN = 0.3  # V: the follower's input, the offset and trim point
R_SOURCE = 10e3  # Ohm: the DAC in front of INP
RL = 10e3  # Ohm: the load on the pin
CLOADS_PF = (10, 30, 50)  # the phase-margin row's loads
MAIN_CLOAD_PF = 30  # the bandwidth row's load
F_LOW = 0.1  # Hz: "DC" for the terminal measurements and the loop's low end

TOP = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "ip", "ribvane.sp")

# node names of the follower deck below, as ngspice's `listing e` prints them
A, OUT, INN, INP, GND, VDD = "xdut.a", "out", "inn", "inp", "0", "vdd"
BENCH_ELEMENTS = {"vinj", "iinj", "rl", "cl", "rin"}  # the deck's own elements at nodes of the model

DECK = """\
* ribvane follower for the small-signal model: INP = {vin} V through the DAC's 10 kOhm, the loop broken
* for AC by a series source between OUT and INN (as the ac bench), 10 kOhm || CL on OUT, mid-code.
* IINJ puts an AC current into node A for its conductance; it is zero in every other run.
* LP at {vlp} V: 0 is full speed, VDD low power.
.include {header}
.include {netlist}
.include {top}
VSUP vdd 0 {vdd}
VPD pd 0 0
VIN src 0 {vin}
RIN src inp {rsrc}
XDUT vdd 0 inp inn out pd trim5 trim4 trim3 trim2 trim1 trim0 lp ribvane
VLP lp 0 {vlp}
VINJ inn out dc 0 ac 1
IINJ 0 xdut.a dc 0 ac 0
RL out 0 {rl}
CL out 0 {cload}
VTRIM5 trim5 0 {vdd}
VTRIM4 trim4 0 0
VTRIM3 trim3 0 0
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0
.control
set num_threads=1
.endc
.end
"""


# ---- checked numbers ------------------------------------------------------------------------

def positive(value, what):
    if checked(value, what) <= 0:
        raise MeasureError(f"{what} is {value!r}, not positive")
    return float(value)


# ---- ngspice output -------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|fatal)\b|error:|is not available|no such|aborted|timestep too small|"
                   r"singular matrix|could not find|unknown subckt|unable to open|cannot|can't",
                   re.IGNORECASE)
LISTING = re.compile(r"^\s*\d+\s*:\s*(\S+)\s+(.*)$")
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def errors(text):
    """ngspice's error lines, outside the netlist listing (whose model cards are not messages)."""
    return [line.strip()[:200] for line in text.splitlines() if ERROR.search(line) and not LISTING.match(line)]


def read_prints(text, names):
    """{name: value} of `print` lines (`name = re` or `name = re,im`) for every name asked, as
    ngspice prints one line a scalar; a missing, repeated or garbled value, or an error line, raises."""
    bad = errors(text)
    if bad:
        raise MeasureError(f"ngspice reported: {bad[0]}")
    found = {}
    for line in text.splitlines():
        m = PRINTED.match(line)
        if m and m[1].lower() in names:
            found.setdefault(m[1].lower(), []).append(m[2])
    values = {}
    for name in names:
        got = found.get(name.lower(), [])
        if len(got) != 1:
            raise MeasureError(f"ngspice printed {len(got)} values of {name}, not one")
        try:
            parts = [float(x) for x in got[0].split(",")]
        except ValueError:
            raise MeasureError(f"ngspice printed {name} = {got[0]!r}, not a number") from None
        if len(parts) not in (1, 2):
            raise MeasureError(f"ngspice printed {name} = {got[0]!r}, not a number")
        for x in parts:
            checked(x, name)
        values[name] = parts[0] if len(parts) == 1 else complex(parts[0], parts[1])
    return values


def read_wrdata(path):
    """(f, T) from ngspice's `wrdata` of one complex vector: rows of frequency, real, imaginary."""
    try:
        lines = open(path).read().split("\n")
    except OSError as e:
        raise MeasureError(f"no loop-gain data: {e}") from None
    rows = []
    for line in lines:
        if not line.strip():
            continue
        words = line.split()
        try:
            row = [float(w) for w in words]
        except ValueError:
            raise MeasureError(f"{path}: garbled line {line.strip()[:80]!r}") from None
        if len(row) != 3 or not all(math.isfinite(x) for x in row):
            raise MeasureError(f"{path}: garbled line {line.strip()[:80]!r}")
        rows.append(row)
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} frequencies of loop gain, too few")
    data = np.array(rows)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ---- the netlist as ngspice flattened it ----------------------------------------------------

@dataclass(frozen=True)
class Mos:
    name: str  # m.xdut....msky130_fd_pr__nfet_01v8_lvt
    d: str
    g: str
    s: str
    b: str
    polarity: str  # "n" or "p"

    def channel(self):
        return frozenset((self.d, self.s))

    def other(self, node):
        """The channel's other end."""
        if self.d == node:
            return self.s
        if self.s == node:
            return self.d
        raise MeasureError(f"{self.name}: {node} is not on its channel")

    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple


def parse_listing(text):
    """MOS devices and every other element with its nodes, from ngspice's `listing e`."""
    mos, other = [], []
    for line in text.splitlines():
        m = LISTING.match(line)
        if not m or m[1].startswith("."):
            continue
        name, words = m[1].lower(), m[2].lower().split()
        if name.startswith("m"):
            if len(words) < 5:
                raise MeasureError(f"listing: MOS line too short: {line.strip()[:120]!r}")
            kind = name.rsplit(".", 1)[-1]
            polarity = "n" if "nfet" in kind else "p" if "pfet" in kind else None
            if polarity is None:
                raise MeasureError(f"listing: {name} is neither an nfet nor a pfet of the kit")
            mos.append(Mos(name, *words[:4], polarity))
        elif name[0] in "crlvidebfghk":
            count = 4 if name[0] in "efgh" else 2
            other.append(Element(name, tuple(words[:count])))
        elif name[0] == "x":
            raise MeasureError(f"listing: {name} is an unexpanded subcircuit")
    if not mos:
        raise MeasureError("listing e printed no MOS devices")
    return mos, other


def is_mim(element):
    """The kit's cap_mim_m3_1 is a subcircuit whose one element is c1: flattened, c.<path>.x<inst>.c1."""
    return element.name.startswith("c.") and re.search(r"\.x[^.]+\.c1$", element.name) is not None


def one(values, what):
    """The one node of a role; none, or two where one is expected, raises."""
    values = set(values)
    if len(values) != 1:
        raise MeasureError(f"{what}: found {len(values)} ({', '.join(sorted(values)) or 'none'}), expected one")
    return values.pop()


def some(devices, what):
    if not devices:
        raise MeasureError(f"no {what} found in the netlist")
    return devices


@dataclass(frozen=True)
class Roles:
    """The devices of each role (fingers together) and the nodes that they define."""
    out_n: list  # output NMOS: gate A, channel OUT-VSS
    out_p: list  # output PMOS: channel OUT-VDDO, gate GP
    switch: list  # power-down switch in the output PMOS's source: channel VDDO-VDD (its gate is the core's PD)
    tg: list  # transmission gate Rc: channel A-CX
    mim: list  # Cc: the kit's MIM between CX and OUT
    pair_p: list  # input pair, INP side (gate INP, channel S-X4)
    pair_n: list  # input pair, INN side (gate INN, channel S-X3)
    load4: list  # fold load, A side: channel X4-VSS, gate D3
    load3: list  # fold load, diode side: channel X3-VSS, gate D3
    casc4: list  # fold cascode into A: channel X4-A
    casc3: list  # fold cascode into D3: channel X3-D3
    float_n: list  # floating pair NMOS: channel GP-A
    float_p: list  # floating pair PMOS: channel GP-A
    gp: str
    vddo: str
    cx: str
    s: str
    x3: str
    x4: str
    d3: str


def find_roles(mos, other):
    """Devices by role, from their connections alone (schematic or extracted netlist alike)."""
    n = [m for m in mos if m.polarity == "n"]
    p = [m for m in mos if m.polarity == "p"]
    out_n = some([m for m in n if m.g == A and m.channel() == {OUT, GND}], "output NMOS (gate A, channel OUT-VSS)")
    out_p = some([m for m in p if OUT in m.channel() and m.g != OUT and len(m.channel()) == 2],
                 "output PMOS (channel on OUT)")
    gp = one((m.g for m in out_p), "gate of the output PMOS (GP)")
    vddo = one((m.other(OUT) for m in out_p), "source of the output PMOS")
    switch = some([m for m in p if m.channel() == {vddo, VDD} and m.g not in (vddo, VDD, gp)],
                  "power-down switch in the output PMOS's source")
    # Cc: the MIM units with a plate on OUT (other blocks may hold MIMs of their own, as rv_bias's timers)
    mim = some([c for c in other if is_mim(c) and OUT in c.nodes], "MIM capacitor on OUT (Cc)")
    cx = one((c.nodes[0] if c.nodes[1] == OUT else c.nodes[1] for c in mim), "Cc's plate away from OUT (CX)")
    tg = some([m for m in mos if m.channel() == {A, cx}], "transmission gate (channel A-CX)")
    if not any(m.polarity == "n" for m in tg):
        raise MeasureError("the transmission gate has no NMOS half")
    pair_p = some([m for m in p if m.g == INP], "input pair device on INP")
    pair_n = some([m for m in p if m.g == INN], "input pair device on INN")
    s = one(set.intersection(*(set(m.channel()) for m in pair_p + pair_n)), "the pair's common source (S)")
    x4 = one((m.other(s) for m in pair_p), "drain of the INP pair device (X4)")
    x3 = one((m.other(s) for m in pair_n), "drain of the INN pair device (X3)")
    load4 = some([m for m in n if m.channel() == {x4, GND}], "fold load under X4")
    load3 = some([m for m in n if m.channel() == {x3, GND}], "fold load under X3")
    d3 = one((m.g for m in load3 + load4), "gate of the fold's loads (D3)")
    casc4 = some([m for m in n if m.channel() == {x4, A}], "fold cascode X4-A")
    casc3 = some([m for m in n if m.channel() == {x3, d3}], "fold cascode X3-D3")
    float_n = some([m for m in n if m.channel() == {gp, A}], "floating NMOS (channel GP-A)")
    float_p = some([m for m in p if m.channel() == {gp, A}], "floating PMOS (channel GP-A)")
    return Roles(out_n, out_p, switch, tg, mim, pair_p, pair_n, load4, load3, casc4, casc3, float_n, float_p,
                 gp, vddo, cx, s, x3, x4, d3)


# ---- device quantities ----------------------------------------------------------------------

PAIRS = [i + j for i in "gdsb" for j in "gdsb"]
QUANTITIES = ["gm", "gds", "gmbs", "vds"] + [f"c{ij}" for ij in PAIRS] + ["cgso", "cgdo", "cgbo", "capbd", "capbs"]


def reversed_mode(m, v):
    """BSIM4 swaps drain and source inside when V_DS has the wrong sign (an extracted finger is
    often drawn source-up); its intrinsic capacitances are then reported in the swapped frame.
    ngspice reports vds in the device's own sense (times -1 for a PMOS): negative means swapped."""
    return v["vds"] < 0


def cap_matrix(m, v):
    """{(node_i, node_j): C_ij} of one device, C_ij = dQ_i/dV_j: BSIM4's intrinsic matrix plus the
    overlaps (cgso, cgdo, cgbo) and the junctions (capbd, capbs), which ngspice reports apart."""
    swap = {"d": "s", "s": "d", "g": "g", "b": "b"} if reversed_mode(m, v) else {t: t for t in "gdsb"}
    c = {(i, j): v["c" + swap[i] + swap[j]] for i in "gdsb" for j in "gdsb"}
    for a, b, value in (("g", "s", v["cgso"]), ("g", "d", v["cgdo"]), ("g", "b", v["cgbo"]),
                        ("b", "d", v["capbd"]), ("b", "s", v["capbs"])):
        c[a, a] += value
        c[b, b] += value
        c[a, b] -= value
        c[b, a] -= value
    nodes = m.terminals()
    out = {}
    for (i, j), value in c.items():
        key = (nodes[i], nodes[j])
        out[key] = out.get(key, 0.0) + value
    return out


class Capacitance:
    """Node capacitances of the operating point: every device's matrix and every capacitor."""

    def __init__(self, mos, values, caps):
        self.c = {}
        for m in mos:
            for key, value in cap_matrix(m, values[m.name]).items():
                self.c[key] = self.c.get(key, 0.0) + value
        for (a, b), value in caps:
            for key, sign in (((a, a), 1), ((b, b), 1), ((a, b), -1), ((b, a), -1)):
                self.c[key] = self.c.get(key, 0.0) + sign * value

    def total(self, node):
        """Everything at a node, to nodes taken as AC ground."""
        return self.c.get((node, node), 0.0)

    def between(self, a, b):
        """The coupling between two nodes (reciprocal part)."""
        return -(self.c.get((a, b), 0.0) + self.c.get((b, a), 0.0)) / 2


# ---- the operating point's parameters -------------------------------------------------------

@dataclass(frozen=True)
class Params:
    """Operating-point values of the follower at OUT near 0.3 V, mid-code, one corner (SI units)."""
    vdd_v: float
    temp_c: float
    vout_v: float
    gm1_s: float  # gm1: the INP-side pair device
    g_c4_s: float  # g_C4 = gm + gmbs + gds of the cascode X4 -> A, seen at its source
    g_x4_s: float  # G_X4: all conductance at X4 (g_C4, the load's and the pair's gds)
    c_x4_f: float  # C_X4
    g_c3_s: float  # g_C3 of the cascode X3 -> D3
    g_x3_s: float  # G_X3
    c_x3_f: float  # C_X3
    gm3_s: float  # gm3: the fold's load on the diode side (X3), gate on D3
    gm4_s: float  # gm4: the fold's load on the A side (X4)
    c_d3_f: float  # C_D3
    g_a_s: float  # G_A: every conductance at node A (terminal: a current into A, INN held, 0.1 Hz)
    c_a_f: float  # C1: node A to nodes that stay still (without Cc and C_AO)
    c_ao_f: float  # C_AO: A to OUT beside Cc (output NMOS C_gd, wiring)
    cc_f: float  # Cc: the MIM capacitors
    rc_ohm: float  # Rc: 1/(gds of the transmission gate's halves), V_DS = 0
    gm_outn_s: float  # gm_outN
    gm_outp_s: float  # gm_outP, degenerated by the power-down switch in its source
    a_gp: float  # a_GP = v(GP)/v(A) at DC, set by the floating pair
    g_gp_s: float  # G_GP: the floating pair's conductance at GP
    c_gp_f: float  # C_GP
    g_out_s: float  # g_ds,out: the output devices' conductance at OUT (RL apart)
    c_out_f: float  # C_OUT: OUT's own capacitance without CL and Cc (devices, wiring, INN's gate)
    cgs_in_f: float  # Cgs of the INP pair device
    r_src_ohm: float  # Rs: the DAC's resistance in front of INP
    a1_ac: float  # cross-check: the first stage's gain v(A)/v(INP - INN) at 0.1 Hz (terminal)
    a_gp_ac: float  # cross-check: v(GP)/v(A) at 0.1 Hz (terminal)

    def as_dict(self):
        return asdict(self)

    @classmethod
    def from_dict(cls, d):
        missing = [f.name for f in fields(cls) if f.name not in d]
        if missing:
            raise MeasureError(f"parameters missing: {', '.join(missing)}")
        return cls(**{f.name: checked(d[f.name], f.name) for f in fields(cls)})


# ---- the model ------------------------------------------------------------------------------

def _root(tau):
    """The s-plane root -1/tau of a factor (1 + s*tau): rad/s (-inf for tau = 0: no root)."""
    return -1.0 / tau if tau else -math.inf


def _series(*caps):
    """Series capacitance; zero if any one is zero."""
    return 0.0 if any(c == 0 for c in caps) else 1.0 / sum(1.0 / c for c in caps)


class Model:
    """The two-stage model of the follower's loop gain at one load (see the module's text)."""

    F_GRID = np.logspace(-2, 10, 12 * 200 + 1)  # Hz: 200 points a decade

    def __init__(self, params, cload, rl=RL):
        p = self.params = params
        self.cload, self.rl = positive(cload, "CL"), positive(rl, "RL")
        # first stage: the pair through the fold (a_X) and the mirror (k_m) into node A
        self.a_4 = p.g_c4_s / p.g_x4_s  # a_4 = g_C4/G_X4
        self.a_3 = p.g_c3_s / p.g_x3_s  # a_3 = g_C3/G_X3
        self.k_m = p.gm4_s / p.gm3_s  # k_m = gm4/gm3
        self.gm1 = p.gm1_s * self.a_4 * (1 + self.k_m) / 2  # Gm1 = gm1*a_4*(1 + k_m)/2
        self.r1 = 1 / p.g_a_s  # R1 = 1/G_A
        self.a1 = self.gm1 * self.r1  # A1 = Gm1*R1
        # second stage: class-AB push-pull
        self.gm_out = p.gm_outn_s + p.a_gp * p.gm_outp_s  # gm_out = gm_outN + a_GP*gm_outP
        self.r2 = 1 / (p.g_out_s + 1 / self.rl)  # R2 = 1/(g_ds,out + 1/RL)
        self.a2 = self.gm_out * self.r2  # A2 = gm_out*R2
        self.a0 = self.a1 * self.a2  # A0 = A1*A2
        # capacitances and the nulling resistor
        self.c1 = p.c_a_f  # C1
        self.c2 = self.cload + p.c_out_f  # C2 = CL + C_OUT
        self.cc = p.cc_f  # Cc
        self.cm = p.cc_f + p.c_ao_f  # Cm = Cc + C_AO
        self.rc = p.rc_ohm  # Rc
        self.k = self.rc * self.gm_out  # k = Rc*gm_out
        # GBW, poles and zero (rad/s, s-plane)
        self.gbw = self.gm1 / self.cm  # GBW = Gm1/Cm
        self.p1 = _root(self.r1 * (self.c1 + self.cm) + self.r2 * (self.c2 + self.cm)
                        + self.gm_out * self.r1 * self.r2 * self.cm)
        self.p2 = -self.gm_out * self.cm / (self.c1 * self.c2 + self.cm * (self.c1 + self.c2))
        self.tau_z = (self.rc - 1 / self.gm_out) * self.cc  # zero: 1 + s*tau_z
        self.z = _root(self.tau_z)  # z = -1/((Rc - 1/gm_out)*Cc)
        self.tau_3 = self.rc * _series(self.c1, self.c2, self.cc)
        self.p3 = _root(self.tau_3)  # p3 = -(1/Rc)*(1/C1 + 1/C2 + 1/Cc)
        self.tau_gp = p.c_gp_f / p.g_gp_s
        self.p_gp = _root(self.tau_gp)  # class-AB pole: -G_GP/C_GP
        self.tau_x4, self.tau_x3 = p.c_x4_f / p.g_x4_s, p.c_x3_f / p.g_x3_s
        self.p_x4, self.p_x3 = _root(self.tau_x4), _root(self.tau_x3)  # fold poles: -G_X/C_X
        self.tau_d3 = p.c_d3_f / (self.a_3 * p.gm3_s)
        self.p_d3 = _root(self.tau_d3)  # mirror pole: -a_3*gm3/C_D3
        self.tau_src = p.r_src_ohm * p.cgs_in_f / 2
        self.p_src = _root(self.tau_src)  # source pole: -2/(Rs*Cgs), f = 1/(pi*Rs*Cgs)

    # magnitudes in Hz, for reading
    def hz(self, root):
        return abs(root) / (2 * math.pi)

    @property
    def gbw_hz(self):
        return self.gbw / (2 * math.pi)

    def loop_gain(self, f):
        """T at frequencies f (Hz): complex, T(0) = A0 > 0."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        p = self.params
        two_stage = self.a0 * (1 + s * self.tau_z) / (
            (1 - s / self.p1) * (1 - s / self.p2) * (1 + s * self.tau_3))
        h_ab = (p.gm_outn_s + p.a_gp * p.gm_outp_s / (1 + s * self.tau_gp)) / self.gm_out
        h_in = (1 + self.k_m / ((1 + s * self.tau_x3) * (1 + s * self.tau_d3))) / (
            (1 + self.k_m) * (1 + s * self.tau_x4))
        h_src = 1 / (1 + s * self.tau_src)
        return two_stage * h_ab * h_in * h_src

    def crossings(self):
        return unity_crossings(self.F_GRID, self.loop_gain(self.F_GRID))

    def ugb_hz(self):
        return ugb_and_pm(self.crossings())[0]

    def pm_deg(self):
        return ugb_and_pm(self.crossings())[1]


def unity_crossings(f, t):
    """Every crossing of |T| = 1 on a rising grid of frequencies: [(f_u in Hz, 180 + phase of T in
    degrees)], the phase unwrapped from the grid's start, where T must be positive real (negative
    feedback); log|T| and the phase are interpolated linearly in log f."""
    f = np.asarray(f, dtype=float)
    t = np.asarray(t, dtype=complex)
    if f.ndim != 1 or f.shape != t.shape or len(f) < 2:
        raise MeasureError("loop gain: frequencies and values do not match")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(t))) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("loop gain: a frequency or value that is not finite, or frequencies not rising")
    if np.any(t == 0):
        raise MeasureError("loop gain: a value of zero")
    mag = np.log(np.abs(t))
    phase = np.unwrap(np.angle(t))
    if abs(phase[0]) > math.pi / 4:
        raise MeasureError(f"loop gain at {f[0]:.3g} Hz has phase {math.degrees(phase[0]):.1f} deg: not negative feedback")
    lf = np.log(f)
    found = []
    above = mag > 0
    for i in np.nonzero(above[:-1] != above[1:])[0]:
        x = mag[i] / (mag[i] - mag[i + 1])
        fu = math.exp(lf[i] + x * (lf[i + 1] - lf[i]))
        found.append((fu, 180 + math.degrees(phase[i] + x * (phase[i + 1] - phase[i]))))
    return found


def ugb_and_pm(crossings):
    """The unity-gain bandwidth (the first crossing of |T| = 1) and the phase margin (the worst over
    every crossing, in case |T| comes back to 1); none raises."""
    if not crossings:
        raise MeasureError("the loop gain does not cross 1")
    return crossings[0][0], min(pm for _, pm in crossings)


def worst(points, key):
    """The point with the smallest value of `key` (the worst margin or bandwidth), whatever the
    points' order; ties go to the first in order of (corner, temp, cload_pf)."""
    points = list(points)
    if not points:
        raise MeasureError(f"no points to take the worst {key} of")
    for pt in points:
        checked(pt[key], key)
    return min(points, key=lambda pt: (pt[key], str(pt.get("corner", "")), pt.get("temp", 0), pt.get("cload_pf", 0)))


# ---- ngspice: one process for one operating point -------------------------------------------

class Follower(Session):
    """The follower deck in one interactive ngspice process, at one supply, temperature and power mode
    (lp: LP at VDD, else at VSS). Like every Session it refuses to start without the sign-off's
    start-up file (trim.startup_file())."""

    def __init__(self, header, netlist, workdir, vdd, temp, top=TOP, timeout=600, lp=False):
        self.timeout, self.count, self.workdir = timeout, 0, os.path.abspath(workdir)
        self.vdd, self.temp = checked(float(vdd), "vdd"), checked(float(temp), "temp")
        self.lp = bool(lp)
        os.makedirs(self.workdir, exist_ok=True)
        deck = os.path.join(self.workdir, "smallsignal_follower.sp")
        with open(deck, "w") as f:
            f.write(DECK.format(header=os.path.abspath(header), netlist=os.path.abspath(netlist),
                                top=os.path.abspath(top), vdd=self.vdd, vin=VIN, rsrc=R_SOURCE, rl=RL,
                                cload=f"{MAIN_CLOAD_PF}p", vlp=self.vdd if self.lp else 0.0))
        self.start(deck, self.workdir, "smallsignal_ngspice.log")
        self.run("echo loaded")
        self.run(f"option temp={self.temp}")
        self.op, self.loops, self.probes = None, {}, [f"v({A})", f"v({INN})", f"v({INP})"]

    def run(self, commands):
        """Send commands; return what ngspice printed up to a marker echoed after them. Error lines raise."""
        text = self.exchange(commands)
        # the listing's model cards are long and say nothing here: the log keeps the element lines
        self.log.write("\n".join(line[:160] for line in text.splitlines() if ".model" not in line) + "\n")
        self.log.flush()
        bad = errors(text)
        if bad:
            raise MeasureError(f"ngspice reported: {bad[0]}")
        return text

    def operating_point(self):
        """op, with the bias reference checked running (I*RB of rv_bias over RUNNING_RB)."""
        text = self.run("op\nprint v(out) v(xdut.a) v(vdd)-v(xdut.xbias.sp)")
        got = read_prints(text, ["v(out)", "v(xdut.a)", "v(vdd)-v(xdut.xbias.sp)"])
        if got["v(vdd)-v(xdut.xbias.sp)"] < RUNNING_RB:
            raise MeasureError(f"the bias reference is not running: I*RB = {got['v(vdd)-v(xdut.xbias.sp)'] * 1e3:.1f} mV")
        self.op = got
        return got

    def device_values(self, names):
        """{device: {quantity: value}} of BSIM4 operating-point quantities."""
        values = {}
        for name in names:
            vectors = [f"@{name}[{q}]" for q in QUANTITIES]
            got = read_prints(self.run("print " + " ".join(vectors)), vectors)
            values[name] = {q: got[v] for q, v in zip(QUANTITIES, vectors)}
        return values

    def capacitor_values(self, names):
        vectors = [f"@{name}[capacitance]" for name in names]
        got = read_prints(self.run("print " + " ".join(vectors)), vectors) if names else {}
        return {name: checked(got[v], v) for name, v in zip(names, vectors)}

    def current_into_a(self):
        """One AC point at F_LOW with 1 A into node A and the series source off: {probe: complex}."""
        text = self.run(f"alter @vinj[acmag] = 0\nalter @iinj[acmag] = 1\nac lin 1 {F_LOW} {F_LOW}\n"
                        f"print {' '.join(self.probes)}\ndestroy all\nalter @vinj[acmag] = 1\nalter @iinj[acmag] = 0")
        got = read_prints(text, self.probes)
        return {v: complex(got[v]) for v in self.probes}

    def loop(self, cload_pf):
        """The transistors' loop gain T = -v(out)/v(inn) at one load: (f, T, {vector: value at F_LOW}),
        the last for the probes of the first stage (any load: CL does not act at F_LOW)."""
        if cload_pf in self.loops:
            return self.loops[cload_pf]
        path = os.path.join(self.workdir, f"smallsignal_loop_{cload_pf:g}p.txt")
        if os.path.exists(path):
            os.remove(path)
        probes = [f"{v}[0]" for v in self.probes]
        text = self.run(f"alter @vinj[acmag] = 1\nalter @iinj[acmag] = 0\nalter cl = {cload_pf * 1e-12:.6e}\n"
                        f"ac dec 100 {F_LOW} 1e9\nlet lg = -v(out)/v(inn)\nwrdata {path} lg\n"
                        f"print {' '.join(probes)}\ndestroy all")
        got = read_prints(text, probes)
        f, t = read_wrdata(path)
        if abs(f[0] / F_LOW - 1) > 1e-6:
            raise MeasureError(f"{path}: the sweep starts at {f[0]} Hz, not {F_LOW} Hz")
        self.loops[cload_pf] = (f, t, {v: complex(got[f"{v}[0]"]) for v in self.probes})
        return self.loops[cload_pf]



def _sum(values, devices, q):
    return sum(values[m.name][q] for m in devices)


def _measure(sim):
    """Params of the follower in an open Follower session."""
    op = sim.operating_point()
    mos, other = parse_listing(sim.run("listing e"))
    r = find_roles(mos, other)

    # every element at a node of the model must be a MOS, a capacitor or the bench's own
    nodes = {A, OUT, INN, INP, r.gp, r.cx, r.d3, r.x3, r.x4}
    strange = [e.name for e in other if set(e.nodes) & nodes and not e.name.startswith("c")
               and e.name not in BENCH_ELEMENTS]
    if strange:
        raise MeasureError(f"elements the model does not know at its nodes: {', '.join(strange[:5])}")
    touching = [m for m in mos if set(m.terminals().values()) & nodes]
    role_devices = {m.name: m for m in touching + r.switch}
    values = sim.device_values(sorted(role_devices))
    caps = [e for e in other if e.name.startswith("c") and set(e.nodes) & nodes and e.name != "cl"]
    cap_values = sim.capacitor_values([e.name for e in caps])
    cap = Capacitance(touching, values, [(e.nodes, cap_values[e.name]) for e in caps])

    v = values
    # output stage: gm_outP with the switch's conductance g_sw in its source:
    #   gm_outP = gm_P*g_sw/(g_sw + gm_P + gmbs_P + gds_P), and its gds likewise reduced
    gm_n, gds_n = _sum(v, r.out_n, "gm"), _sum(v, r.out_n, "gds")
    gm_p, gmbs_p, gds_p = _sum(v, r.out_p, "gm"), _sum(v, r.out_p, "gmbs"), _sum(v, r.out_p, "gds")
    g_sw = _sum(v, r.switch, "gds")
    degeneration = g_sw / (g_sw + gm_p + gmbs_p + gds_p)
    # floating pair: KCL at GP with the top source's current fixed gives
    #   a_GP = (gm_FN + gmbs_FN + gds_FN + gds_FP)/(gm_FP + gmbs_FP + gds_FP + gds_FN) = (...)/G_GP
    gfn = _sum(v, r.float_n, "gm") + _sum(v, r.float_n, "gmbs")
    gfp = _sum(v, r.float_p, "gm") + _sum(v, r.float_p, "gmbs")
    gdfn, gdfp = _sum(v, r.float_n, "gds"), _sum(v, r.float_p, "gds")
    g_gp = gfp + gdfp + gdfn
    # the fold: g_C = gm + gmbs + gds of a cascode at its source; G_X adds the load's and the pair's gds
    g_c4 = sum(_sum(v, r.casc4, q) for q in ("gm", "gmbs", "gds"))
    g_c3 = sum(_sum(v, r.casc3, q) for q in ("gm", "gmbs", "gds"))
    g_x4 = g_c4 + _sum(v, r.load4, "gds") + _sum(v, r.pair_p, "gds")
    g_x3 = g_c3 + _sum(v, r.load3, "gds") + _sum(v, r.pair_n, "gds")
    # Rc: the gate's channel conductance at V_DS = 0
    rc = 1 / positive(_sum(v, r.tg, "gds"), "the transmission gate's conductance")
    # Cgs of the INP device: -dQg/dVs, intrinsic (in the frame of its mode) and overlap
    cgs_in = -sum(cap_matrix(m, v[m.name]).get((INP, r.s), 0.0) for m in r.pair_p)

    # the conductance at A: AC current into A with INN held still, by superposition of two runs
    # (the series source alone, the current alone) so that v(INN) = 0: G_A = Re(i/v(A))
    sim.probes.append(f"v({r.gp})")
    run1 = sim.loop(MAIN_CLOAD_PF)[2]
    run2 = sim.current_into_a()
    if run1[f"v({INN})"] == 0:
        raise MeasureError("v(inn) is zero with the series source on")
    weight = -run2[f"v({INN})"] / run1[f"v({INN})"]
    z_a = run2[f"v({A})"] + weight * run1[f"v({A})"]
    if z_a == 0:
        raise MeasureError("node A does not move with a current into it")
    a1_ac = abs(run1[f"v({A})"] / (run1[f"v({INP})"] - run1[f"v({INN})"]))
    a_gp_ac = (run1[f"v({r.gp})"] / run1[f"v({A})"]).real

    c_ao = cap.between(A, OUT)
    p = Params(
        vdd_v=sim.vdd, temp_c=sim.temp, vout_v=op["v(out)"],
        gm1_s=_sum(v, r.pair_p, "gm"),
        g_c4_s=g_c4, g_x4_s=g_x4, c_x4_f=cap.total(r.x4),
        g_c3_s=g_c3, g_x3_s=g_x3, c_x3_f=cap.total(r.x3),
        gm3_s=_sum(v, r.load3, "gm"), gm4_s=_sum(v, r.load4, "gm"), c_d3_f=cap.total(r.d3),
        g_a_s=(1 / z_a).real,
        c_a_f=cap.total(A) - c_ao - cap.between(A, r.cx),
        c_ao_f=c_ao,
        cc_f=sum(cap_values[c.name] for c in r.mim),
        rc_ohm=rc,
        gm_outn_s=gm_n, gm_outp_s=gm_p * degeneration,
        a_gp=(gfn + gdfn + gdfp) / g_gp, g_gp_s=g_gp, c_gp_f=cap.total(r.gp) - cap.between(r.gp, A),
        g_out_s=gds_n + gds_p * degeneration,
        c_out_f=cap.total(OUT) - c_ao - cap.between(OUT, r.cx) + cap.total(INN),
        cgs_in_f=cgs_in, r_src_ohm=R_SOURCE, a1_ac=a1_ac, a_gp_ac=a_gp_ac)
    for f in fields(Params):
        checked(getattr(p, f.name), f.name)
    for name in ("gm1_s", "g_c4_s", "g_x4_s", "g_c3_s", "g_x3_s", "gm3_s", "gm4_s", "g_a_s", "cc_f", "rc_ohm",
                 "gm_outn_s", "g_gp_s", "g_out_s", "c_a_f", "c_out_f", "c_gp_f", "c_d3_f", "c_x3_f", "c_x4_f",
                 "cgs_in_f"):
        positive(getattr(p, name), name)
    return p


def measure(header, netlist, workdir, vdd, temp, lp=False):
    """Params of the follower at OUT = 0.3 V, mid-code, simulated at this header's corner in one mode."""
    with Follower(header, netlist, workdir, vdd, temp, lp=lp) as sim:
        return _measure(sim)


def _transistor_loops(sim, cloads_pf):
    return {cl: ugb_and_pm(unity_crossings(*sim.loop(cl)[:2])) for cl in cloads_pf}


def transistor_loop(header, netlist, workdir, vdd, temp, cload, lp=False):
    """The transistors' loop gain at OUT = 0.3 V, mid-code, 10 kOhm || cload (F), in one mode: (ugb_hz, pm_deg)."""
    cl_pf = positive(cload, "CL") * 1e12
    with Follower(header, netlist, workdir, vdd, temp, lp=lp) as sim:
        sim.operating_point()
        return _transistor_loops(sim, [cl_pf])[cl_pf]


# ---- what the benches print -----------------------------------------------------------------

def describe(model, lp=False):
    """Comment lines of the model's terms at its load (lp: the mode of its operating point)."""
    m, p = model, model.params
    db = lambda x: 20 * math.log10(x)
    return [
        f"* small-signal model, follower at OUT = {p.vout_v:.3f} V, mid-code, {p.vdd_v:g} V, {p.temp_c:g} C,"
        f" {mode_name(lp)}, 10 kOhm || {m.cload * 1e12:g} pF",
        f"* A0 = A1*A2 = {db(m.a0):.1f} dB: A1 = Gm1*R1 = {db(m.a1):.1f} dB (terminal {db(p.a1_ac):.1f} dB),"
        f" A2 = gm_out*R2 = {db(m.a2):.1f} dB",
        f"* GBW = Gm1/Cm = {m.gbw_hz / 1e6:.3f} MHz: gm1 {p.gm1_s * 1e6:.1f} uS, Gm1 {m.gm1 * 1e6:.1f} uS,"
        f" Cc {p.cc_f * 1e12:.3f} pF + C_AO {p.c_ao_f * 1e15:.1f} fF",
        f"* gm_out = gm_outN + a_GP*gm_outP = {p.gm_outn_s * 1e3:.3f} + {p.a_gp:.3f}*{p.gm_outp_s * 1e3:.3f}"
        f" = {m.gm_out * 1e3:.3f} mS (a_GP terminal {p.a_gp_ac:.3f}); Rc {p.rc_ohm:.0f} Ohm, k = {m.k:.2f}",
        f"* p1 = {m.hz(m.p1):.4g} Hz; p2 = {m.hz(m.p2) / 1e6:.3f} MHz"
        f" (gm_out/CL {m.gm_out / (2 * math.pi * m.cload) / 1e6:.3f} MHz)",
        f"* z = {'-' if m.z < 0 else '+'}{m.hz(m.z) / 1e6:.3f} MHz ({'left' if m.z < 0 else 'right'} half-plane);"
        f" p3 (nulling resistor, C1 {p.c_a_f * 1e15:.0f} fF) = {m.hz(m.p3) / 1e6:.1f} MHz",
        f"* class-AB pole at GP = {m.hz(m.p_gp) / 1e6:.1f} MHz (C_GP {p.c_gp_f * 1e15:.0f} fF);"
        f" mirror pole at D3 = {m.hz(m.p_d3) / 1e6:.1f} MHz (C_D3 {p.c_d3_f * 1e15:.0f} fF)",
        f"* fold poles X4 = {m.hz(m.p_x4) / 1e6:.1f} MHz, X3 = {m.hz(m.p_x3) / 1e6:.1f} MHz;"
        f" source pole 1/(pi*Rs*Cgs) = {m.hz(m.p_src) / 1e6:.1f} MHz (Cgs {p.cgs_in_f * 1e12:.3f} pF)",
    ]


def bench_lines(header, netlist, workdir, vdd, temp, lp=False):
    """Lines to print, in one power mode: the model's terms, and for 10, 30 and 50 pF the model's and the
    transistors' UGB and PM, then the figures at 30 pF. Writes smallsignal.json in workdir."""
    with Follower(header, netlist, workdir, vdd, temp, lp=lp) as sim:
        params = _measure(sim)
        loops = _transistor_loops(sim, CLOADS_PF)
    lines = describe(Model(params, MAIN_CLOAD_PF * 1e-12), lp)
    table = {}
    for cl in CLOADS_PF:
        model = Model(params, cl * 1e-12)
        ugb, pm = model.ugb_hz(), model.pm_deg()
        tr_ugb, tr_pm = loops[cl]
        table[cl] = {"ugb_model_mhz": ugb / 1e6, "pm_model_deg": pm, "ugb_tr_mhz": tr_ugb / 1e6, "pm_tr_deg": tr_pm}
        lines.append(f"* {cl} pF: model UGB {ugb / 1e6:.3f} MHz, PM {pm:.1f} deg;"
                     f" transistors UGB {tr_ugb / 1e6:.3f} MHz, PM {tr_pm:.1f} deg"
                     f" (model/transistors UGB {ugb / tr_ugb:.3f}, PM {pm - tr_pm:+.1f} deg)")
    main = table[MAIN_CLOAD_PF]
    lines += [f"{name} = {value:.4f}" for name, value in main.items()]
    with open(os.path.join(workdir, "smallsignal.json"), "w") as f:
        json.dump({"what": "small-signal model parameters from the operating point of the follower (OUT 0.3 V,"
                           f" mid-code, 10 kOhm, {mode_name(lp)}); model and transistor UGB and PM by load",
                   "lp": int(bool(lp)), "params": params.as_dict(),
                   "by_load_pf": {str(k): v for k, v in table.items()}}, f, indent=1)
    return lines


# ---- the record of phase margin against load and temperature (the model's) ------------------

RECORD_CLOADS_PF = tuple(range(10, 51))  # 1 pF steps


def record(header, netlist, workdir, vdd, temp, corner, lp=False):
    """The model's PM and UGB from 10 to 50 pF at one corner, temperature and power mode, with the
    transistors' at 10, 30 and 50 pF as checks; writes pm_record.json in workdir and returns its content."""
    with Follower(header, netlist, workdir, vdd, temp, lp=lp) as sim:
        params = _measure(sim)
        loops = _transistor_loops(sim, CLOADS_PF)
    points, checks = [], []
    for cl in RECORD_CLOADS_PF:
        model = Model(params, cl * 1e-12)
        points.append({"corner": corner, "temp": float(temp), "cload_pf": cl, "pm_deg": round(model.pm_deg(), 3),
                       "ugb_mhz": round(model.ugb_hz() / 1e6, 5), "mark": "model"})
    for cl in CLOADS_PF:
        model = next(pt for pt in points if pt["cload_pf"] == cl)
        checks.append({"corner": corner, "temp": float(temp), "cload_pf": cl,
                       "pm_deg": round(loops[cl][1], 3), "ugb_mhz": round(loops[cl][0] / 1e6, 5),
                       "mark": "transistors (core extracted)",
                       "model_pm_deg": model["pm_deg"], "model_ugb_mhz": model["ugb_mhz"]})
    data = {"corner": corner, "vdd": float(vdd), "temp": float(temp), "lp": int(bool(lp)), "params": params.as_dict(),
            "points": points, "checks": checks}
    with open(os.path.join(workdir, "pm_record.json"), "w") as f:
        json.dump(data, f, indent=1)
    return data


def _signoff_env():
    try:
        return tuple(os.environ[f"SIGNOFF_{k}"] for k in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP", "CORNER"))
    except KeyError as e:
        raise MeasureError(f"not run by the sign-off: {e} is not set") from None


def _git(*args):
    done = subprocess.run(["git", *args], capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout.strip()


def commit_id():
    """The short commit, with -dirty when tracked files differ from it."""
    return _git("rev-parse", "--short", "HEAD") + ("-dirty" if _git("status", "--porcelain", "--untracked-files=no") else "")


RECORD_COMMAND = ("make pm-record: signoff sim signoff/ribvane.toml pm_record --corner tt,ss,ss_hot,ff -j 3, then"
                  " the same with --at temp=-40, --at temp=27 and --at temp=125")
RECORD_COMMAND_LP = ("signoff sim signoff/ribvane.toml pm_record with lp=1 in --at (low power; make pm-record runs"
                     " full speed only), then python3 -m ribvane.smallsignal collect")


def record_mode(data, where):
    """The power mode of a pm_record.json: its "lp", 0 or 1; a missing or other value raises."""
    lp = data.get("lp")
    if isinstance(lp, bool) or lp not in (0, 1):
        raise MeasureError(f"{where}: 'lp' is {lp!r}, not 0 (full speed) or 1 (low power)")
    return lp


def read_record(path):
    """A pm_record.json and its power mode: (data, lp)."""
    with open(path) as f:
        data = json.load(f)
    return data, record_mode(data, path)


def collect(runs, keep, out):
    """Copy each pm_record.json under runs/ into keep/ (CORNER_TEMP.json, CORNER_TEMP_lp.json in low
    power; a later run of the same corner, temperature and mode replaces it), then write out from
    everything kept. The records kept must all be of one power mode."""
    os.makedirs(keep, exist_ok=True)
    found = sorted(p for p in (os.path.join(runs, d, "pm_record.json") for d in
                               (os.listdir(runs) if os.path.isdir(runs) else [])) if os.path.isfile(p))
    if not found:
        raise MeasureError(f"no pm_record.json under {runs}")
    new = [read_record(path) for path in found]
    kept = [read_record(os.path.join(keep, name)) for name in sorted(os.listdir(keep))]
    modes = {lp for _, lp in new + kept}
    if len(modes) != 1:
        raise MeasureError(f"the runs under {runs} and the records in {keep} are of both power modes:"
                           " collect each mode into a folder of its own")
    for data, lp in new:
        name = f"{data['corner']}_{data['temp']:g}{'_lp' if lp else ''}.json"
        with open(os.path.join(keep, name), "w") as f:
            json.dump(data, f, indent=1)
    records = [read_record(os.path.join(keep, name))[0] for name in sorted(os.listdir(keep))]
    lp = modes.pop()
    points = [pt for r in records for pt in r["points"]]
    checks = [c for r in records for c in r["checks"]]
    simulated = sorted({(r["corner"], r["temp"], r["vdd"]) for r in records})
    low_pm, low_ugb = worst(points, "pm_deg"), worst(points, "ugb_mhz")
    summary = {
        "what": "Phase margin and unity-gain bandwidth of the follower loop against load capacitance (10 to 50 pF,"
                f" 10 kOhm) over temperature, {mode_name(lp)}, by the two-stage small-signal model"
                " (ribvane/smallsignal.py)",
        "lp": lp,
        "simulated": f"one operating point of the follower (OUT 0.3 V, mid-code, 10 kOhm, {mode_name(lp)}; core"
                     " extracted) at each of: "
                     + ", ".join(f"{c} {t:g} C {v:g} V" for c, t, v in simulated)
                     + "; the model's parameters come from it, and the transistors' loop gain was simulated there at"
                       " 10, 30 and 50 pF (checks). ss and ss_hot differ only in temperature: at one temperature"
                       " they are the same conditions, simulated twice.",
        "extrapolated": "every point of the sweep in 1 pF steps is the model's (marked model): its parameters are"
                        " the operating point's, only CL changes; between and beyond the checks nothing is simulated",
        "run": {"command": RECORD_COMMAND_LP if lp else RECORD_COMMAND, "commit": commit_id()},
        "worst_pm": low_pm, "worst_ugb": low_ugb,
        "points": points, "checks": checks,
    }
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as f:
        json.dump(summary, f, indent=1)
    return summary


def main(argv):
    if argv[:1] == ["bench"]:
        header, netlist, workdir, vdd, temp, _ = _signoff_env()
        for line in bench_lines(header, netlist, workdir, vdd, temp, lp=power_mode(os.environ)):
            print(line)
    elif argv[:1] == ["record"]:
        header, netlist, workdir, vdd, temp, corner = _signoff_env()
        lp = power_mode(os.environ)
        data = record(header, netlist, workdir, vdd, temp, corner, lp=lp)
        for line in describe(Model(Params.from_dict(data["params"]), MAIN_CLOAD_PF * 1e-12), lp):
            print(line)
        for c in data["checks"]:
            print(f"* {c['cload_pf']} pF: transistors UGB {c['ugb_mhz']:.3f} MHz, PM {c['pm_deg']:.1f} deg;"
                  f" model UGB {c['model_ugb_mhz']:.3f} MHz, PM {c['model_pm_deg']:.1f} deg")
        low = worst(data["points"], "pm_deg")
        print(f"* model, 10 to 50 pF: lowest PM {low['pm_deg']:.1f} deg at {low['cload_pf']} pF")
        print(f"pm_model_min_deg = {low['pm_deg']:.3f}")
        print(f"ugb_model_min_mhz = {worst(data['points'], 'ugb_mhz')['ugb_mhz']:.4f}")
    elif argv[:1] == ["collect"] and len(argv) == 4:
        summary = collect(*argv[1:])
        print(f"wrote {argv[3]}: {len(summary['points'])} model points, {len(summary['checks'])} transistor checks;"
              f" lowest PM {summary['worst_pm']['pm_deg']:.1f} deg ({summary['worst_pm']['corner']},"
              f" {summary['worst_pm']['temp']:g} C, {summary['worst_pm']['cload_pf']} pF)")
    else:
        sys.exit("usage: python3 -m ribvane.smallsignal bench | record | collect RUNS KEEP OUT")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, KeyError, OSError, ValueError) as e:
        sys.exit(f"smallsignal failed: {e!r}")
