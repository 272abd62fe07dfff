"""Tests of the datasheet's generator (ribvane/datasheet.py): its readers on small known tables and
records in tests/cases/datasheet, a missing or garbled input of each kind, the worst figure with
unequal values in both orders, and a whole datasheet from a small run made up here."""

import hashlib
import json
import math
import pathlib
import re
import shutil

import numpy as np
import pytest

from ribvane import datasheet as ds
from ribvane.datasheet import DatasheetError

CASES = pathlib.Path(__file__).parent / "cases" / "datasheet"
CORNERS = ["tt", "ss", "ss_hot", "ff"]


def config():
    return ds.read_config(CASES / "config.toml")


def figures(table=CASES / "table.md", values=CASES / "values.csv"):
    return {f.spec.name: f for f in ds.join_rows(config(), ds.read_table(table), ds.read_values(values), CASES, True)}


def edited(tmp_path, name, change):
    """A copy of a case file with change(text) applied."""
    path = tmp_path / name
    path.write_text(change((CASES / name).read_text()))
    return path


# ---- the sign-off's tables: known answers ----

def test_table_known_answer():
    rows = ds.read_table(CASES / "table.md")
    assert [row.status for row in rows] == ["met on the schematic", "met on the schematic", "met",
                                            "missed on the schematic (stretch)", "met on the schematic",
                                            "met on the schematic", "met on the schematic", "not measured"]
    gain = rows[0]
    assert (gain.limit, gain.worst, gain.unit, gain.where, gain.least, gain.greatest) == \
        ("at least 55", "61.2", "dB", "ff", "61.2", "80.023")
    assert ds.parse_limit("at least 150, at most 450", "case") == (150.0, 450.0)
    assert ds.parse_limit("at most 600", "case") == (None, 600.0)
    assert not rows[7].measured and rows[2].met and not rows[3].met
    assert (rows[4].worst, rows[4].where) == ("58.3", "ss_hot lp=1")


def test_rows_joined_with_values():
    f = figures()
    assert (f["dc_gain"].worst.value, f["dc_gain"].worst.where) == (61.2, "ff")
    assert f["dc_gain"].at("tt").value == pytest.approx(80.0234)
    assert (f["offset_trimmed_tt"].worst.value, f["offset_trimmed_tt"].worst.where) == (480.25, "tt sample 2")
    assert f["offset_trimmed_tt"].at("tt").condition == "sample 2"
    assert (f["core_quiescent"].worst.value, f["core_quiescent"].worst.where) == (160.0, "ss_hot")
    assert f["input_noise"].worst.value == 41.7 and f["input_noise"].spec.stretch
    assert not f["model_agreement"].measured and f["model_agreement"].worst is None
    assert f["dc_gain"].spec.limit_text == "≥ 55 dB" and f["core_quiescent"].spec.limit_text == "≥ 150 and ≤ 450 uA"
    assert (f["lp_dc_gain"].worst.value, f["lp_dc_gain"].worst.where) == (58.3, "ss_hot lp=1")
    assert f["lp_dc_gain"].at("tt").value == 72.5 and f["lp_dc_gain"].spec.lp == 1 and f["dc_gain"].spec.lp == 0
    assert (f["lp_offset_tt"].worst.value, f["mode_change_glitch"].worst.where) == (702.4, "ss_hot")


# ---- the two power modes side by side ----

def test_twins_side_by_side():
    """Each full-speed row beside its low-power twin (lp_NAME, the same figure); a row without a twin on
    its own side, in the configuration's order."""
    f = figures()
    lines = ds.twin_lines(list(f.values()), CASES)
    names = [(full and full.spec.name, low and low.spec.name) for full, low in lines]
    assert names == [("dc_gain", "lp_dc_gain"), ("offset_trimmed_tt", None), ("core_quiescent", None),
                     ("input_noise", None), ("model_agreement", None), (None, "lp_offset_tt"), ("mode_change_glitch", None)]
    full, low = lines[0]
    assert (full.worst.value, full.worst.where) == (61.2, "ff"), "the full-speed figure is not in the first column"
    assert (low.worst.value, low.worst.where) == (58.3, "ss_hot lp=1"), "the low-power figure is not in the LP = 1 column"
    assert ds.spec_cells(full)[2] == "61.2 dB (ff; worst of 3)" and ds.spec_cells(low)[2] == "58.3 dB (ss_hot lp=1; worst of 3)"
    assert ds.spec_cells(low)[1] == "72.5 dB (tt lp=1)" and ds.spec_cells(None)[0] == "no row"


@pytest.mark.parametrize("change, says", [
    # a low-power value at full speed, and a full-speed value in low-power mode
    (lambda t: t.replace("lp_dc_gain,ss_hot lp=1,58.3", "lp_dc_gain,ss_hot,58.3"), "lp_dc_gain: values at .*ss_hot.* LP = 1"),
    (lambda t: t.replace("dc_gain,ss_hot,70.5", "dc_gain,ss_hot lp=1,70.5"), "row dc_gain: values at .*ss_hot lp=1.* LP = 0"),
    (lambda t: t.replace("lp_dc_gain,ff lp=1,64.0", "lp_dc_gain,ff lp=one,64.0"), "not a number"),
    (lambda t: t.replace("lp_dc_gain,ff lp=1,64.0", "lp_dc_gain,ff lp=1 lp=1,64.0"), "names LP twice"),
])
def test_value_in_the_wrong_mode_raises(tmp_path, change, says):
    with pytest.raises(DatasheetError, match=says):
        figures(values=edited(tmp_path, "values.csv", change))


def test_missing_low_power_value_raises(tmp_path):
    """A low-power row measured in table.md with no value in values.csv, and one missing from a whole run's
    table, fail as the full-speed rows do."""
    values = edited(tmp_path, "values.csv", lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("lp_dc_gain")))
    with pytest.raises(DatasheetError, match="row lp_dc_gain has figures in table.md and none in values.csv"):
        figures(values=values)
    table = edited(tmp_path, "table.md", lambda t: "\n".join(line for line in t.splitlines() if "| 58.3 |" not in line))
    with pytest.raises(DatasheetError, match=r"the row lp_dc_gain \('Low-power mode: .*'\) is not in table.md"):
        figures(table, values)
    with pytest.raises(DatasheetError, match=r"the row lp_dc_gain .* is not in table.md"):
        figures(table)


def test_twin_run_at_full_speed_raises(tmp_path):
    """A twin whose configuration does not run it with LP = 1 would repeat the full-speed figure."""
    config_path = edited(tmp_path, "config.toml", lambda t: t.replace("at = {lp = 1}\n", ""))
    table = edited(tmp_path, "table.md", lambda t: t.replace(" lp=1", ""))
    values = edited(tmp_path, "values.csv", lambda t: t.replace(" lp=1", ""))
    rows = ds.join_rows(ds.read_config(config_path), ds.read_table(table), ds.read_values(values), tmp_path, True)
    with pytest.raises(DatasheetError, match="dc_gain and lp_dc_gain: the twins are run at LP = 0 and 0"):
        ds.twin_lines(rows, config_path)


# ---- the worst figure, values in both orders ----

@pytest.mark.parametrize("name, values, expected", [
    ("dc_gain", [("tt", 80.0), ("ff", 61.2), ("ss_hot", 70.5)], "ff"),  # a lower limit: the least
    ("offset_trimmed_tt", [("tt sample 1", 120.5), ("tt sample 2", 480.25)], "tt sample 2"),  # an upper limit: the greatest
    ("core_quiescent", [("ss_hot", 160.0), ("ff", 430.0), ("tt", 300.0)], "ss_hot"),  # a window: nearest either edge
    ("core_quiescent", [("ss_hot", 170.0), ("ff", 440.0)], "ff"),
])
def test_worst_in_either_order(name, values, expected):
    spec = next(row for row in config().rows if row.name == name)
    given = [ds.Value(name, where, value, spec.unit, "schematic") for where, value in values]
    assert ds.worst(spec, given).where == expected, "worst wrong with the values in the given order"
    assert ds.worst(spec, given[::-1]).where == expected, "worst wrong with the values in reverse order"


def test_values_file_in_reverse_order_gives_the_same(tmp_path):
    text = (CASES / "values.csv").read_text().splitlines()
    reverse = tmp_path / "values.csv"
    reverse.write_text("\n".join([text[0], *text[:0:-1]]) + "\n")
    forward, backward = figures(), figures(values=reverse)
    for name in forward:
        assert (forward[name].worst == backward[name].worst), f"{name}: worst differs with the lines reversed"


# ---- missing or garbled tables ----

def test_missing_table_raises(tmp_path):
    with pytest.raises(DatasheetError, match="no such table"):
        ds.read_table(tmp_path / "table.md")
    with pytest.raises(DatasheetError, match="no such values file"):
        ds.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("| Greatest ", ""), "header"),  # a column missing
    (lambda t: t.replace("| 61.2 | dB |", "| dB |", 1), "cells, not 8"),  # a cell missing
    (lambda t: t.replace("| 61.2 | dB |", "| 6l.2 | dB |", 1), "not a number"),
    (lambda t: t.replace("met |\n", "passed |\n", 1), "status"),
    (lambda t: t.replace("at least 55", "over 55", 1), "limit"),
    (lambda t: t.replace("|---|", "|===|", 1), "rule"),
    (lambda t: "", "empty"),
])
def test_garbled_table_raises(tmp_path, change, says):
    with pytest.raises(DatasheetError, match=says):
        ds.read_table(edited(tmp_path, "table.md", change))


@pytest.mark.parametrize("change, says", [
    (lambda t: t.replace("row,where,value,unit,netlist", "row,where,value,unit"), "header"),  # a column missing
    (lambda t: t.replace("dc_gain,tt,80.0234,dB,schematic", "dc_gain,tt,,dB,schematic"), "not a number"),
    (lambda t: t.replace("dc_gain,tt,80.0234,dB,schematic", "dc_gain,tt,nan,dB,schematic"), "not a finite number"),
    (lambda t: t.replace("dc_gain,tt,80.0234,dB,schematic", "dc_gain,tt,80.0234,dB"), "fields"),
    (lambda t: t.replace("dc_gain,tt,80.0234,dB,schematic", "dc_gain,tt,80.0234,dB,drawn"), "netlist"),
])
def test_garbled_values_raise(tmp_path, change, says):
    with pytest.raises(DatasheetError, match=says):
        ds.read_values(edited(tmp_path, "values.csv", change))


@pytest.mark.parametrize("name, change, says", [
    ("table.md", lambda t: t.replace("| 61.2 | dB | ff |", "| 70.5 | dB | ss_hot |"), "values.csv gives 61.2 at ff"),
    ("values.csv", lambda t: t.replace("dc_gain,ff,61.2", "dc_gain,ff,62.2"), "values.csv gives"),
    ("values.csv", lambda t: t.replace("core_quiescent,tt,300", "core_qiescent,tt,300"), "rows that the configuration does not"),
    ("values.csv", lambda t: t.replace("dc_gain,ff,61.2", "dc_gain,ff_cold,61.2"), "no corner of the configuration"),
    ("values.csv", lambda t: "\n".join(line for line in t.splitlines() if not line.startswith("input_noise")), "none in values.csv"),
    ("table.md", lambda t: "\n".join(t.splitlines()[:-1]), "model_agreement .* is not in table.md"),
    ("table.md", lambda t: t.replace("| met |", "| missed |"), "the table says 'missed'"),
    ("table.md", lambda t: t.replace("at least 150, at most 450", "at least 150, at most 500"), "not the configuration's"),
])
def test_tables_that_disagree_raise(tmp_path, name, change, says):
    table = edited(tmp_path, "table.md", change) if name == "table.md" else CASES / "table.md"
    values = edited(tmp_path, "values.csv", change) if name == "values.csv" else CASES / "values.csv"
    with pytest.raises(DatasheetError, match=says):
        figures(table, values)


# ---- the model's records ----

def test_records_known_answer():
    model = ds.read_model(CASES / "model.json")
    assert model["worst_code"] == 48 and ds.signed_code(48) == "+16" and model["err_uv"] == 42.5
    trimmed = ds.read_trimmed_offset(CASES / "trimmed_offset.json", CORNERS)
    assert trimmed["dice"] == 40 and set(trimmed["corners"]) == set(CORNERS)
    assert ds.read_pm_vs_load(CASES / "pm_vs_load.json", CORNERS)["points"][0]["pm_deg"] == 73.5


def test_missing_record_raises(tmp_path):
    for reader in (ds.read_model, lambda p: ds.read_trimmed_offset(p, CORNERS), lambda p: ds.read_pm_vs_load(p, CORNERS)):
        with pytest.raises(DatasheetError, match="no such"):
            reader(tmp_path / "record.json")
    with pytest.raises(DatasheetError, match="0 files tt.*model.json"):
        ds.find_model_json(tmp_path)


def rewrite(tmp_path, name, change):
    record = json.loads((CASES / name).read_text())
    change(record)
    path = tmp_path / name
    path.write_text(json.dumps(record))
    return path


@pytest.mark.parametrize("change, says", [
    (lambda r: r["transistor_uv"].pop(), "transistor_uv"),
    (lambda r: r.update(err_uv=21.0), "err_uv"),
    (lambda r: r.update(worst_code=47), "err_uv"),
    (lambda r: r["signed"].reverse(), "signed"),
    (lambda r: r.update(mark="transistors"), "mark"),
    (lambda r: r["params"].pop("gm1_us"), "gm1_us"),
    (lambda r: r["model_uv"].__setitem__(3, "12"), "model_uv"),
    (lambda r: r.pop("low_power_prediction"), "low_power_prediction"),
    (lambda r: r["low_power_prediction"].update(signed=-4), "signed"),
    (lambda r: r["low_power_prediction"].pop("vos_lp_tran_uv"), "vos_lp_tran_uv"),
    (lambda r: r["low_power_prediction"]["params_lp"].pop("gm1_us"), "gm1_us"),
])
def test_garbled_model_record_raises(tmp_path, change, says):
    with pytest.raises(DatasheetError, match=says):
        ds.read_model(rewrite(tmp_path, "model.json", change))
    (tmp_path / "bad.json").write_text("{\"codes\": [0, 1,")
    with pytest.raises(DatasheetError, match="not JSON"):
        ds.read_model(tmp_path / "bad.json")


@pytest.mark.parametrize("change, says", [
    (lambda r: r["corners"].pop("ss_hot"), "no corner"),
    (lambda r: r["corners"]["ff"]["vos_uv"].pop(), "vos_uv"),
    (lambda r: r["corners"]["tt"].update(worst_uv=1.0), "worst_uv"),
    (lambda r: r["run"].pop("commit"), "commit"),
    (lambda r: r.pop("extrapolated"), "extrapolated"),
])
def test_garbled_trimmed_offset_raises(tmp_path, change, says):
    with pytest.raises(DatasheetError, match=says):
        ds.read_trimmed_offset(rewrite(tmp_path, "trimmed_offset.json", change), CORNERS)


@pytest.mark.parametrize("change, says", [
    (lambda r: r["points"][2].pop("mark"), "mark"),
    (lambda r: r["points"][0].update(pm_deg=None), "pm_deg"),
    (lambda r: r["points"][0].update(corner="sf"), "corner"),
    (lambda r: r["points"].append(dict(r["points"][0])), "second point"),
])
def test_garbled_pm_record_raises(tmp_path, change, says):
    with pytest.raises(DatasheetError, match=says):
        ds.read_pm_vs_load(rewrite(tmp_path, "pm_vs_load.json", change), CORNERS)


# ---- the project's own files ----

def test_pins_trim_steps_and_pending():
    pins = dict(ds.read_pins("ip/ribvane.pins", "ip/ribvane.sp"))
    assert set(pins) == {"VDD, VSS", "INP", "INN", "OUT", "PD", "TRIM5..0", "LP"}
    assert pins["LP"].startswith("1 = low-power mode: 8 of the 11 legs")
    assert pins["LP"].endswith("the macro wakes in the mode it selects.")
    assert pins["PD"].startswith("1 = power-down: bias off, both output devices off, OUT high-impedance. After a PD pulse")
    assert pins["PD"].endswith("as far as the bench pdpulse shows (pulses of 2 ns to 2 us while running, every corner, both modes).")
    steps = ds.trim_steps()
    assert steps[0].startswith("measure at mid-code") and len(steps) == 4
    assert all(key and reason for key, reason in ds.read_pending("signoff/pending"))


def test_pin_meaning_over_two_lines(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* top\n.subckt ribvane VDD VSS OUT LP\n.ends\n")
    pins = tmp_path / "top.pins"
    pins.write_text("# a comment\nVDD, VSS   supply\nLP         1 = low power,\n           the second line\nOUT        the pin\n")
    assert ds.read_pins(pins, top) == [("VDD, VSS", "supply"), ("LP", "1 = low power, the second line"), ("OUT", "the pin")]


def test_pins_not_described_raise(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* top\n.subckt ribvane VDD VSS OUT\n.ends\n")
    pins = tmp_path / "top.pins"
    pins.write_text("VDD, VSS   supply\n")
    with pytest.raises(DatasheetError, match="subcircuit's ports"):
        ds.read_pins(pins, top)


def test_pin_table_garbled_raises(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* top\n.subckt ribvane VDD VSS\n.ends\n")
    pins = tmp_path / "top.pins"
    pins.write_text("VDD, VSS supply with one space\n")
    with pytest.raises(DatasheetError, match="not a pin line"):
        ds.read_pins(pins, top)


# ---- a whole datasheet from a small made-up run ----

CELLS = """* The cells of bench {bench}
* rv_core, extracted by Magic
.subckt rv_core VDD VSS A D3 OUT PB NB PD PDB
.ends rv_core
* rv_bias
.subckt rv_bias VDD VSS PD PDB PB NB
.ends rv_bias
* rv_input
.subckt rv_trimdac VDD VSS PB PD D3 A TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.ends rv_trimdac
.subckt rv_input VDD VSS INP INN PB NB PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A D3
.ends rv_input
"""


def tables(spec_rows, values, netlist="schematic"):
    """table.md and values.csv as the sign-off writes them, for rows [(SpecRow, [(where, value)])]."""
    lines = ["| " + " | ".join(ds.TABLE_HEADER) + " |", "|---" * 8 + "|"]
    csv = ["row,where,value,unit,netlist"]
    for spec, points in zip(spec_rows, values):
        chosen = min(points, key=lambda p: (spec.margin(p[1]), p[0]))
        numbers = [value for _, value in points]
        limit = ", ".join(f"at {w} {b:g}" for w, b in (("least", spec.min), ("most", spec.max)) if b is not None)
        word = "met" if spec.margin(chosen[1]) >= 0 else "missed"
        word += " on the schematic" * (netlist == "schematic")
        title = spec.title.replace("|", r"\|")
        lines.append(f"| {title} | {limit} | {chosen[1]:.5g} | {spec.unit} | {chosen[0]} | {min(numbers):.5g} | {max(numbers):.5g} | {word} |")
        csv += [f"{spec.name},{where},{value},{spec.unit},{netlist}" for where, value in points]
    return "\n".join(lines) + "\n", "\n".join(csv) + "\n"


# The made-up run's figures: each mode's settling on both edges (ns) and phase margin (deg), the change
# of mode's excursion (mV), and the trim bench's offsets (uV) of two seeds at full speed and LP = 1.
SETTLE = {"tt": 211.5, "ss_hot": 330.2, "ff": 180.4}
SETTLE_FALL = {"tt": 250.5, "ss_hot": 402.7, "ff": 199.9}
LP_SETTLE = {"tt": 655.0, "ss_hot": 1210.4, "ff": 540.2}
LP_SETTLE_FALL = {"tt": 720.1, "ss_hot": 1388.8, "ff": 610.3}
PM = {"tt": 71.1, "ss_hot": 74.0, "ff": 66.3}
LP_PM = {"tt": 78.2, "ss_hot": 80.5, "ff": 75.9}
MODE_MV = {"tt": 2.1, "ss_hot": 6.4, "ff": 3.3}
TRIM = {("tt", 1): (33, 120.5, 130.25, 410.5), ("tt", 2): (2, 88.0, 95.5, 730.0),
        ("ss_hot", 1): (33, 120.5, 602.0, 1250.75), ("ss_hot", 2): (2, 88.0, 480.0, 990.0)}  # code, left, corner, LP


def made_up_run(tmp_path, trim=False):
    """A `signoff sim` folder of the buffer with the rows settling, phase_margin, their low-power twins
    and mode_change_glitch at tt, ss_hot and ff, the step's run.log (both edges), the curves, and the
    model bench's record; with trim, the trim bench's rows and runs at tt and ss_hot, two seeds; the
    core's run; the records; a README."""
    rows = {row.name: row for row in ds.read_config("signoff/ribvane.toml").rows}
    run = tmp_path / ("ribvane.sim.ac+model+modechange+step" + "+trim" * trim)
    chosen = [("settling", list(SETTLE.items())), ("phase_margin", [(f"{c} cload=30p", v) for c, v in PM.items()]),
              ("lp_settling", [(f"{c} lp=1", v) for c, v in LP_SETTLE.items()]),
              ("lp_phase_margin", [(f"{c} cload=30p lp=1", v) for c, v in LP_PM.items()]),
              ("mode_change_glitch", list(MODE_MV.items()))]
    if trim:
        places = [f"{c} sample {n}" for c, n in TRIM]
        chosen += [("offset_trimmed_tt", [(p, v[2]) for p, v in zip(places, TRIM.values()) if p.startswith("tt ")]),
                   ("offset_trimmed_corners", [(p, v[2]) for p, v in zip(places, TRIM.values())]),
                   ("lp_offset_tt", [(p, v[3]) for p, v in zip(places, TRIM.values()) if p.startswith("tt ")]),
                   ("lp_offset_corners", [(p, v[3]) for p, v in zip(places, TRIM.values())])]
    table, values = tables([rows[name] for name, _ in chosen], [points for _, points in chosen])
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "table.md").write_text(table)
    (run / "spec" / "values.csv").write_text(values)
    for name, points in chosen:
        for where, _ in points:
            folder = run / "spec" / rows[name].bench / ds.folder_name(where)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(CELLS.format(bench=rows[name].bench))
    for corner in SETTLE:
        for folder, rise, fall in ((corner, SETTLE, SETTLE_FALL), (f"{corner}_lp_1", LP_SETTLE, LP_SETTLE_FALL)):
            (run / "spec" / "step" / folder / "run.log").write_text(
                f"Circuit: * run\n\nsettle_ns = {rise[corner]:.10e}\nsettle_fall_ns = {fall[corner]:.10e}\n")
    for (corner, sample), (code, left, there, low) in TRIM.items() if trim else ():
        (run / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log").write_text(
            f"* code 32 (+0): OUT - INP -500.0 uV\n* full scale: no\ncode = {code}\nvos_trim_uv = {left:.2f}\n"
            f"vos_uv = {there:.2f}\nvos_lp_uv = {low:.2f}\n")
    f = np.logspace(-1, 9, 401)
    for corner in SETTLE:
        ac = run / "spec" / "ac" / f"{corner}_cload_30p"
        step = run / "spec" / "step" / corner
        (ac / "run.sp").write_text("* run\n.param cload=30p\n.param cload=30p\n")
        (ac / "run.log").write_text(f"case 0 vin=0.3: gain 86.8 dB (second stage 28.5 dB, v(GP)/v(A) 1.57), "
                                    f"ugb 5.4 MHz, pm {PM[corner]} deg, gain margin in dB 17.1\n")
        t = 2e9 / ((1 + 1j * f / 1.0) * (1 + 1j * f / 15e6))
        rows_ac = [f"{a:.6e} {20 * math.log10(abs(b)):.6e} {math.degrees(np.angle(b)):.6e}" for a, b in zip(f, t)]
        (ac / "loopgain.dat").write_text(" frequency tdb tph\n" + "\n".join(rows_ac) + "\n")
        time = np.linspace(39.5e-6, 60e-6, 4101)
        inp = np.where((time >= 40e-6) & (time < 50e-6), 0.5, 0.1)
        out = 0.1 + 0.4 * np.clip(1 - np.exp(-(time - 40e-6) / 30e-9), 0, 1) * (time < 50e-6) \
            + 0.4 * np.exp(-np.clip(time - 50e-6, 0, None) / 30e-9) * (time >= 50e-6)
        (step / "step.dat").write_text(" tw outw inpw\n" + "\n".join(f"{a:.7e} {b:.7e} {c:.7e}" for a, b, c in zip(time, out, inp)) + "\n")
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "model.json", run / "spec" / "model" / "tt" / "model.json")
    core = tmp_path / "rv_core"
    core_row = ds.read_config("signoff/rv_core.toml").rows[0]
    table, values = tables([core_row], [[("tt", 300.2), ("ss", 194.5), ("ss_hot", 250.0), ("ff", 411.1)]], "layout")
    (core / "spec").mkdir(parents=True)
    (core / "spec" / "table.md").write_text(table)
    (core / "spec" / "values.csv").write_text(values)
    item = [{"name": "rv_core", "status": "pass", "text": "no violation"}]
    (core / "report.json").write_text(json.dumps({
        "verdict": "PASS", "figures": {"rv_core.area_um2": 19384.5},
        "checks": {name: {"status": "pass", "items": item} for name in ("drc", "lvs", "pex", "faults", "spec")},
        "inputs": {"ip/rv_core.sp": hashlib.sha256(pathlib.Path("ip/rv_core.sp").read_bytes()).hexdigest(),
                   "build/layout/rv_core.gds": "0" * 64}}))
    records = tmp_path / "records"
    records.mkdir()
    for name in ("trimmed_offset.json", "pm_vs_load.json"):
        shutil.copy(CASES / name, records / name)
    readme = tmp_path / "README.md"
    readme.write_text(f"# Ribvane\n\nBefore.\n\n{ds.README_BEGIN}\nold table\n{ds.README_END}\n\nAfter.\n")
    return run, core, records, readme


def test_whole_datasheet_from_a_small_run(tmp_path):
    run, core, records, readme = made_up_run(tmp_path)
    out = tmp_path / "docs"
    written = ds.generate(run, core, records, out, readme)
    sheet = (out / "datasheet.md").read_text()
    assert "**Not a sign-off**" in sheet and "not in this run" in sheet
    assert re.search(r"\| Follower step [^|]* \| ≤ 1000 ns \| 211\.5 ns \(tt\) \| 330\.2 ns \(ss_hot; worst of 3\) \| met \| binding "
                     r"\| schematic \+ extracted core \|", sheet)
    assert "rv_bias and rv_input (with rv_trimdac) as schematics and rv_core extracted by Magic" in sheet
    quoted = ds.read_pending(pathlib.Path("signoff/pending"))  # the project's own list, quoted whole
    assert "Ribvane has no logic" in sheet and all(f"`{key}`" in sheet for key, _ in quoted)
    assert "at code +16" in sheet
    assert ("code +4, 74.5 uV left) and predicts its low-power offset at that code: 41 uV by the law, 38.5 uV by "
            "the transistors; the law's LSB in low-power mode over its LSB at full speed is 0.9603") in sheet
    for name in ("loop_gain.png", "step.png", "offset_vs_code.png", "trimmed_offset.png"):
        data = (out / name).read_bytes()
        assert data.startswith(b"\x89PNG") and len(data) < 60_000, f"{name}: {len(data)} bytes"
        assert b"Generated by make datasheet" in data, f"{name} does not say what generated it"
    text = readme.read_text()
    assert text.startswith("# Ribvane\n\nBefore.") and text.endswith("\n\nAfter.\n") and "old table" not in text
    assert ("| Follower step 0.1 to 0.5 V, to 0.1 % | ≤ 1000 ns | 330.2 ns (ss_hot; worst of 3) | met | schematic + extracted core "
            "| ≤ 3000 ns | 1210 ns (ss_hot lp=1; worst of 3) | met | schematic + extracted core | step |") in text
    assert len(written) == 6


MARK = "schematic + extracted core"


def test_modes_side_by_side_in_datasheet_and_readme(tmp_path):
    """Each mode's known worst figure lands in its own columns, with its mark and run; rows without a
    twin fill one side."""
    run, core, records, readme = made_up_run(tmp_path)
    ds.generate(run, core, records, tmp_path / "docs", readme)
    sheet, text = (tmp_path / "docs" / "datasheet.md").read_text(), readme.read_text()
    assert (f"| Phase margin, 10 / 30 / 50 pF | ≥ 55 deg | 71.1 deg (tt cload=30p) | 66.3 deg (ff cload=30p; worst of 3) | met "
            f"| binding | {MARK} | R1, ac | ≥ 55 deg | 78.2 deg (tt cload=30p lp=1) | 75.9 deg (ff cload=30p lp=1; worst of 3) "
            f"| met | {MARK} | R1, ac |") in sheet
    assert (f"| Follower step 0.1 to 0.5 V, to 0.1 % | ≤ 1000 ns | 211.5 ns (tt) | 330.2 ns (ss_hot; worst of 3) | met | binding "
            f"| {MARK} | R1, step | ≤ 3000 ns | 655 ns (tt lp=1) | 1210 ns (ss_hot lp=1; worst of 3) | met | {MARK} | R1, step |") in sheet
    # the status names the project's pending list when it holds the row (the generator reads signoff/pending)
    listed = ds.pending_reason(ds.read_pending(pathlib.Path("signoff/pending")), ds.read_config("signoff/ribvane.toml"),
                               "mode_change_glitch")
    status = "met (pending)" if listed else "met"
    assert (f"| Change of mode (LP raised and lowered while running): excursion of OUT, codes 0 and +-31 | ≤ 10 mV | 2.1 mV (tt) "
            f"| 6.4 mV (ss_hot; worst of 3) | {status} | binding | {MARK} | R1, modechange | no row |  |  |  |  |  |") in sheet
    assert "| Open-loop DC gain, 10 kOhm, OUT = 0.1 .. 0.5 V | ≥ 55 dB |  |  | not in this run | binding |  |  | ≥ 55 dB |  |  | not in this run |  |  |" in sheet
    assert "| Low power: offset at tt with the full-speed trim code | no row |  |  |  | binding |  |  | ≤ 1000 uV |  |  | not in this run |  |  |" in sheet
    assert not re.search(r"(?m)^\| Low power: (settling|phase margin)", sheet), "a twin has a line of its own"
    assert (f"| Phase margin, 10 / 30 / 50 pF | ≥ 55 deg | 66.3 deg (ff cload=30p; worst of 3) | met | {MARK} "
            f"| ≥ 55 deg | 75.9 deg (ff cload=30p lp=1; worst of 3) | met | {MARK} | ac |") in text
    assert f"| Change of mode (LP raised and lowered while running): excursion of OUT, codes 0 and +-31 | ≤ 10 mV | 6.4 mV (ss_hot; worst of 3) | {status} | {MARK} | no row |  |  |  | modechange |" in text
    assert "| LP = 1: Limit | LP = 1: Worst figure (where) | LP = 1: Status | LP = 1: Mark | Bench |" in text
    assert ("| Bias start-up after power-down release | LP = 0 | ≤ 5 us | not run | not run | not run | not run | not in this run |\n"
            "| Low power: bias start-up after power-down release | LP = 1 | ≤ 5 us | not run |") in sheet


def test_falling_edge_settling_in_both_modes(tmp_path):
    """The step's settle_fall_ns, from each settling run's run.log, beside the rising edge in both modes."""
    run, core, records, readme = made_up_run(tmp_path)
    ds.generate(run, core, records, tmp_path / "docs", readme)
    sheet = (tmp_path / "docs" / "datasheet.md").read_text()
    assert (f"| Follower step 0.5 to 0.1 V, to 0.1 % (falling edge) | no row | 250.5 ns (tt) | 402.7 ns (ss_hot; worst of 3) "
            f"| printed by the bench | no row | {MARK} | R1, step | no row | 720.1 ns (tt lp=1) | 1389 ns (ss_hot lp=1; worst of 3) "
            f"| printed by the bench | {MARK} | R1, step |") in sheet
    assert sheet.index("| Follower step 0.1 to 0.5 V") < sheet.index("| Follower step 0.5 to 0.1 V") < sheet.index("| Supply current, no load")
    assert "| Corner | LP = 0: rising (ns) | LP = 0: falling (ns) | LP = 1: rising (ns) | LP = 1: falling (ns) |" in sheet
    for corner in SETTLE:
        row = f"| {corner} | {ds.fmt(SETTLE[corner])} | {ds.fmt(SETTLE_FALL[corner])} | {ds.fmt(LP_SETTLE[corner])} (lp=1) | {ds.fmt(LP_SETTLE_FALL[corner])} (lp=1) |"
        assert row in sheet, f"{corner}: {row} not in the settling table"
    assert "| ss | not run | not run | not run | not run |" in sheet
    sources = ds.read_sources(run, core, records)
    falls = {name: {one.where: one.value for one in values} for name, values in sources.falls.items()}
    assert falls == {"settling": SETTLE_FALL, "lp_settling": {f"{c} lp=1": v for c, v in LP_SETTLE_FALL.items()}}


def test_trim_offsets_in_both_modes(tmp_path):
    """The trim bench's runs give the full-speed and the low-power offset with the same code."""
    run, core, records, readme = made_up_run(tmp_path, trim=True)
    ds.generate(run, core, records, tmp_path / "docs", readme)
    sheet = (tmp_path / "docs" / "datasheet.md").read_text()
    assert "| Seed | tt: code | tt: left at 27 C, 1.8 V (uV) | tt: at the corner (uV) | tt: at the corner, LP = 1 (uV) | ss_hot: code |" in sheet
    assert "| 1 | +1 | 120.5 | 130.2 | 410.5 | +1 | 120.5 | 602.0 | 1250.8 |" in sheet
    assert "| 2 | -2 | 88.0 | 95.5 | 730.0 | -2 | 88.0 | 480.0 | 990.0 |" in sheet
    assert (f"| Low power: offset at every corner with the full-speed trim code | no row |  |  |  | binding |  |  | ≤ 2000 uV "
            f"| 730 uV (tt sample 2; worst of 2) | 1251 uV (ss_hot sample 1; worst of 4) | met | {MARK} | R1, trim |") in sheet


@pytest.mark.parametrize("damage, says", [
    (lambda run: (run / "spec" / "trim" / "ss_hot_sample_2" / "command.log").write_text(
        (run / "spec" / "trim" / "ss_hot_sample_2" / "command.log").read_text().replace("vos_lp_uv = 990.00\n", "")),
     "vos_lp_uv 990.0 at ss_hot sample 2, and no trim run's command.log there does"),
    (lambda run: (run / "spec" / "trim" / "tt_sample_1" / "command.log").write_text(
        (run / "spec" / "trim" / "tt_sample_1" / "command.log").read_text().replace("vos_lp_uv = 410.50", "vos_lp_uv = 401.50")),
     "at tt sample 1 command.log gives vos_lp_uv 401.5 and values.csv 410.5"),
    (lambda run: (run / "spec" / "trim" / "tt_sample_2" / "command.log").write_text(
        (run / "spec" / "trim" / "tt_sample_2" / "command.log").read_text() + "vos_lp_uv = 1.0\n"), "2 lines 'vos_lp_uv = number'"),
])
def test_garbled_low_power_trim_run_writes_nothing(tmp_path, damage, says):
    run, core, records, readme = made_up_run(tmp_path, trim=True)
    before = readme.read_text()
    damage(run)
    with pytest.raises(DatasheetError, match=says):
        ds.generate(run, core, records, tmp_path / "docs", readme)
    assert readme.read_text() == before and not (tmp_path / "docs").exists()


@pytest.mark.parametrize("damage, says", [
    (lambda run, core, records: (records / "pm_vs_load.json").unlink(), "pm_vs_load.json: no such"),
    (lambda run, core, records: (run / "spec" / "model" / "tt" / "model.json").unlink(), "model.json, not one"),
    (lambda run, core, records: (run / "spec" / "ac" / "ss_hot_cload_30p" / "loopgain.dat").unlink(), "loopgain.dat: no such"),
    (lambda run, core, records: (run / "spec" / "ac" / "ff_cload_30p" / "run.sp").write_text(".param cload=50p\n"), "not 30pF"),
    (lambda run, core, records: (run / "spec" / "step" / "tt" / "cells.spice").unlink(), "cells.spice: no such"),
    (lambda run, core, records: (run / "spec" / "step" / "ff" / "step.dat").write_text(" tw outw\n1 2\n"), "header"),
    (lambda run, core, records: (core / "report.json").unlink(), "report.json: no such"),
    (lambda run, core, records: (records / "trimmed_offset.json").write_text(
        (records / "trimmed_offset.json").read_text().replace('"limit_uv": 600', '"limit_uv": 2000')), "limit_uv 2000 is not"),
    (lambda run, core, records: (core / "report.json").write_text(
        (core / "report.json").read_text().replace('"ip/rv_core.sp": "', '"ip/rv_core.sp": "1')), "other versions of ip/rv_core.sp"),
    # low-power rows and the falling edge
    (lambda run, core, records: (run / "spec" / "values.csv").write_text(
        "".join(line for line in (run / "spec" / "values.csv").read_text().splitlines(True) if not line.startswith("lp_settling,"))),
     "row lp_settling has figures in table.md and none in values.csv"),
    (lambda run, core, records: (run / "spec" / "values.csv").write_text(
        (run / "spec" / "values.csv").read_text().replace("lp_phase_margin,ff cload=30p lp=1,", "lp_phase_margin,ff cload=30p,")),
     "row lp_phase_margin: values at .*ff cload=30p.* LP = 1"),
    (lambda run, core, records: (run / "spec" / "ac" / "ss_hot_cload_30p_lp_1" / "cells.spice").unlink(), "ss_hot_cload_30p_lp_1/cells.spice: no such"),
    (lambda run, core, records: (run / "spec" / "step" / "ss_hot_lp_1" / "run.log").unlink(), "ss_hot_lp_1/run.log: no such ngspice log"),
    (lambda run, core, records: (run / "spec" / "step" / "tt_lp_1" / "run.log").write_text("settle_ns = 655.0\n"),
     "tt_lp_1/run.log: 0 lines 'settle_fall_ns = number', not one"),
    (lambda run, core, records: (run / "spec" / "step" / "ff" / "run.log").write_text("settle_ns = 180.4\nsettle_fall_ns = nan\n"),
     "step/ff/run.log: settle_fall_ns is 'nan', not a finite number"),
    (lambda run, core, records: (run / "spec" / "step" / "tt" / "run.log").write_text("settle_fall_ns = -3.1e+01\n"),
     "step/tt/run.log: settle_fall_ns = -31 is no time after the falling edge"),
    (lambda run, core, records: (run / "spec" / "step" / "ss_hot" / "run.log").write_text("settle_fall_ns = 4e2\nsettle_fall_ns = 4e2\n"),
     "step/ss_hot/run.log: 2 lines"),
])
def test_missing_or_garbled_run_writes_nothing(tmp_path, damage, says):
    run, core, records, readme = made_up_run(tmp_path)
    before = readme.read_text()
    damage(run, core, records)
    with pytest.raises(DatasheetError, match=says):
        ds.generate(run, core, records, tmp_path / "docs", readme)
    assert readme.read_text() == before and not (tmp_path / "docs").exists()


def test_sign_off_run_needs_every_row_and_its_report(tmp_path):
    """A `signoff run` folder (no .sim. in its name) must hold report.json and every row of the
    configuration: the made-up run, renamed, has two rows only."""
    run, core, records, readme = made_up_run(tmp_path)
    whole = run.rename(tmp_path / "ribvane")
    with pytest.raises(DatasheetError, match="report.json: no such"):
        ds.generate(whole, core, records, tmp_path / "docs", readme)
    (whole / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": []}}, "inputs": {}}))
    with pytest.raises(DatasheetError, match=r"the row offset_trimmed_tt .* is not in table.md"):
        ds.generate(whole, core, records, tmp_path / "docs", readme)
