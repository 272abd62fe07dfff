"""make datasheet: docs/datasheet.md, its curves and the README's results, from the last sign-off run.

    python3 -m ribvane.datasheet [RUN] [--core CORE] [--records DIR] [--out DIR] [--readme FILE]

RUN is the sign-off's folder of the buffer (default build/signoff/ribvane, which `signoff run
signoff/ribvane.toml` leaves); a `signoff sim` folder (build/signoff/ribvane.sim.BENCH) may be
named too, and the datasheet then says that it is not a sign-off and which rows it lacks. It reads:

- RUN/report.json (a `signoff run` folder only): verdict, the spec check's items, the run's inputs;
- RUN/spec/table.md and RUN/spec/values.csv: every row of the configuration, with each figure and
  where it was taken;
- each figure's run folder RUN/spec/BENCH/WHERE/: cells.spice (which cells are schematics and which
  are extracted), and for the curves ac/CORNER_cload_30p/loopgain.dat with its run.sp and run.log
  and step/CORNER/step.dat, for CORNER in tt, ss_hot and ff; the falling step's settling
  (settle_fall_ns, no row) from step/WHERE/run.log at each place of the settling rows, in both modes;
  the trim bench's codes and offsets (vos_lp_uv too, the low-power one) from
  trim/CORNER_sample_N/command.log;
- the model's records: RUN/spec/model/tt*/model.json, RECORDS/trimmed_offset.json and
  RECORDS/pm_vs_load.json (RECORDS defaults to build/records);
- the core's own run CORE (default build/signoff/rv_core): report.json, spec/table.md, values.csv;
- the project's files: signoff/ribvane.toml and signoff/rv_core.toml with what they include,
  signoff/pending, ip/ribvane.sp's header (pins), ribvane/trim.py's docstring (trim procedure).

The two power modes stand side by side: a full-speed row and its low-power twin (the row lp_NAME
with the same figure, run with LP = 1) share a line of the tables.

It writes OUT/datasheet.md and four PNGs in OUT (default docs/), and rewrites the section of the
README between the markers BEGIN and END of `make datasheet`. A missing or garbled file, table,
column, figure or record raises DatasheetError, which names the file and what is wrong; the
command then exits non-zero and writes nothing.
"""

import argparse
import csv
import dataclasses
import fnmatch
import glob
import hashlib
import io
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

from ribvane import trim as trimproc

GENERATOR = "ribvane/datasheet.py"
COMMAND = "make datasheet"
CURVE_CORNERS = ("tt", "ss_hot", "ff")
CURVE_CLOAD = "30p"
TYPICAL = "tt"
LAYOUT_PNG = "docs/rv_core_layout.png"  # written by make layout-png
MODEL_BENCHES = ("model",)
# Rows of the power-down and start-up section (signoff/ribvane.toml and the locked limits).
POWER_ROWS = ("startup_supply", "startup_power_down", "pd_pulse_startup", "power_down_supply", "power_down_out_leakage",
              "trim_wake")
TRIM_ROWS = ("offset_trimmed_tt", "offset_trimmed_corners")
# Low-power mode (pin LP): the row lp_NAME with NAME's figure is NAME's low-power twin, run at LP = 1.
LP_PREFIX = "lp_"
LP_TRIM_ROWS = ("lp_offset_tt", "lp_offset_corners")  # the trim bench's vos_lp_uv, no twin
# The rows' settling figure; the step bench prints the falling edge's beside it (no row reads it).
SETTLE_FIGURE = "step.settle_ns"
FALL_NAME = "settle_fall_ns"
FALL_LABEL = "Follower step 0.5 to 0.1 V, to 0.1 % (falling edge)"
# Short names of the rows, for the tables; a row not listed is named by its `about`.
LABELS = {
    "offset_trimmed_tt": "Offset after trim, tt",
    "offset_trimmed_corners": "Offset at every corner, same codes",
    "trim_range": "Trim range (smaller side), at 27 C and 1.8 V on each process",
    "trim_step": "Largest trim step in signed order, at 27 C and 1.8 V on each process",
    "unity_gain_bandwidth": "Unity-gain bandwidth, 30 pF",
    "phase_margin": "Phase margin, 10 / 30 / 50 pF",
    "dc_gain": "Open-loop DC gain, 10 kOhm, OUT = 0.1 .. 0.5 V",
    "settling": "Follower step 0.1 to 0.5 V, to 0.1 %",
    "supply_current": "Supply current, no load, mid-code (tt only)",
    "startup_supply": "Bias start-up after a 1 us and a 10 us supply ramp",
    "startup_power_down": "Bias start-up after power-down release",
    "function_tt": "Whole buffer follows a 0.1 .. 0.5 V staircase (tt only)",
    "function_corners": "Whole buffer follows a 0.1 .. 0.5 V staircase",
    "model_agreement": "Offset model against transistors, every code (tt)",
    "input_noise": "Input noise at 10 kHz",
    "psrr": "PSRR at 10 kHz",
    "power_down_supply": "Supply current in power-down (project row)",
    "power_down_out_leakage": "Current into OUT in power-down, OUT at 0 V or VDD (project row)",
    "trim_wake": "Trim wake-up: OUT within 0.2 mV after PD release, code +31 (project row)",
    "wake_glitch": "Wake-up glitch on OUT, 0.1 V in, 30 pF, after a 10 us supply ramp or a PD release (project row)",
    "pd_pulse_startup": "Bias start-up after a PD pulse of 2 ns to 2 us while running, 0.1 and 0.3 V in (project row)",
    "core_quiescent": "Core alone: quiescent current at OUT = 0.3 V",
    "lp_supply_current": "Low power: supply current, no load, mid-code (tt only)",
    "lp_unity_gain_bandwidth": "Low power: unity-gain bandwidth, 30 pF",
    "lp_phase_margin": "Low power: phase margin, 10 / 30 / 50 pF",
    "lp_dc_gain": "Low power: open-loop DC gain, 10 kOhm, OUT = 0.1 .. 0.5 V",
    "lp_settling": "Low power: follower step 0.1 to 0.5 V, to 0.1 %",
    "lp_function_corners": "Low power: whole buffer follows a 0.1 .. 0.5 V staircase",
    "lp_offset_tt": "Low power: offset at tt with the full-speed trim code",
    "lp_offset_corners": "Low power: offset at every corner with the full-speed trim code",
    "lp_startup_supply": "Low power: bias start-up after a 1 us and a 10 us supply ramp",
    "lp_startup_power_down": "Low power: bias start-up after power-down release",
    "lp_power_down_supply": "Low power: supply current in power-down",
    "lp_power_down_out_leakage": "Low power: current into OUT in power-down, OUT at 0 V or VDD",
    "lp_trim_wake": "Low power: trim wake-up, OUT within 0.2 mV after PD release, code +31",
    "lp_wake_glitch": "Low power: wake-up glitch on OUT, 0.1 V in, 30 pF, after a 10 us supply ramp or a PD release",
    "lp_pd_pulse_startup": "Low power: bias start-up after a PD pulse of 2 ns to 2 us while running, 0.1 and 0.3 V in",
    "lp_input_noise": "Low power: input noise at 10 kHz",
    "lp_psrr": "Low power: PSRR at 10 kHz",
    "mode_change_glitch": "Change of mode (LP raised and lowered while running): excursion of OUT, codes 0 and +-31",
    "mode_change_settle": "Change of mode: OUT within 0.3 mV of its final level after LP's edge",
}
# The specification's ranges (Ribvane: specification, sections The product and How the rows are read).
SUPPLY_V = (1.62, 1.98)
TEMP_C = (-40, 125)
INPUT_V = (0.1, 0.5)
LOAD = "10 kOhm to ground and 10 to 50 pF on the pin"
README_BEGIN = "<!-- BEGIN results: generated by make datasheet (ribvane/datasheet.py) from the last sign-off run; edits here are overwritten -->"
README_END = "<!-- END results: generated by make datasheet -->"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
STATUS = re.compile(r"(met|missed|not measured|measured)( on the schematic)?( \(stretch\))?")


class DatasheetError(RuntimeError):
    """A missing or garbled input of the datasheet."""


def fail(where, what):
    raise DatasheetError(f"{where}: {what}")


def number(text, where, what):
    """A finite float from text, or DatasheetError."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(where, f"{what} is {text!r}, not a number")
    if not math.isfinite(value):
        fail(where, f"{what} is {text!r}, not a finite number")
    return value


def read_text(path, what="file"):
    path = pathlib.Path(path)
    if not path.is_file():
        fail(path, f"no such {what}")
    text = path.read_text(errors="replace")
    if not text.strip():
        fail(path, f"the {what} is empty")
    return text


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        fail(path, f"the {what} is not JSON: {error}")


# ---- the configuration ---------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class SpecRow:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    lp: float = 0.0  # the LP pin's level of the row's runs (its at = {lp = ...}), 0: full speed

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def title(self):
        return self.about or self.name

    @property
    def label(self):
        return LABELS.get(self.name, self.title)

    def margin(self, value):
        """How far inside its limits a value is (negative: outside); the worst value has the least."""
        return min([value - bar for bar in [self.min] if bar is not None]
                   + [bar - value for bar in [self.max] if bar is not None], default=0.0)

    @property
    def limit_text(self):
        words = [f"≥ {self.min:g}" if self.min is not None else "", f"≤ {self.max:g}" if self.max is not None else ""]
        return " and ".join(word for word in words if word) + f" {self.unit}".rstrip()


@dataclasses.dataclass
class Config:
    path: pathlib.Path
    name: str
    rows: list
    corners: list  # [{"name", "process", "vdd", "temp", "res", "cap"}]


def read_config(path, root="."):
    """A sign-off configuration with what it includes: its name, [[spec]] rows and [[corner]] entries."""
    root = pathlib.Path(root)

    def load(one, seen):
        if one in seen:
            fail(one, "includes itself")
        try:
            data = tomllib.loads(read_text(one, "configuration"))
        except tomllib.TOMLDecodeError as error:
            fail(one, f"not TOML: {error}")
        included = data.pop("include", [])
        for other in [included] if isinstance(included, str) else included:
            more = load(root / other, seen | {one})
            for key, value in more.items():
                if isinstance(value, list) and isinstance(data.get(key, []), list):
                    data[key] = value + data.get(key, [])
                else:
                    data.setdefault(key, value)
        return data

    path = pathlib.Path(path)
    data = load(path, frozenset())
    rows = []
    for entry in data.get("spec", []):
        if not entry.get("name") or not entry.get("figure") or "." not in entry["figure"]:
            fail(path, f"a [[spec]] row without a name or a BENCH.NAME figure: {entry}")
        if entry.get("min") is None and entry.get("max") is None and not entry.get("stretch"):
            fail(path, f"the row {entry['name']} has no limit")
        at = entry.get("at", {})
        lp = at.get("lp", 0) if isinstance(at, dict) else None
        if isinstance(lp, bool) or not isinstance(lp, (int, float)):
            fail(path, f"the row {entry['name']}: at = {at!r} gives LP no single number")
        rows.append(SpecRow(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("about", ""), bool(entry.get("stretch", False)), float(lp)))
    names = [row.name for row in rows]
    titles = [row.title for row in rows]
    if len(set(names)) != len(names) or len(set(titles)) != len(titles):
        fail(path, "two [[spec]] rows share a name or an about text")
    corners = data.get("corner", [])
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                fail(path, f"a [[corner]] entry has no {key}: {corner}")
    if not rows or not corners:
        fail(path, "no [[spec]] rows or no [[corner]] entries")
    return Config(path, data.get("name", path.stem), rows, corners)


# ---- the sign-off's tables -----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TableRow:
    title: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str

    @property
    def measured(self):
        return not self.status.startswith("not measured")

    @property
    def met(self):
        return self.status.startswith("met")


def split_cells(line):
    """The cells of one markdown table line; `\\|` stands for a | inside a cell."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")) or len(line) < 2:
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """spec/table.md: one TableRow a row; the header, the rule and every cell are checked."""
    lines = [line for line in read_text(path, "table").splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        fail(path, f"the first line is not the header | {' | '.join(TABLE_HEADER)} |")
    if split_cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        fail(path, "the second line is not the table's rule")
    rows = []
    for n, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            fail(path, f"line {n} has {len(cells) if cells else 0} cells, not {len(TABLE_HEADER)}: {line!r}")
        row = TableRow(*cells)
        if not STATUS.fullmatch(row.status):
            fail(path, f"line {n}: the status {row.status!r} is none that the sign-off writes")
        if not row.title:
            fail(path, f"line {n} names no row")
        parse_limit(row.limit, f"{path} line {n}")
        if row.measured:
            for what in ("worst", "least", "greatest"):
                number(getattr(row, what), f"{path} line {n}", what)
            if not row.where:
                fail(path, f"line {n}: a measured row says not where its worst figure is")
        elif row.worst or row.where or row.least or row.greatest:
            fail(path, f"line {n}: a row 'not measured' has figures")
        rows.append(row)
    if not rows:
        fail(path, "the table has no rows")
    return rows


def parse_limit(text, where):
    """'at least 3', 'at most 600', 'at least 150, at most 450' or 'no limit' -> (min, max)."""
    if text == "no limit":
        return None, None
    match = re.fullmatch(r"(?:at least (\S+?))?(?:, )?(?:at most (\S+))?", text)
    if not match or not (match[1] or match[2]) or (", " in text) != bool(match[1] and match[2]):
        fail(where, f"the limit {text!r} is not 'at least X', 'at most Y' or both")
    return (number(match[1], where, "the lower limit") if match[1] else None,
            number(match[2], where, "the upper limit") if match[2] else None)


@dataclasses.dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.split()[0]

    @property
    def condition(self):
        return self.where.partition(" ")[2]

    def lp(self, where):
        """The LP level that the place names (its condition lp=X), 0 when it names none."""
        said = re.findall(r"(?<!\S)lp=(\S+)", self.where)
        if len(said) > 1:
            fail(where, f"row {self.row}: the place {self.where!r} names LP twice")
        return number(said[0], where, f"LP at {self.where!r}") if said else 0.0


def read_values(path):
    """spec/values.csv: one Value a line; the header and every field are checked."""
    text = read_text(path, "values file")
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUES_HEADER:
        fail(path, f"the header is {header}, not {VALUES_HEADER}")
    values = []
    for n, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            fail(path, f"line {n} has {len(fields)} fields, not {len(VALUES_HEADER)}: {fields}")
        row, where, value, unit, netlist = fields
        if not row or not where.strip():
            fail(path, f"line {n} names no row or no place")
        if netlist not in ("schematic", "layout", "configured"):
            fail(path, f"line {n}: the netlist {netlist!r} is none that the sign-off writes")
        values.append(Value(row, where, number(value, f"{path} line {n}", "the value"), unit, netlist))
    return values


def worst(row, values):
    """The Value with the least margin to the row's limits; equal margins go to the first place in
    sorted order, so the order of the values does not matter."""
    if not values:
        raise DatasheetError(f"row {row.name}: no values to take the worst of")
    return min(values, key=lambda one: (row.margin(one.value), one.where))


@dataclasses.dataclass
class Figure:
    """One row of the sign-off with its figures and where they came from."""
    spec: SpecRow
    status: str  # as the sign-off's table says it
    values: list
    worst: Value = None
    mark: str = ""
    pending: str = ""  # the reason in signoff/pending, when the row stands there

    @property
    def measured(self):
        return bool(self.values)

    def at(self, corner):
        """Worst value at one corner, or None."""
        here = [one for one in self.values if one.corner == corner]
        return worst(self.spec, here) if here else None


def fmt(value, digits=4):
    text = f"{value:.{digits}g}"
    return text.replace("e+0", "e").replace("e-0", "e-")


def join_rows(config, table, values, where, complete):
    """One Figure a row of the configuration, each checked against both of the sign-off's tables.

    complete: every row must be in the table (a `signoff run`); else rows missing from it are
    returned as not in this run (a `signoff sim` of some benches)."""
    by_title = {row.title: row for row in table}
    known = {row.title for row in config.rows}
    if stray := [title for title in by_title if title not in known]:
        fail(where, f"the table has rows that the configuration {config.path} does not: {stray}")
    if len(by_title) != len(table):
        fail(where, "the table names a row twice")
    names = {row.name for row in config.rows}
    if stray := sorted({one.row for one in values} - names):
        fail(where, f"values.csv has rows that the configuration does not: {stray}")
    corners = {corner["name"] for corner in config.corners}
    figures = []
    for spec in config.rows:
        mine = [one for one in values if one.row == spec.name]
        line = by_title.get(spec.title)
        if line is None:
            if complete or mine:
                fail(where, f"the row {spec.name} ({spec.title!r}) is not in table.md")
            figures.append(Figure(spec, "not in this run", []))
            continue
        if parse_limit(line.limit, f"{where}, row {spec.name}") != (spec.min, spec.max):
            fail(where, f"row {spec.name}: the table's limit {line.limit!r} is not the configuration's")
        if line.unit != spec.unit or any(one.unit != spec.unit for one in mine):
            fail(where, f"row {spec.name}: the unit is not the configuration's {spec.unit!r}")
        if line.status.endswith("(stretch)") != spec.stretch:
            fail(where, f"row {spec.name}: the table's status {line.status!r} disagrees with the configuration on stretch")
        if bad := [one.where for one in mine if one.corner not in corners]:
            fail(where, f"row {spec.name}: values at {bad}, no corner of the configuration")
        if bad := [one.where for one in mine if one.lp(where) != spec.lp]:
            fail(where, f"row {spec.name}: values at {bad}, and the configuration runs the row at LP = {spec.lp:g}")
        if not line.measured:
            if mine:
                fail(where, f"row {spec.name} is 'not measured' in table.md and has values in values.csv")
            figures.append(Figure(spec, line.status, []))
            continue
        if not mine:
            fail(where, f"row {spec.name} has figures in table.md and none in values.csv")
        chosen = worst(spec, mine)
        tied = {one.where for one in mine if spec.margin(one.value) == spec.margin(chosen.value)}
        numbers = [one.value for one in mine]
        if (fmt(chosen.value, 5) != fmt(float(line.worst), 5) or line.where not in tied
                or fmt(min(numbers), 5) != fmt(float(line.least), 5) or fmt(max(numbers), 5) != fmt(float(line.greatest), 5)):
            fail(where, f"row {spec.name}: table.md gives worst {line.worst} at {line.where}, least {line.least}, "
                        f"greatest {line.greatest}; values.csv gives {fmt(chosen.value, 5)} at {chosen.where}, "
                        f"{fmt(min(numbers), 5)}, {fmt(max(numbers), 5)}")
        within = spec.margin(chosen.value) >= 0
        if line.status.startswith("met") and not within or line.status.startswith("missed") and within:
            fail(where, f"row {spec.name}: the table says {line.status!r} of a worst figure {chosen.value:g} against {spec.limit_text}")
        figures.append(Figure(spec, line.status, mine, chosen))
    return figures


def twin_lines(figures, where):
    """The rows side by side: [(full speed, low power)] in the configuration's order. A full-speed row
    and its low-power twin (lp_NAME, the same figure) share a line at the full-speed row's place; a row
    without a twin has None on the other side: a low-power row on the low-power side, any other row
    (full speed, or the change of mode) on the first."""
    by_name = {f.spec.name: f for f in figures}
    twins = {}
    for f in figures:
        low = by_name.get(LP_PREFIX + f.spec.name)
        if f.spec.name.startswith(LP_PREFIX) or not low or low.spec.figure != f.spec.figure:
            continue
        if f.spec.lp != 0 or low.spec.lp == 0:
            fail(where, f"rows {f.spec.name} and {low.spec.name}: the twins are run at LP = {f.spec.lp:g} and "
                        f"{low.spec.lp:g}, not at 0 and in low-power mode")
        twins[f.spec.name] = low
    placed = {low.spec.name for low in twins.values()}
    lines = []
    for f in figures:
        if f.spec.name in placed:
            continue
        if f.spec.name in twins:
            lines.append((f, twins[f.spec.name]))
        elif f.spec.name.startswith(LP_PREFIX):
            lines.append((None, f))
        else:
            lines.append((f, None))
    return lines


# ---- what each run simulated ---------------------------------------------------------------

def folder_name(where):
    """The sign-off's run folder of a place: 'tt cload=30p' -> 'tt_cload_30p'."""
    return re.sub(r"[^\w.+-]", "_", where)


def read_cells(path, cells):
    """{cell: 'schematic' | 'extracted by TOOL'} from a run's cells.spice, for the listed cells, with
    the subcircuits each schematic cell brings ({cell: [subckt, ...]})."""
    text = read_text(path, "netlist of the run's cells")
    found, parts, current = {}, {}, None
    for line in text.splitlines():
        match = re.fullmatch(r"\* (\w+)(?:, (extracted by \w+))?\s*", line)
        if match and match[1] in cells:
            if match[1] in found:
                fail(path, f"the cell {match[1]} is there twice")
            current = match[1]
            found[current] = match[2] or "schematic"
            parts[current] = []
        elif current and (sub := re.match(r"\.subckt\s+(\S+)", line, re.I)):
            parts[current].append(sub[1])
    if not found:
        fail(path, f"none of the cells {sorted(cells)} is in it")
    for cell, subckts in parts.items():
        if cell not in subckts:
            fail(path, f"the cell {cell}'s header is not followed by its .subckt")
    return found, {cell: [sub for sub in subs if sub != cell] for cell, subs in parts.items()}


def mark_of(kinds):
    """The mark of a figure from its run's cells: extracted, schematic, or schematic + extracted ..."""
    extracted = sorted(cell for cell, kind in kinds.items() if kind != "schematic")
    schematic = sorted(cell for cell, kind in kinds.items() if kind == "schematic")
    if not schematic:
        return "extracted"
    if not extracted:
        return "schematic"
    if extracted == ["rv_core"]:
        return "schematic + extracted core"
    return "schematic + extracted " + ", ".join(extracted)


def mark_figures(run, figures, cells):
    """Sets each measured figure's mark from the cells.spice of every run folder it came from, and
    returns {mark: (kinds, subcircuits)} for the datasheet's legend."""
    legend = {}
    for figure in figures:
        if not figure.measured:
            continue
        if figure.spec.bench in MODEL_BENCHES:
            figure.mark = "model"
            continue
        marks = set()
        for one in figure.values:
            path = run / "spec" / figure.spec.bench / folder_name(one.where) / "cells.spice"
            kinds, subs = read_cells(path, cells)
            if (one.netlist == "schematic") != ("schematic" in kinds.values()):
                fail(path, f"values.csv says netlist {one.netlist!r} for {figure.spec.name} at {one.where}, and the cells are {kinds}")
            marks.add(mark_of(kinds))
            legend.setdefault(mark_of(kinds), (kinds, subs))
        if len(marks) != 1:
            fail(run, f"row {figure.spec.name}: its runs simulated different netlists: {sorted(marks)}")
        figure.mark = marks.pop()
    return legend


def read_falls(run, figure):
    """The falling step's settling (settle_fall_ns, printed by the step bench; no row reads it) at each
    place of a settling row: [Value], each from the run.log of the run folder of the rising figure."""
    falls = []
    for one in figure.values:
        log = run / "spec" / figure.spec.bench / folder_name(one.where) / "run.log"
        said = re.findall(rf"(?m)^{FALL_NAME}\s*=\s*(\S+)\s*$", read_text(log, "ngspice log"))
        if len(said) != 1:
            fail(log, f"{len(said)} lines '{FALL_NAME} = number', not one")
        value = number(said[0], log, FALL_NAME)
        if value < 0:
            fail(log, f"{FALL_NAME} = {value:g} is no time after the falling edge")
        falls.append(Value(figure.spec.name, one.where, value, figure.spec.unit, one.netlist))
    return falls


def slowest(values, corner=None):
    """The longest of the falling edge's times (at one corner), ties to the first place in sorted order."""
    here = [one for one in values if corner is None or one.corner == corner]
    return min(here, key=lambda one: (-one.value, one.where)) if here else None


# ---- the run and its commit ----------------------------------------------------------------

@dataclasses.dataclass
class Run:
    folder: pathlib.Path
    command: str
    verdict: str  # "PASS", "OPEN", ... or "" for a `signoff sim` folder
    commit: str
    commit_note: str
    report: dict


def git(*args, root="."):
    done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
    return done.stdout


OUTPUTS = ("README.md", "docs/datasheet.md", "docs/loop_gain.png", "docs/step.png", "docs/offset_vs_code.png",
           "docs/trimmed_offset.png")


def head_commit(root="."):
    """(commit, dirty): HEAD, with -dirty when tracked files other than the datasheet's own outputs
    differ from it."""
    commit = git("rev-parse", "--short=12", "HEAD", root=root).strip()
    dirty = bool(git("status", "--porcelain", "--untracked-files=no", "--", ".",
                     *(f":(exclude){path}" for path in OUTPUTS), root=root).strip())
    return commit + "-dirty" * dirty, dirty


def read_run(folder, config_path, root="."):
    """The run's command, verdict and commit. A `signoff run` folder must hold report.json; a
    `signoff sim` folder (NAME.sim.BENCHES) holds none and is said to be no sign-off."""
    folder = pathlib.Path(folder)
    if not (folder / "spec").is_dir():
        fail(folder, "no spec/ folder: this is not a sign-off run's folder (run `signoff run` first)")
    commit, dirty = head_commit(root)
    said = ("the sign-off records no commit, so `make datasheet` recorded `git rev-parse HEAD` when it read the run"
            + ("; the worktree had uncommitted changes to tracked files (-dirty)" if dirty else "")
            + " (the datasheet's own outputs, the README among them, are not counted)")
    if ".sim." in folder.name:
        benches = " ".join(sorted(one.name for one in (folder / "spec").iterdir() if one.is_dir()))
        return Run(folder, f"signoff sim {config_path} {benches}", "", commit,
                   said + "; a `signoff sim` folder records neither its command line (the benches are those of its "
                   "folders) nor its inputs, so the run's files were not compared with the worktree's", {})
    report = read_json(folder / "report.json", "sign-off report")
    for key in ("verdict", "checks", "inputs"):
        if key not in report:
            fail(folder / "report.json", f"no {key!r}")
    if "spec" not in report["checks"] or "items" not in report["checks"]["spec"]:
        fail(folder / "report.json", "no spec check with its items")
    if recorded := report.get("commit"):
        return Run(folder, f"signoff run {config_path}", report["verdict"], str(recorded), "recorded by the sign-off", report)
    tracked = set(git("ls-files", root=root).splitlines())
    changed, built = [], []
    for name, digest in sorted(report["inputs"].items()):
        path = pathlib.Path(root) / name
        if os.path.normpath(name) not in tracked:
            built.append(name)
        elif not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        fail(folder / "report.json", f"the run read other versions of {', '.join(changed)} than the worktree holds: "
                                     "rerun the sign-off, or check out the commit that it ran")
    said += (f"; the run's {len(report['inputs']) - len(built)} committed input files equal the worktree's"
             + (f", and its built files ({', '.join(built)}) were not compared: a build's time stamps change them" if built else ""))
    return Run(folder, f"signoff run {config_path}", report["verdict"], commit, said, report)


# ---- the trim bench's codes ----------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class TrimRun:
    corner: str
    sample: int
    code: int
    vos_trim_uv: float  # left at 27 C and 1.8 V
    vos_uv: float  # at the corner's supply and temperature
    full_scale: bool
    vos_lp_uv: float = None  # the same in low-power mode, same code (None: the log has no such line)


def read_trim_runs(run, corners):
    """Each trim run's code and offsets from spec/trim/CORNER_sample_N/command.log."""
    found = []
    for log in sorted((run / "spec" / "trim").glob("*/command.log")):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", log.parent.name)
        if not match or match[1] not in corners:
            fail(log, "its folder is not CORNER_sample_N of a corner of the configuration")
        text = read_text(log, "trim bench log")
        got = {}
        for name in ("code", "vos_trim_uv", "vos_uv"):
            lines = re.findall(rf"(?m)^{name} = (\S+)$", text)
            if len(lines) != 1:
                fail(log, f"{len(lines)} lines '{name} = number', not one")
            got[name] = number(lines[0], log, name)
        lp = re.findall(r"(?m)^vos_lp_uv = (\S+)$", text)
        if len(lp) > 1:
            fail(log, f"{len(lp)} lines 'vos_lp_uv = number', not one")
        scale = re.findall(r"(?m)^\* full scale: (yes|no)$", text)
        if len(scale) != 1:
            fail(log, "no line '* full scale: yes|no'")
        code = got["code"]
        if code != int(code) or not 0 <= code <= 63:
            fail(log, f"code = {code:g} is not a 6-bit code")
        found.append(TrimRun(match[1], int(match[2]), int(code), got["vos_trim_uv"], got["vos_uv"], scale[0] == "yes",
                             number(lp[0], log, "vos_lp_uv") if lp else None))
    return found


def signed_code(code):
    sign, magnitude = trimproc.split(code)
    return ("+" if sign > 0 else "-") + str(magnitude)


# ---- curves' data --------------------------------------------------------------------------

def read_columns(path, names, least_rows):
    """A wrdata file with a header line of vector names: {name: [floats]}."""
    lines = read_text(path, "waveform").splitlines()
    header = lines[0].split()
    if header[1:] != list(names[1:]) or len(header) != len(names):
        fail(path, f"the header is {header}, not a scale and {list(names[1:])}")
    columns = [[] for _ in names]
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            fail(path, f"line {n} has {len(fields)} fields, not {len(names)}")
        for column, field in zip(columns, fields):
            column.append(number(field, f"{path} line {n}", "a field"))
    if len(columns[0]) < least_rows:
        fail(path, f"{len(columns[0])} lines of data, fewer than {least_rows}")
    if any(b <= a for a, b in zip(columns[0], columns[0][1:])):
        fail(path, "the scale does not rise")
    return dict(zip(names, columns))


def read_loop_gain(run, corner, cells):
    """The mid-code, 0.3 V loop gain into 30 pF: (frequency, |T| dB, phase deg, ugb MHz, pm deg, mark)."""
    folder = run / "spec" / "ac" / f"{corner}_cload_{CURVE_CLOAD}"
    mark = mark_of(read_cells(folder / "cells.spice", cells)[0])
    deck = read_text(folder / "run.sp", "deck")
    loads = re.findall(r"(?im)^\.param\s+cload\s*=\s*(\S+)\s*$", deck)
    if not loads or loads[-1].lower() != CURVE_CLOAD:
        fail(folder / "run.sp", f"the run's load is {loads[-1] if loads else 'not set'}, not {CURVE_CLOAD}F")
    log = read_text(folder / "run.log", "ngspice log")
    case = re.findall(r"(?m)^case 0 vin=0\.3: .*ugb (\S+) MHz, pm (\S+) deg", log)
    if len(case) != 1:
        fail(folder / "run.log", "no single line of the mid-code case at 0.3 V ('case 0 vin=0.3: ... ugb X MHz, pm Y deg')")
    data = read_columns(folder / "loopgain.dat", ("frequency", "tdb", "tph"), 50)
    return (data["frequency"], data["tdb"], data["tph"],
            number(case[0][0], folder / "run.log", "ugb"), number(case[0][1], folder / "run.log", "pm"), mark)


def read_step(run, corner, cells):
    """The follower step: (time, v(out), v(inp), mark)."""
    folder = run / "spec" / "step" / corner
    mark = mark_of(read_cells(folder / "cells.spice", cells)[0])
    data = read_columns(folder / "step.dat", ("time", "outw", "inpw"), 1000)
    return data["time"], data["outw"], data["inpw"], mark


# ---- the model's records -------------------------------------------------------------------

def need(record, key, path, kind=None):
    if key not in record:
        fail(path, f"no {key!r}")
    value = record[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            fail(path, f"{key!r} is {value!r}, not a finite number")
        return float(value)
    if kind and not isinstance(value, kind):
        fail(path, f"{key!r} is {type(value).__name__}, not {kind.__name__}")
    return value


def numbers(values, path, key, length=None):
    if not isinstance(values, list) or length is not None and len(values) != length:
        fail(path, f"{key!r} is not a list of {length} numbers")
    return [need({key: value}, key, path, float) for value in values]


def find_model_json(run):
    found = sorted(glob.glob(str(run / "spec" / "model" / "tt*" / "model.json")))
    if len(found) != 1:
        fail(run / "spec" / "model", f"{len(found)} files tt*/model.json, not one (the model bench at tt)")
    return pathlib.Path(found[0])


def read_model(path):
    """model.json of the model bench at tt, checked: 64 codes, their signed values, the two offset
    curves, the largest error and its code."""
    record = read_json(path, "model record")
    codes = need(record, "codes", path, list)
    if codes != list(range(64)):
        fail(path, "'codes' is not 0 .. 63")
    signed = need(record, "signed", path, list)
    if signed != [trimproc.signed_value(code) for code in codes]:
        fail(path, "'signed' is not the sign-magnitude value of each code (-31 .. +31)")
    transistor = numbers(record.get("transistor_uv"), path, "transistor_uv", 64)
    model = numbers(record.get("model_uv"), path, "model_uv", 64)
    err = need(record, "err_uv", path, float)
    worst_code = need(record, "worst_code", path, int)
    errors = [abs(t - m) for t, m in zip(transistor, model)]
    if abs(max(errors) - err) > 0.01 * max(1.0, err) or worst_code not in range(64) or errors[worst_code] != max(errors):
        fail(path, f"err_uv {err:g} at code {worst_code} is not the largest |transistor_uv - model_uv| "
                   f"({max(errors):g} at code {errors.index(max(errors))})")
    params = need(record, "params", path, dict)
    for key in ("vos0_uv", "gm1_us"):
        need(params, key, path, float)
    units = need(params, "i_unit_na", path, dict)
    for key in ("+", "-"):
        need(units, key, path, float)
    if need(record, "mark", path, str) != "model":
        fail(path, f"'mark' is {record['mark']!r}, not 'model'")
    lp = need(record, "low_power_prediction", path, dict)
    where = f"{path}, low_power_prediction"
    if need(lp, "code", where, int) not in range(64):
        fail(where, f"'code' {lp['code']} is not 0 .. 63")
    if need(lp, "signed", where, int) != trimproc.signed_value(lp["code"]):
        fail(where, f"'signed' {lp['signed']} is not the sign-magnitude value of code {lp['code']}")
    for key in ("vos_fs_uv", "vos_lp_pred_uv", "vos_lp_tran_uv", "lsb_ratio_model"):
        need(lp, key, where, float)
    for key in ("params_fs", "params_lp"):
        one = need(lp, key, where, dict)
        for name in ("vos0_uv", "gm1_us"):
            need(one, name, f"{where}, {key}", float)
    return record


def read_run_record(record, path):
    what = need(record, "run", path, dict)
    for key in ("command", "commit"):
        if not isinstance(what.get(key), str) or not what[key].strip():
            fail(path, f"'run' has no {key!r}")
    for key in ("what", "simulated", "extrapolated"):
        if not isinstance(record.get(key), str) or not record[key].strip():
            fail(path, f"no {key!r} text")
    return what


def read_trimmed_offset(path, corners):
    """trimmed_offset.json: a signed offset for each die at each corner, its worst and limit."""
    record = read_json(path, "trimmed-offset record")
    read_run_record(record, path)
    dice = need(record, "dice", path, int)
    if dice < 2:
        fail(path, f"'dice' is {dice}")
    got = need(record, "corners", path, dict)
    if missing := [name for name in corners if name not in got]:
        fail(path, f"no corner {missing}")
    if stray := [name for name in got if name not in corners]:
        fail(path, f"corners {stray} are none of the configuration's")
    for name, one in got.items():
        where = f"{path}, corner {name}"
        vos = numbers(one.get("vos_uv") if isinstance(one, dict) else None, where, "vos_uv", dice)
        worst_uv = need(one, "worst_uv", where, float)
        need(one, "limit_uv", where, float)
        need(one, "sigma_untrimmed_uv", where, float)
        check = need(one, "check_20_dice", where, dict)
        n = len(numbers(check.get("left_transistors_uv"), where, "left_transistors_uv"))
        numbers(check.get("left_model_uv"), where, "left_model_uv", n)
        for key in ("codes_transistors", "codes_model"):
            if not isinstance(check.get(key), list) or len(check[key]) != n:
                fail(where, f"check_20_dice has no {key!r} of {n} codes")
        if abs(max(map(abs, vos)) - worst_uv) > 0.01 * max(1.0, worst_uv):
            fail(where, f"worst_uv {worst_uv:g} is not the largest |vos_uv| ({max(map(abs, vos)):g})")
    if need(record, "mark", path, str) != "model":
        fail(path, f"'mark' is {record['mark']!r}, not 'model'")
    return record


def read_pm_vs_load(path, corners):
    """pm_vs_load.json: phase margin and UGB at each corner, temperature and load."""
    record = read_json(path, "phase-margin record")
    read_run_record(record, path)
    points = need(record, "points", path, list)
    if not points:
        fail(path, "'points' is empty")
    seen = set()
    for n, point in enumerate(points):
        where = f"{path}, point {n}"
        if not isinstance(point, dict):
            fail(where, "not an object")
        if need(point, "corner", where, str) not in corners:
            fail(where, f"corner {point['corner']!r} is none of the configuration's")
        key = (point["corner"], need(point, "temp", where, float), need(point, "cload_pf", where, float))
        if key in seen:
            fail(where, f"a second point at {key}")
        seen.add(key)
        need(point, "pm_deg", where, float)
        need(point, "ugb_mhz", where, float)
        if need(point, "mark", where, str) != "model":
            fail(where, f"'mark' is {point['mark']!r}, not 'model'")
    return record


# ---- the core's own run --------------------------------------------------------------------

def read_core(folder, config, root="."):
    """The drawn core's run: verdict, area, DRC, LVS and extraction items, its rows."""
    folder = pathlib.Path(folder)
    run = read_run(folder, config.path, root)
    checks = run.report["checks"]
    items = {}
    for name in ("drc", "lvs", "pex", "faults"):
        if name not in checks or not checks[name].get("items"):
            fail(folder / "report.json", f"no {name} check with items")
        items[name] = checks[name]
    area = run.report.get("figures", {}).get("rv_core.area_um2")
    if area is None:
        fail(folder / "report.json", "no figure rv_core.area_um2")
    figures = join_rows(config, read_table(folder / "spec" / "table.md"), read_values(folder / "spec" / "values.csv"),
                        folder / "spec", complete=True)
    for figure in figures:
        if figure.measured:
            if any(one.netlist != "layout" for one in figure.values):
                fail(folder / "spec" / "values.csv", f"row {figure.spec.name} is not on the extracted layout")
            figure.mark = "extracted"
    return run, items, number(area, folder / "report.json", "rv_core.area_um2"), figures


# ---- the project's own files ---------------------------------------------------------------

def read_pins(path, top):
    """[(pins, meaning)] from the pin table ip/ribvane.pins, checked against the ports of the top
    netlist's subcircuit ribvane. A meaning may run on over lines indented to its column."""
    text = read_text(path, "pin table")
    ports = re.search(r"(?im)^\.subckt\s+ribvane\s+(.*)$", read_text(top, "top netlist"))
    if not ports:
        fail(top, "no .subckt ribvane line")
    pins, described, column = [], [], None
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        more = re.match(r"(\s+)(\S.*)$", line)
        if more:
            if not pins or len(more[1]) != column:
                fail(path, f"a line that goes on with no pin above it, or off its column: {line!r}")
            # a line indented to the meaning's column goes on with the pin above
            pins[-1] = (pins[-1][0], f"{pins[-1][1]} {more[2].strip()}")
            continue
        match = re.match(r"(\S+(?:, \S+)*)\s{2,}(\S.*)$", line)
        if not match:
            fail(path, f"not a pin line: {line!r}")
        pins.append((match[1], match[2].strip()))
        column = match.start(2)
        for name in match[1].split(", "):
            if many := re.fullmatch(r"([A-Z]+)(\d+)\.\.(\d+)", name):
                step = 1 if int(many[3]) >= int(many[2]) else -1
                described += [f"{many[1]}{k}" for k in range(int(many[2]), int(many[3]) + step, step)]
            else:
                described.append(name)
    if sorted(described) != sorted(ports[1].split()):
        fail(path, f"the table describes {described}, and the subcircuit's ports are {ports[1].split()}")
    return pins


def trim_steps():
    """The numbered steps of the trim procedure, from ribvane/trim.py's docstring."""
    doc = trimproc.__doc__ or ""
    steps = re.findall(r"(?ms)^(\d)\. (.*?)(?=^\d\. |^\s*$)", doc)
    if [int(n) for n, _ in steps] != list(range(1, len(steps) + 1)) or len(steps) < 3:
        fail("ribvane/trim.py", "its docstring holds no numbered steps of the procedure")
    return [" ".join(text.split()) for _, text in steps]


def read_pending(path):
    """[(key, reason)] of signoff/pending; comments and blank lines are skipped."""
    rows = []
    for n, line in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            fail(path, f"line {n} gives no reason: {line!r}")
        rows.append((key, " ".join(reason.split())))
    return rows


def pending_reason(pending, config, row):
    """The reason of the pending row NAME:spec:ROW that covers this row, or ""."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatch(config.name, parts[0]) and parts[1] == "spec" and fnmatch.fnmatch(row, parts[2]):
            return reason
    return ""


# ---- curves --------------------------------------------------------------------------------

DPI = 80
COLOURS = {"tt": "#1f77b4", "ss": "#2ca02c", "ss_hot": "#d62728", "ff": "#9467bd"}


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def png(fig, title, description):
    """The figure as PNG bytes, its text chunks saying what made it and from which run."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={
        "Title": title, "Description": description, "Software": f"{COMMAND} ({GENERATOR}), matplotlib"})
    pyplot().close(fig)
    return buffer.getvalue()


def loop_gain_png(curves, description):
    plt = pyplot()
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.6), sharex=True)
    for corner, (freq, tdb, tph, ugb, pm, _) in curves.items():
        label = f"{corner}: UGB {ugb:.3g} MHz, PM {pm:.3g} deg"
        top.semilogx(freq, tdb, color=COLOURS.get(corner), label=label, lw=1.2)
        bottom.semilogx(freq, tph, color=COLOURS.get(corner), lw=1.2)
    top.axhline(0, color="k", lw=0.6)
    bottom.axhline(-180, color="k", lw=0.6)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8, loc="lower left")
    top.set_title("Loop gain of the follower, mid-code, INP = 0.3 V, 10 kOhm || 30 pF", fontsize=10)
    for axis in (top, bottom):
        axis.grid(True, which="major", lw=0.4)
    fig.tight_layout()
    return png(fig, "Ribvane loop gain", description)


def step_png(steps, settle, description):
    """steps: {corner: (t, out, inp, mark)}; settle: {corner: settle_ns figure}. The waveforms are
    interpolated onto a 2 ns grid around the rising edge at 40 us (decimated for the picture)."""
    import numpy as np
    plt = pyplot()
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.6))
    edge = 40e-6
    grid = np.linspace(edge - 0.1e-6, edge + 1.2e-6, 651)
    for corner, (t, out, inp, _) in steps.items():
        t, out = np.asarray(t), np.asarray(out)
        final = np.interp(49.99e-6, t, out)  # where the bench takes OUT's final value
        left.plot((grid - edge) * 1e9, np.interp(grid, t, out), color=COLOURS.get(corner), lw=1.0, label=f"OUT, {corner}")
        right.plot((grid - edge) * 1e9, (np.interp(grid, t, out) - final) * 1e3, color=COLOURS.get(corner), lw=1.0,
                   label=f"{corner}: settles in {settle[corner]:.3g} ns")
    t, _, inp, _ = next(iter(steps.values()))
    left.plot((grid - edge) * 1e9, np.interp(grid, np.asarray(t), np.asarray(inp)), color="0.5", lw=0.8, ls="--", label="INP")
    left.set_xlabel("time after the source's rising edge (ns)")
    left.set_ylabel("V")
    left.legend(fontsize=7, loc="lower right")
    left.set_title("Follower step 0.1 to 0.5 V, 10 kOhm || 30 pF", fontsize=9)
    for bound in (0.4, -0.4):
        right.axhline(bound, color="k", lw=0.6, ls=":")
    right.set_ylim(-2, 2)
    right.set_xlabel("time after the source's rising edge (ns)")
    right.set_ylabel("OUT - final value (mV)")
    right.legend(fontsize=7)
    right.set_title("Settling to 0.1 % of the step (0.4 mV)", fontsize=9)
    for axis in (left, right):
        axis.grid(True, lw=0.4)
    fig.tight_layout()
    return png(fig, "Ribvane follower step", description)


def offset_png(model, limit_uv, description):
    plt = pyplot()
    positions = [trimproc.position(code) for code in model["codes"]]
    order = sorted(range(64), key=positions.__getitem__)
    x = [positions[i] for i in order]
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(x, [model["transistor_uv"][i] for i in order], "o", ms=3, label="transistors (model bench, tt)")
    top.plot(x, [model["model_uv"][i] for i in order], "-", lw=1.2, label="model")
    top.set_ylabel("OUT - INP (uV)")
    top.legend(fontsize=8)
    top.set_title("Offset against trim code, at tt", fontsize=10)
    bottom.plot(x, [model["model_uv"][i] - model["transistor_uv"][i] for i in order], "-o", ms=2, lw=0.8)
    for bound in (limit_uv, -limit_uv):
        bottom.axhline(bound, color="k", lw=0.6, ls=":")
    bottom.set_ylabel("model - transistors (uV)")
    ticks = [0, 7, 15, 23, 32, 40, 48, 56, 63]  # -31 .. -8, then +0 .. +31 (-0 sits beside +0)
    bottom.set_xticks(ticks, [signed_code(trimproc.code_at(p)) for p in ticks])
    bottom.set_xlabel("trim code in signed order")
    for axis in (top, bottom):
        axis.grid(True, lw=0.4)
    fig.tight_layout()
    return png(fig, "Ribvane offset against trim code", description)


def histogram_png(record, description):
    plt = pyplot()
    corners = list(record["corners"])
    fig, axes = plt.subplots(2, 2, figsize=(7.5, 5.0))
    for axis, corner in zip(axes.flat, corners):
        one = record["corners"][corner]
        axis.hist(one["vos_uv"], bins=40, color=COLOURS.get(corner, "0.4"))
        for bound in (one["limit_uv"], -one["limit_uv"]):
            axis.axvline(bound, color="k", lw=0.8, ls=":")
        axis.set_title(f"{corner}: worst {one['worst_uv']:.3g} uV, limit {one['limit_uv']:g} uV", fontsize=9)
        axis.set_xlabel("offset after trim (uV)", fontsize=8)
        axis.tick_params(labelsize=7)
    for axis in list(axes.flat)[len(corners):]:
        axis.set_visible(False)
    fig.suptitle(f"Trimmed offset of {record['dice']} dice (model)", fontsize=10)
    fig.tight_layout()
    return png(fig, "Ribvane trimmed offset", description)


# ---- the datasheet -------------------------------------------------------------------------

def table(header, rows):
    lines = ["| " + " | ".join(cell.replace("|", r"\|") for cell in header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def figure_text(figure, value, corner=None):
    """A value with its unit, where it was taken, and of how many values it is the worst (all of the
    row's, or those at one corner)."""
    return value_text(value, figure.spec.unit, figure.values, corner)


def value_text(value, unit, values, corner=None):
    if value is None:
        return "not run"
    among = len([one for one in values if corner is None or one.corner == corner])
    return f"{fmt(value.value)} {unit} ({value.where}" + f"; worst of {among}" * (among > 1) + ")"


def status_text(figure):
    word = figure.status.replace(" on the schematic", "").replace(" (stretch)", "")
    return word + (" (pending)" if figure.pending else "")


def corners_text(config):
    res = {"high": "high", "low": "low"}
    return table(["Corner", "Transistors", "VDD (V)", "Temperature (C)", "Resistors and MIM"],
                 [[c["name"], c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
                   res.get(c.get("res"), "typical") if c.get("res") == c.get("cap") else f"res {c.get('res', 'typical')}, cap {c.get('cap', 'typical')}"]
                  for c in config.corners])


@dataclasses.dataclass
class Sources:
    """Everything that the datasheet reads, read and checked."""
    config: Config
    run: Run
    figures: list
    legend: dict
    core_config: Config
    core_run: Run
    core_items: dict
    core_area: float
    core_figures: list
    pins: list
    pending: list
    steps: list
    trim_runs: list
    loop: dict
    step: dict
    model: dict
    model_path: pathlib.Path
    trimmed: dict
    trimmed_path: pathlib.Path
    pm: dict
    pm_path: pathlib.Path
    lines: list  # [(full speed, low power)], twin_lines
    falls: dict  # {settling row: [Value]}, the falling edge's settling at each of its places


def read_sources(run_folder, core_folder, records, root=".", config_path="signoff/ribvane.toml",
                 core_config_path="signoff/rv_core.toml"):
    root = pathlib.Path(root)
    run_folder, core_folder, records = pathlib.Path(run_folder), pathlib.Path(core_folder), pathlib.Path(records)
    config = read_config(root / config_path, root)
    config.path = pathlib.Path(config_path)
    run = read_run(run_folder, config_path, root)
    complete = bool(run.verdict)
    figures = join_rows(config, read_table(run_folder / "spec" / "table.md"), read_values(run_folder / "spec" / "values.csv"),
                        run_folder / "spec", complete)
    if complete:
        items = {item.get("name") for item in run.report["checks"]["spec"]["items"]}
        if missing := [f.spec.name for f in figures if not f.spec.stretch and f.spec.name not in items
                       and f"{f.spec.name}/schematic" not in items]:
            fail(run_folder / "report.json", f"the spec check has no item for the rows {missing}")
    cells = set(read_config_cells(root / config_path))
    legend = mark_figures(run_folder, figures, cells)
    pending = read_pending(root / "signoff" / "pending")
    for figure in figures:
        figure.pending = pending_reason(pending, config, figure.spec.name)
    names = {figure.spec.name for figure in figures}
    if missing := [name for name in POWER_ROWS + TRIM_ROWS if name not in names]:
        fail(config.path, f"no rows {missing}")
    lines = twin_lines(figures, config.path)
    falls = {f.spec.name: read_falls(run_folder, f) for f in figures if f.spec.figure == SETTLE_FIGURE and f.measured}
    corners = [corner["name"] for corner in config.corners]
    reach = ({corner["vdd"] for corner in config.corners}, {corner["temp"] for corner in config.corners})
    if (min(reach[0]), max(reach[0])) != SUPPLY_V or (min(reach[1]), max(reach[1])) != TEMP_C:
        fail(config.path, f"the corners span {min(reach[0]):g} to {max(reach[0]):g} V and {min(reach[1]):g} to "
                          f"{max(reach[1]):g} C, not the specification's {SUPPLY_V} V and {TEMP_C} C")
    for corner in CURVE_CORNERS:
        if corner not in corners:
            fail(config.path, f"no corner {corner} for the curves")
    core_config = read_config(root / core_config_path, root)
    core_config.path = pathlib.Path(core_config_path)
    core_run, core_items, core_area, core_figures = read_core(core_folder, core_config, root)
    trim_runs = read_trim_runs(run_folder, corners)
    check_trim_runs(trim_runs, figures, run_folder)
    model_path = find_model_json(run_folder)
    model = read_model(model_path)
    agreement = next((f for f in figures if f.spec.bench in MODEL_BENCHES and f.measured), None)
    if agreement and abs(agreement.worst.value - model["err_uv"]) > max(0.05, 2e-3 * abs(model["err_uv"])):
        fail(model_path, f"err_uv {model['err_uv']:g} is not the sign-off's {agreement.spec.name} figure {agreement.worst.value:g}")
    trimmed_path, pm_path = records / "trimmed_offset.json", records / "pm_vs_load.json"
    trimmed = read_trimmed_offset(trimmed_path, corners)
    bars = {f.spec.name: f.spec.max for f in figures if f.spec.name in TRIM_ROWS}
    for corner, one in trimmed["corners"].items():
        bar = min(bars.values()) if corner == TYPICAL else bars["offset_trimmed_corners"]
        if one["limit_uv"] != bar:
            fail(trimmed_path, f"corner {corner}: limit_uv {one['limit_uv']:g} is not the configuration's {bar:g}")
    return Sources(
        config, run, figures, legend, core_config, core_run, core_items, core_area, core_figures,
        read_pins(root / "ip" / "ribvane.pins", root / "ip" / "ribvane.sp"), pending, trim_steps(), trim_runs,
        {corner: read_loop_gain(run_folder, corner, cells) for corner in CURVE_CORNERS},
        {corner: read_step(run_folder, corner, cells) for corner in CURVE_CORNERS},
        model, model_path, trimmed, trimmed_path, read_pm_vs_load(pm_path, corners), pm_path, lines, falls)


def read_config_cells(path):
    try:
        data = tomllib.loads(read_text(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        fail(path, f"not TOML: {error}")
    cells = data.get("library", {}).get("cells")
    if not cells:
        fail(path, "no [library] cells")
    return cells


def check_trim_runs(trim_runs, figures, where):
    """Each trim run's offset is the sign-off's figure at that place; every place has its run; each
    low-power offset (vos_lp_uv) is that of the run at its place."""
    figure = next(f for f in figures if f.spec.name == "offset_trimmed_corners")
    got = {f"{r.corner} sample {r.sample}": r for r in trim_runs}
    # the low-power offsets come from the same runs (vos_lp_uv)
    for one in (one for f in figures if f.spec.name in LP_TRIM_ROWS for one in f.values):
        run = got.get(one.where)
        if run is None or run.vos_lp_uv is None:
            fail(where / "trim", f"values.csv gives vos_lp_uv {one.value} at {one.where}, and no trim run's command.log there does")
        if abs(run.vos_lp_uv - one.value) > 0.01:
            fail(where / "trim", f"at {one.where} command.log gives vos_lp_uv {run.vos_lp_uv} and values.csv {one.value}")
    if not figure.measured:
        if trim_runs:
            fail(where, "trim runs without a figure of offset_trimmed_corners")
        return
    wanted = {one.where: one.value for f in figures if f.spec.name in TRIM_ROWS for one in f.values}
    if set(wanted) != set(got):
        fail(where / "trim", f"the trim runs are {sorted(got)}, and the figures are at {sorted(wanted)}")
    for place, value in wanted.items():
        if abs(got[place].vos_uv - value) > 0.01:
            fail(where / "trim", f"at {place} command.log gives vos_uv {got[place].vos_uv} and values.csv {value}")


def runs_table(sources):
    rows = [["R1", f"`{sources.run.command}`", sources.run.commit,
             f"SIGNOFF {sources.run.verdict}" if sources.run.verdict else "no verdict: not a sign-off", sources.run.commit_note],
            ["R2", f"`{sources.core_run.command}`", sources.core_run.commit, f"SIGNOFF {sources.core_run.verdict}", sources.core_run.commit_note]]
    for n, (path, record) in enumerate(((sources.trimmed_path, sources.trimmed), (sources.pm_path, sources.pm)), start=3):
        rows.append([f"R{n}", f"`{record['run']['command']}`", record["run"]["commit"], "record of the model",
                     f"as recorded in {path}"])
    return table(["Run", "Command", "Commit", "Verdict", "Commit taken from"], rows)


def mark_words(kinds, subs):
    """What a mark means, from one run's cells: 'rv_bias and rv_input (with rv_trimdac) as schematics and rv_core
    extracted by Magic'."""
    def name(cell):
        return cell + (f" (with {', '.join(subs[cell])})" if subs.get(cell) else "")
    def listed(words):
        return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]
    plain = [name(cell) for cell, kind in sorted(kinds.items()) if kind == "schematic"]
    drawn = [f"{name(cell)} {kind}" for cell, kind in sorted(kinds.items()) if kind != "schematic"]
    parts = ([listed(plain) + (" as schematics" if len(plain) > 1 else " as a schematic")] if plain else []) + drawn
    return listed(parts)


def legend_text(legend):
    lines = []
    for mark, (kinds, subs) in sorted(legend.items()):
        lines.append(f"- **{mark}**: the whole buffer in transistors in ngspice, {mark_words(kinds, subs)}.")
    lines.append("- **model**: a figure of the offset-versus-code and small-signal model (`ribvane/model.py`), "
                 "whose parameters come from block simulations at the same corner.")
    return "\n".join(lines)


def write_datasheet(sources, names):
    s = sources
    run = s.run
    r1 = f"R1 ({run.commit})"
    out = [
        "# Ribvane datasheet",
        "",
        f"Generated by `{COMMAND}` ({GENERATOR}) from the run in {run.folder}; do not edit by hand. "
        f"Every figure names its run (below), its corner and the conditions there. The sign-off's own words "
        f"'on the schematic' mean that some block of the buffer is not drawn; the mark of each figure says "
        f"which blocks are schematics and which are extracted.",
        "",
    ]
    if not run.verdict:
        out += [f"**Not a sign-off**: R1 is a `signoff sim` run; rows that it did not run are marked 'not in this run'.", ""]
    out += [runs_table(s), "", "Marks:", "", legend_text(s.legend), "",
            "## Pins", "", "From the pin table of the macro `ribvane` (ip/ribvane.pins), checked against its netlist's ports.", "",
            table(["Pin", "Meaning"], s.pins), "",
            "## Operating conditions", "",
            f"From the specification (Ribvane: specification, sections The product and How the rows are read): "
            f"supply {SUPPLY_V[0]:g} to {SUPPLY_V[1]:g} V; temperature {TEMP_C[0]:g} to {TEMP_C[1]:g} C; input "
            f"(INP) {INPUT_V[0]:g} to {INPUT_V[1]:g} V; load {LOAD}. The rows are run at the corners of the locked "
            f"limits (signoff/ribvane.limits.toml), each row at those that it names:", "", corners_text(s.config), "",
            "## Specification table", "",
            f"Every row of the sign-off configuration ({s.config.path}), from R1, the two power modes side by side: "
            f"the first columns hold the full-speed row (LP = 0), the LP = 1 columns its low-power twin (the row "
            f"lp_NAME with the same figure, run with LP = 1). A row of one mode only fills that mode's columns; the "
            f"rows of the change of mode, which switch LP while the buffer runs, fill the first ones. 'Typical' is "
            f"the row's figure at tt (the worst at tt where the row has several conditions or seeds there); 'Worst' "
            f"is over every corner, condition and seed that the row runs. A row in signoff/pending says '(pending)'. "
            f"Beside the settling rows, the falling step's settling ({FALL_NAME}, which the step bench prints in the "
            f"same runs and no row reads).", ""]
    rows = []
    for full, low in s.lines:
        first = full or low
        kind = " / ".join(dict.fromkeys("stretch" if f.spec.stretch else "binding" for f in (full, low) if f))
        rows.append(side_by_side(first.spec.label, kind, spec_cells(full), spec_cells(low)))
        if first.spec.figure == SETTLE_FIGURE:
            rows.append(side_by_side(FALL_LABEL, "no row", fall_cells(full, s.falls), fall_cells(low, s.falls)))
    out += [table(["Row", "Limit", "Typical (tt)", "Worst (where)", "Status", "Row kind", "Mark", "Run, bench",
                   "LP = 1: Limit", "LP = 1: Typical (tt)", "LP = 1: Worst (where)", "LP = 1: Status", "LP = 1: Mark",
                   "LP = 1: Run, bench"], rows), ""]
    corners = [c["name"] for c in s.config.corners]
    twins = {full.spec.name: low for full, low in s.lines if full and low}
    out += ["## Power-down and start-up", "",
            f"The worst figure at each corner (R1, {', '.join(corners)}): the reference's start-up after the supply "
            f"ramps, after the release of PD and after a PD pulse while running, the supply current and the current into "
            f"OUT with PD = 1, and the trim's own wake-up; each at full speed (LP = 0) and, below it, in low-power mode "
            f"(LP = 1) where the row has a twin. The wake-up glitch rows are measured after a 10 us supply ramp and after "
            f"a PD release. With slower supply ramps (100 us), OUT rises well above its level at ss while the supply "
            f"passes about 1.1 V, which fails the wake-up glitch row.", ""]
    power = []
    for name in POWER_ROWS:
        for f in (next(f for f in s.figures if f.spec.name == name), twins.get(name)):
            if f is None:
                continue
            cells = [f.spec.label, f"LP = {f.spec.lp:g}", f.spec.limit_text]
            for corner in corners:
                one = f.at(corner)
                cells.append(fmt(one.value) + (f" ({one.condition})" if one and one.condition else "") if one else "not run")
            power.append(cells + [f.mark or status_text(f)])
    out += [table(["Row", "Mode", "Limit", *corners, "Mark"], power), ""]
    out += ["## Loop gain and step", "",
            f"![Loop gain at tt, ss_hot and ff]({names['loop']})", "",
            f"Loop gain T of the follower at mid-code, INP = 0.3 V, 10 kOhm || 30 pF, at {', '.join(CURVE_CORNERS)}: "
            f"bench ac (R1, `{run.command}`, commit {run.commit}, run folders spec/ac/CORNER_cload_30p), "
            f"{curve_marks(s.loop)}. UGB and PM in the legend are the bench's own figures for that case.", "",
            f"![Follower step]({names['step']})", "",
            f"Follower step of the source from 0.1 to 0.5 V and back, 10 kOhm || 30 pF, at {', '.join(CURVE_CORNERS)}: "
            f"bench step (R1, commit {run.commit}, run folders spec/step/CORNER), {curve_marks(s.step)}; the settling "
            f"times are the sign-off's figures of the row settling.", ""]
    out += settling_section(s, corners)
    out += trim_section(s)
    out += model_section(s, names)
    out += core_section(s, names)
    out += ["## Logic", "",
            "Ribvane has no logic: the six trim bits, PD and LP are pins, so there is no logic bench, no OpenROAD flow "
            "and no logic fault.", "",
            "## Open items", "",
            "Quoted from signoff/pending (key, then reason), as they stood when this datasheet was generated:", ""]
    out += [f"- `{key}`: {reason}" for key, reason in s.pending] or ["- none"]
    return "\n".join(out) + "\n"


def spec_cells(f):
    """One mode's cells of a line of the specification table: limit, typical, worst, status, mark, run."""
    if f is None:
        return ["no row", "", "", "", "", ""]
    return [f.spec.limit_text, figure_text(f, f.at(TYPICAL), TYPICAL) if f.measured else "",
            figure_text(f, f.worst) if f.measured else "", status_text(f), f.mark or "",
            f"R1, {f.spec.bench}" if f.measured else ""]


def fall_cells(f, falls):
    """The same cells for the falling edge of a settling row's runs."""
    if f is None:
        return ["no row", "", "", "", "", ""]
    values = falls.get(f.spec.name)
    if not values:
        return ["no row", "", "", "not in this run" if f.status == "not in this run" else "not measured", "", ""]
    return ["no row", value_text(slowest(values, TYPICAL), f.spec.unit, values, TYPICAL),
            value_text(slowest(values), f.spec.unit, values), "printed by the bench", f.mark, f"R1, {f.spec.bench}"]


def side_by_side(label, kind, first, low):
    """A line of the specification table: the first side's cells with the row kind among them, then LP = 1's."""
    return [label, *first[:4], kind, *first[4:], *low]


def settling_section(s, corners):
    """The step's settling at each corner, rising and falling edge, in both modes."""
    twins = {full.spec.name: low for full, low in s.lines if full and low}
    rising = [f for f in s.figures if f.spec.figure == SETTLE_FIGURE and not f.spec.name.startswith(LP_PREFIX)]
    pairs = [(f, twins.get(f.spec.name)) for f in rising]
    if not pairs:
        return []
    header, rows = ["Corner"], []
    for full, low in pairs:
        for f in (full, low):
            if f is not None:
                header += [f"LP = {f.spec.lp:g}: rising ({f.spec.unit})", f"LP = {f.spec.lp:g}: falling ({f.spec.unit})"]
    for corner in corners:
        cells = [corner]
        for full, low in pairs:
            for f in (full, low):
                if f is None:
                    continue
                for one in (f.at(corner), slowest(s.falls.get(f.spec.name, []), corner)):
                    cells.append(fmt(one.value) + (f" ({one.condition})" if one.condition else "") if one else "not run")
        rows.append(cells)
    names = " and ".join(f.spec.name for pair in pairs for f in pair if f)
    return [f"The follower step's settling at each corner, the worst there (R1, bench step, the run folders of the "
            f"rows {names}): the rising edge is the row's figure, the falling edge the bench's {FALL_NAME} from "
            f"the same run's run.log; at full speed (LP = 0) and in low-power mode (LP = 1).", "",
            table(header, rows), ""]


def curve_marks(curves):
    marks = {corner: curve[-1] for corner, curve in curves.items()}
    if len(set(marks.values())) == 1:
        return next(iter(marks.values()))
    return "; ".join(f"{corner}: {mark}" for corner, mark in marks.items())


def trim_section(s):
    out = ["## Trim", "",
           "The tester's one-point trim (`ribvane/trim.py`, product code): the buffer closed as a follower at 0.3 V "
           "into 10 kOhm at 27 C and 1.8 V; the code is 6-bit sign-magnitude (TRIM5 = 1 raises OUT, 100000 is "
           "mid-code). Its steps:", ""]
    out += [f"{n}. {step}" for n, step in enumerate(s.steps, start=1)]
    corners = [c["name"] for c in s.config.corners]
    if not s.trim_runs:
        return out + ["", "The trim bench did not run in R1: no codes.", ""]
    samples = sorted({r.sample for r in s.trim_runs})
    present = [c for c in corners if any(r.corner == c for r in s.trim_runs)]
    by = {(r.corner, r.sample): r for r in s.trim_runs}
    low = any(r.vos_lp_uv is not None for r in s.trim_runs)  # the bench prints the low-power offset too
    words = ("code", "left at 27 C, 1.8 V (uV)", "at the corner (uV)") + ("at the corner, LP = 1 (uV)",) * low
    rows = []
    for sample in samples:
        cells = [str(sample)]
        for corner in present:
            r = by.get((corner, sample))
            if r is None:
                cells += ["not run"] * len(words)
                continue
            cells += [signed_code(r.code) + " (full scale)" * r.full_scale, f"{r.vos_trim_uv:.1f}", f"{r.vos_uv:.1f}"]
            cells += [f"{r.vos_lp_uv:.1f}" if r.vos_lp_uv is not None else "not printed"] * low
        rows.append(cells)
    header = ["Seed"] + [f"{c}: {w}" for c in present for w in words]
    out += ["", f"Codes that the trim bench recorded (R1, bench trim, one die a seed; each corner's process trimmed at "
                f"27 C and 1.8 V at full speed, then measured at the corner's supply and temperature with the same code"
                + (", at full speed and in low-power mode (LP = 1, no second trim)" if low else "")
                + "; offsets are |OUT - INP|):", "", table(header, rows), ""]
    return out


def low_power_paragraph(lp):
    """The model bench's prediction of the low-power offset from the full-speed code, as it printed it."""
    fs, low = lp["params_fs"], lp["params_lp"]
    return (f"Low-power mode with the full-speed code (the same run and bench): the bench fits the law again "
            f"from block simulations at LP = 1 (Vos0 {fmt(low['vos0_uv'])} uV, gm1 {fmt(low['gm1_us'])} uS against "
            f"{fmt(fs['gm1_us'])} uS at full speed), trims the die that the law describes on the full-speed law "
            f"(code {signed_code(lp['code'])}, {fmt(lp['vos_fs_uv'])} uV left) and predicts its low-power offset at that "
            f"code: {fmt(lp['vos_lp_pred_uv'])} uV by the law, {fmt(lp['vos_lp_tran_uv'])} uV by the transistors; the "
            f"law's LSB in low-power mode over its LSB at full speed is {lp['lsb_ratio_model']:.4f}. Each mode's Vos0 is "
            f"the transistors' own offset at mid-code, so at mid-code the law and the transistors agree by construction; "
            f"this die has no mismatch of its own, so the prediction is tested here only where its code lands. Away from "
            f"mid-code the low-power offset follows the LSB ratio: the dice of the trim bench, each with its own mismatch "
            f"and code, are in the trim table above (its LP = 1 columns, transistors). Mark: model.")


def model_section(s, names):
    m, t, p = s.model, s.trimmed, s.pm
    params = m["params"]
    limit = next(f.spec.max for f in s.figures if f.spec.bench in MODEL_BENCHES)
    out = ["## Offset model and its records", "",
           f"The model bench at tt (R1, bench model, {s.model_path}): the model's offset against the transistors' over all "
           f"64 codes differs by {fmt(m['err_uv'])} uV at most, at code {signed_code(m['worst_code'])} (limit {limit:g} uV). "
           f"Its parameters from the block simulations at tt: Vos0 {fmt(params['vos0_uv'])} uV, gm1 {fmt(params['gm1_us'])} uS, "
           f"unit current {fmt(params['i_unit_na']['+'])} nA (to A, TRIM5 = 1) and {fmt(params['i_unit_na']['-'])} nA "
           f"(to D3, TRIM5 = 0). Mark: model (against transistors: the same netlist as the other figures of R1).", "",
           low_power_paragraph(m["low_power_prediction"]), "",
           f"![Offset against trim code]({names['offset']})", ""]
    for n, (record, path, title) in enumerate(((t, s.trimmed_path, "Trimmed offset over many dice"),
                                                (p, s.pm_path, "Phase margin against load and temperature")), start=3):
        out += [f"### {title} (model)", "", f"From {path} (R{n}: `{record['run']['command']}`, commit {record['run']['commit']}).", "",
                f"- What: {record['what']}", f"- Simulated: {record['simulated']}", f"- Extrapolated: {record['extrapolated']}", ""]
        if record is t:
            rows = []
            for c, one in t["corners"].items():
                chk = one["check_20_dice"]
                same = sum(a == b for a, b in zip(chk["codes_model"], chk["codes_transistors"]))
                gap = max(abs(a - b) for a, b in zip(chk["left_model_uv"], chk["left_transistors_uv"]))
                rows.append([c, fmt(one["sigma_untrimmed_uv"]), fmt(one["worst_uv"]), f"{one['limit_uv']:g}",
                             "met" if one["worst_uv"] <= one["limit_uv"] else "missed",
                             f"{same} of {len(chk['codes_model'])}", fmt(gap)])
            out += [f"{t['dice']} dice a corner (mark: model). The check beside them: the same law applied to the "
                    f"measured dice of the sign-off's trim bench, against the transistors' codes and offset left.", "",
                    table(["Corner", "Untrimmed sigma, measured (uV)", "Worst |offset| after trim (uV)", "Limit (uV)",
                           "Status", "Codes equal (measured dice)", "Largest |model - transistors| of the offset left (uV)"],
                          rows), "",
                    f"![Trimmed-offset histogram]({names['histogram']})", ""]
        else:
            loads = [load for load in sorted({point["cload_pf"] for point in p["points"]}) if load % 10 == 0]
            places = list(dict.fromkeys((point["corner"], point["temp"]) for point in p["points"]))
            at = {(point["corner"], point["temp"], point["cload_pf"]): point for point in p["points"]}
            rows = [[corner, f"{temp:g}"] + [f"{fmt(at[(corner, temp, load)]['pm_deg'], 3)} / {fmt(at[(corner, temp, load)]['ugb_mhz'], 3)}"
                                              if (corner, temp, load) in at else "not in the record" for load in loads]
                    for corner, temp in places]
            out += ["Phase margin (deg) / UGB (MHz) at every 10 pF of the record (its points run in 1 pF steps), "
                    "each point marked model:", "",
                    table(["Corner", "Temperature (C)", *[f"{load:g} pF" for load in loads]], rows), ""]
    return out


def core_section(s, names):
    items = s.core_items
    out = ["## Drawn core", "",
           f"rv_core (the class-AB bias, the output stage and the compensation network with its replica) is drawn by "
           f"layout/rv_core.py. Its own run (R2, `{s.core_run.command}`, commit {s.core_run.commit}): SIGNOFF "
           f"{s.core_run.verdict}; area {s.core_area:.0f} um2 (bounding box).", ""]
    rows = [[name.upper() if name != "faults" else "planted layout fault", item.get("name", ""), item.get("status", ""), item.get("text", "")]
            for name in ("drc", "lvs", "pex", "faults") for item in items[name]["items"]]
    out += [table(["Check", "Item", "Status", "What the sign-off says"], rows), ""]
    rows = [[f.spec.label, f.spec.limit_text, figure_text(f, f.at(TYPICAL), TYPICAL), figure_text(f, f.worst), status_text(f), f.mark]
            for f in s.core_figures]
    out += [table(["Row", "Limit", "Typical (tt)", "Worst (where)", "Status", "Mark"], rows), "",
            f"![Layout of rv_core]({names['layout']})", "",
            "The layout's picture is written by `make layout-png` (layout/rv_core_png.py) from the GDS of layout/rv_core.py; it names no commit, so the same GDS gives the same picture.", ""]
    return out


def write_readme(sources, text):
    """The README with its generated results section replaced."""
    s = sources
    if text.count(README_BEGIN) != 1 or text.count(README_END) != 1 or text.index(README_BEGIN) > text.index(README_END):
        fail("README.md", "no single pair of the markers of the generated results section")
    def cells(f):
        if f is None:
            return ["no row", "", "", ""]
        return [f.spec.limit_text, figure_text(f, f.worst) if f.measured else "", status_text(f), f.mark]
    rows = []
    for full, low in s.lines:
        first = full or low
        stretch = any(f.spec.stretch for f in (full, low) if f)
        rows.append([first.spec.label + (" (stretch)" if stretch else ""), *cells(full), *cells(low), first.spec.bench])
    for f in s.core_figures:
        rows.append([f.spec.label + f" ({s.core_config.path})", *cells(f), *cells(None), f.spec.bench])
    lines = [README_BEGIN, "",
             f"Each figure is the worst over the corners, conditions and seeds of its row, from `{s.run.command}` at commit "
             f"{s.run.commit} ({'SIGNOFF ' + s.run.verdict if s.run.verdict else 'not a sign-off'}), and the core's row from "
             f"`{s.core_run.command}` at commit {s.core_run.commit}. Marks: "
             + "".join(f"'{mark}' is the whole buffer with {mark_words(*what)}; " for mark, what in sorted(s.legend.items()))
             + "'extracted' is the drawn core alone, from its extracted netlist; 'model' is a figure of the offset-versus-code "
             "model. The LP = 1 columns hold the low-power twin of each full-speed row (the row lp_NAME with the same "
             "figure, run with LP = 1); a row of one mode only fills that mode's columns, and the rows of the change of "
             "mode, which switch LP while the buffer runs, fill the first ones. The datasheet (Ribvane datasheet, sections "
             "Specification table, Power-down and start-up, and Loop gain and step) gives the typical figures, each corner, "
             "the falling step's settling and the curves.", "",
             table(["Row", "Limit", "Worst figure (where)", "Status", "Mark", "LP = 1: Limit", "LP = 1: Worst figure (where)",
                    "LP = 1: Status", "LP = 1: Mark", "Bench"], rows), "", README_END]
    return text[:text.index(README_BEGIN)] + "\n".join(lines) + text[text.index(README_END) + len(README_END):]


def generate(run_folder, core_folder, records, out, readme, root="."):
    """Reads every source, then writes the datasheet, its PNGs and the README's section."""
    sources = read_sources(run_folder, core_folder, records, root)
    out = pathlib.Path(out)
    readme = pathlib.Path(readme)
    layout = pathlib.Path(root) / LAYOUT_PNG
    if not layout.is_file():
        fail(layout, "no picture of the core's layout (make layout-png writes it)")
    names = {"loop": "loop_gain.png", "step": "step.png", "offset": "offset_vs_code.png",
             "histogram": "trimmed_offset.png", "layout": os.path.relpath(layout, out)}
    run = sources.run
    said = f"Generated by {COMMAND} ({GENERATOR}) from {run.folder}: {run.command}, commit {run.commit}"
    settling = next(f for f in sources.figures if f.spec.name == "settling")
    settle = {corner: settling.at(corner) for corner in CURVE_CORNERS}
    if missing := [corner for corner, value in settle.items() if value is None]:
        fail(run.folder / "spec" / "values.csv", f"no figure of the row settling at {missing}")
    pictures = {
        names["loop"]: loop_gain_png(sources.loop, f"{said}; bench ac at {', '.join(CURVE_CORNERS)}, cload 30p, mid-code, 0.3 V"),
        names["step"]: step_png(sources.step, {corner: value.value for corner, value in settle.items()},
                                f"{said}; bench step at {', '.join(CURVE_CORNERS)}"),
        names["offset"]: offset_png(sources.model, next(f.spec.max for f in sources.figures if f.spec.bench in MODEL_BENCHES),
                                    f"{said}; {sources.model_path}"),
        names["histogram"]: histogram_png(sources.trimmed, f"Generated by {COMMAND} ({GENERATOR}) from {sources.trimmed_path}: "
                                                           f"{sources.trimmed['run']['command']}, commit {sources.trimmed['run']['commit']}"),
    }
    sheet = write_datasheet(sources, names)
    new_readme = write_readme(sources, read_text(readme, "README"))
    out.mkdir(parents=True, exist_ok=True)
    for name, data in pictures.items():
        (out / name).write_bytes(data)
    (out / "datasheet.md").write_text(sheet)
    readme.write_text(new_readme)
    return [out / "datasheet.md", *(out / name for name in pictures), readme]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="?", default="build/signoff/ribvane", help="the buffer's sign-off folder")
    parser.add_argument("--core", default="build/signoff/rv_core", help="the drawn core's sign-off folder")
    parser.add_argument("--records", default="build/records", help="folder of trimmed_offset.json and pm_vs_load.json")
    parser.add_argument("--out", default="docs", help="folder of datasheet.md and its PNGs")
    parser.add_argument("--readme", default="README.md", help="README whose generated section is rewritten")
    args = parser.parse_args(argv)
    try:
        written = generate(args.run, args.core, args.records, args.out, args.readme)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
