#!/usr/bin/env python3
"""HOUMZ datasheet from a sign-off run"""
import argparse
import csv
import glob
import json
import os
import re
import sys
import tomllib

import numpy as np

import houmz_meas
import houmz_plot

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")

# the rows the key-parameter table shows, in order, and the source of each configuration's figures
KEY_ROWS = ["gain_1g", "bw_3db", "swing_p1db", "rlm", "rlm_lo", "main_tt", "main_all", "main_mc", "main_lo",
            "overshoot", "overshoot_lo", "s11", "loop_pm", "cm_pm", "offset", "power", "vce_peak", "vce_other",
            "hv_vds", "vce_min_out", "model_gain", "rlm_prbs15"]
SOURCE = {"houmz": "schematic, OUT extracted", "houmz_out": "extracted layout"}
MODEL_ROWS = {"model_gain": "model against schematic (OUT extracted)", "rlm_prbs15": "model"}
# conditions that narrow a row to fewer cases than the table's heading gives
ROW_CONDITIONS = {
    "offset": ". Typical corner and maximum gain control only. The row fails at the hot corners at the lowest "
              "gain control: 2 of 60 samples over 15 mV, 15.34 mV at most (offset bench at ff_hot and ss_hot "
              "with vgc = 0 on 95efe3f, schematic, OUT extracted)"}
# the whole driver's loop rows in the crossed-corner record (python/crossed_report.py)
CROSSED_LOOP = re.compile(r"^\| (\S+) \| loop \| loop_pm \| (met|missed) on the \S+ \| ([-+0-9.eE]+) deg ", re.MULTILINE)
CROSSED_RUN = re.compile(r"^Run on \S+, commit (\S+), ", re.MULTILINE)
# commits whose bias precedes OUT's present taps and ecm's present target (03df60d, 8293385): a
# rail-ramp record made only on these is of the earlier bias
EARLIER_BIAS = ("73ba4d2", "f2cafa2")
RAIL_ORDER_SOURCE = "rail ramp, schematic; no project run for 100 ns ramps"
EARLIER_BIAS_SOURCE = "rail ramp, schematic; no project run for the present bias or for 100 ns ramps"
FAST_RAMPS = "Ramps of 100 ns, in either order, take HBTs and sg13_hv MOS far past the card's ratings."
PAD = re.compile(r"^CPAD\S*\s+\S+\s+\S+\s+([0-9.]+)(f|p)\b", re.IGNORECASE | re.MULTILINE)


class DatasheetError(Exception):
    pass



def order_of(path):
    """The rail-ramp record's recommended power-up order, the sentence after 'Recommended order:'."""
    for line in open(path):
        if line.startswith("Recommended order: "):
            return line[len("Recommended order: "):].strip().rstrip(".")
    raise DatasheetError(f"{path} has no 'Recommended order:' line")


def record_commits(path):
    """The commits a rail-ramp record's runs name, and whether all of them are of the earlier bias."""
    commits = sorted(set(re.findall(r"on commit ([0-9a-f]{7,40})", open(path).read())))
    return commits, bool(commits) and all(c in EARLIER_BIAS for c in commits)


def rail_order_source(path):
    """The rail-order row's source cell: what the record rests on and what no run gives."""
    return EARLIER_BIAS_SOURCE if record_commits(path)[1] else RAIL_ORDER_SOURCE


def rail_order_text(path):
    """The rail-order row: the record's order and figures, the ramps and commits they come from,
    and what the record does not hold."""
    text = open(path).read()
    ramps = re.search(r"runs with ramps of (\d+ \w+) and of (\d+ \w+)", text)
    commits, earlier = record_commits(path)
    if not ramps or not commits:
        raise DatasheetError(f"{path} names no ramp times or no commit")
    where = f"doc/rail_ramp.md: {ramps.group(1)} and {ramps.group(2)} ramps on {' and '.join(commits)}"
    words = f"{order_of(path)} ({where}"
    if earlier:
        words += (", whose bias precedes OUT's present taps and ecm's present target). On the present bias the "
                  "recommended order also takes an HBT past the card's 1.6 V")
    else:
        words += ")"
    return f"{words}. {FAST_RAMPS}"


def crossed_loop(path=os.path.join(ROOT, "doc", "crossed_corners.md")):
    """The offset loop's phase margin over the crossed-corner grid: (text, cases that miss)."""
    text = open(path).read()
    rows = CROSSED_LOOP.findall(text)
    run = CROSSED_RUN.search(text)
    if not rows or not run:
        raise DatasheetError(f"{path} holds no loop_pm rows or no run line")
    low = min(rows, key=lambda row: float(row[2]))
    missed = [case for case, verdict, _ in rows if verdict == "missed"]
    words = (f"Phase margin {fmt(float(low[2]))} deg or more over the {len(rows)} cases of the grid (lowest at "
             f"{low[0]}): each rail at either end of its range, 0 and 95 C, each process with its own passives, "
             f"and passives against transistors")
    if missed:
        words += f". Misses the 60 deg row at {', '.join(missed)} (signoff/pending)"
    return words, missed, run.group(1)


def pad_load(path=os.path.join(ROOT, "cells", "houmz_top.spice")):
    """The capacitance the top level puts on each pad, which must be the same on all four."""
    pads = PAD.findall(open(path).read())
    femto = {float(number) * (1000 if unit.lower() == "p" else 1) for number, unit in pads}
    if len(pads) != 4 or len(femto) != 1:
        raise DatasheetError(f"{path}: four pad capacitors of one value in f or p are needed, found {pads}")
    return f"{femto.pop():g} fF"


def entries(config, key):
    """Every [[key]] table of a configuration and of the files it includes, includes first."""
    with open(os.path.join(ROOT, config), "rb") as f:
        data = tomllib.load(f)
    included = data.get("include", [])
    found = []
    for name in [included] if isinstance(included, str) else included:
        found += entries(name, key)
    return found + data.get(key, [])


def values_of(run):
    """{row: [(value, where)]} from a run's spec/values.csv."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: give the folder of a whole signoff run")
    values = {}
    with open(path) as f:
        for r in csv.DictReader(f):
            if r["value"] not in ("", None):
                values.setdefault(r["row"], []).append((float(r["value"]), r["where"]))
    return values


def printed(path):
    """'name = number' lines of a run log."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing")
    found = {}
    for line in open(path, errors="replace"):
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def read_columns(path):
    """(names, rows) of a file with a header row and rows of numbers."""
    lines = [line.split() for line in open(path) if line.strip()]
    if len(lines) < 3 or any(len(row) != len(lines[0]) for row in lines[1:]):
        raise DatasheetError(f"{path}: a header and at least two rows of equal length are needed")
    try:
        return lines[0], np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


def fmt(x):
    return f"{x:.4g}"


# ---------------------------------------------------------------- tables

def key_table(values, specs):
    lines = ["| parameter | min | typ (tt) | max | limit | source |", "|---|---|---|---|---|---|"]
    for name in KEY_ROWS:
        spec = specs.get(name)
        if spec is None:
            continue
        unit = spec.get("unit", "")
        limit = " and ".join(f"{'at least' if k == 'min' else 'at most'} {spec[k]:g} {unit}".strip()
                             for k in ("min", "max") if k in spec)
        about = (spec.get("about", name) + (" (stretch)" if spec.get("stretch") else "")
                 + ROW_CONDITIONS.get(name, ""))
        found = values.get(name)
        if not found:
            lines.append(f"| {about} | not measured | | | {limit} | |")
            continue
        low = min(found, key=lambda item: item[0])
        high = max(found, key=lambda item: item[0])
        typ = [v for v, where in found if where.split()[0] == "tt"]
        typ_text = fmt(typ[0]) if len(typ) == 1 else ("" if not typ else f"{fmt(min(typ))} to {fmt(max(typ))}")
        source = MODEL_ROWS.get(name, SOURCE["houmz"])
        lines.append(f"| {about} | {fmt(low[0])} {unit} ({low[1]}) | {typ_text} | {fmt(high[0])} {unit} "
                     f"({high[1]}) | {limit} | {source} |")
    return "\n".join(lines)


def corner_table(config):
    lines = ["| corner | process | VCC | VCCO | temperature | res, cap, HBT |", "|---|---|---|---|---|---|"]
    for c in entries(config, "corner"):
        lines.append(f"| {c['name']} | {c['process']} | {c['vdd']} V | {c.get('params', {}).get('vcco', '')} V | "
                     f"{c['temp']} C | {c.get('res', 'typ')}, {c.get('cap', 'typ')}, {c.get('hbt', 'typ')} |")
    return "\n".join(lines)


# ---------------------------------------------------------------- plots

def compression_plot(run, out):
    """Output fundamental against input amplitude at 1 GHz, typical corner, from the p1db run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    log = os.path.join(run, "spec", "p1db", "tt", "post.log")
    if not os.path.exists(log):
        raise DatasheetError(f"{log} is missing")
    points = [tuple(map(float, m.groups())) for m in
              re.finditer(r"p1db point: input ([-+0-9.eE]+), output fundamental ([-+0-9.eE]+) V", open(log).read())]
    if len(points) < 3:
        raise DatasheetError(f"{log}: fewer than three compression points")
    amp_in, amp_out = np.array(points).T
    slope = amp_out[0] / amp_in[0]
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    ax.plot(2 * amp_in, 2 * amp_out, "o-", ms=3, label="transistors (tt)")
    ax.plot(2 * amp_in, 2 * slope * amp_in, ":", color="grey", label="linear")
    ax.set_xlabel("input EMF fundamental (Vppd)")
    ax.set_ylabel("output fundamental (Vppd)")
    ax.set_title("1 GHz compression, maximum control, typical corner", fontsize=9)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out)
    print(f"datasheet: compression plot {out}, {len(points)} points", flush=True)


def model_plots(run, out_s21, out_gain):
    """S21dd at the nine controls and gain against control (model over transistors), typical
    corner, from the model bench's files; returns the list of plots made."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    folder = os.path.join(run, "spec", "model", "tt")
    made = []
    s21 = os.path.join(folder, "s21_vgc.txt")
    if os.path.exists(s21):
        names, data = read_columns(s21)
        fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
        for k, name in enumerate(names[1:], start=1):
            ax.semilogx(data[:, 0] / 1e9, data[:, k], lw=0.8, label=name)
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylabel("S21dd (dB)")
        ax.set_title("S21dd at nine controls, typical corner, transistors", fontsize=9)
        ax.legend(fontsize=6, ncol=3)
        ax.grid(True, which="both", lw=0.3)
        fig.tight_layout()
        fig.savefig(out_s21)
        made.append(out_s21)
    gain = os.path.join(folder, "gain_vgc.txt")
    if os.path.exists(gain):
        names, data = read_columns(gain)
        fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
        for k, name in enumerate(names[1:], start=1):
            ax.plot(data[:, 0], data[:, k], "o-" if k == 1 else "s--", ms=3, label=name)
        ax.set_xlabel("vgc (V)")
        ax.set_ylabel("gain at 100 MHz (dB)")
        ax.set_title("Gain against control, typical corner", fontsize=9)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(out_gain)
        made.append(out_gain)
    return made


# ---------------------------------------------------------------- the document

def gain_range(run):
    """The whole driver's 100 MHz gain at vgc = 0 and VCC, typical corner, from the model run."""
    path = os.path.join(run, "spec", "model", "tt", "gain_vgc.txt")
    if not os.path.exists(path):
        return "not measured"
    _, data = read_columns(path)
    return f"{data[0, 1]:.1f} to {data[-1, 1]:.1f} dB at 100 MHz over vgc 0 to VCC (tt)"


# published linear SiGe drivers, each figure as its publication gives it
COLUMNS = ("design", "process", "rate", "swing", "gain", "bandwidth", "power", "linearity", "figures")
PUBLISHED = (
    {"design": "High-speed linear travelling-wave driver with large output swing (title in translation; "
               "Application of Electronic Technique, 2022, vol. 48 no. 7, pp. 49-53 and 59; figures from its "
               "Section 3, layout and simulation results; the reference design)",
     "process": "0.13 um SiGe BiCMOS, npn fT about 300 GHz",
     "rate": "50 GBd PAM4 (100 Gb/s) and 50 Gb/s NRZ",
     "swing": "about 4 Vppd from a 200 mVppd input",
     "gain": "S21 about 26 dB at low frequency, input stage -1 to 11.5 dB over its control voltage (1.5 to 3 V)",
     "bandwidth": "about 30 GHz",
     "power": "not given in the paper (die 560 x 780 um with pads)",
     "linearity": "three PAM4 eyes of near-equal size, no RLM figure",
     "figures": "simulated after layout, typical"},
    {"design": "A 2 pJ/bit, 4x112 Gbps PAM4 linear driver for MZM in LPO application (Journal of Electronics & "
               "Information Technology, 2025, vol. 47 no. 8, pp. 2945-2952; figures from its abstract)",
     "process": "130 nm SiGe BiCMOS, four channels",
     "rate": "112 Gb/s PAM4 (56 GBd) a channel",
     "swing": "3 Vppd",
     "gain": "19.49 dB at most, 13 dB range, up to 9.2 dB peaking",
     "bandwidth": "not given in its abstract",
     "power": "225.23 mW (2 pJ/bit)",
     "linearity": "THD under 3.5 %, eye linearity 0.95",
     "figures": "measured"},
)


def table_row(entry):
    """One row of the comparison; a missing or empty figure fails."""
    missing = [name for name in COLUMNS if not str(entry.get(name, "")).strip()]
    if missing:
        raise DatasheetError(f"comparison row {entry.get('design', '?')!r} has no {', '.join(missing)}")
    return "| " + " | ".join(str(entry[name]) for name in COLUMNS) + " |"


def comparison_table(values, gains, published=PUBLISHED):
    """HOUMZ's figures from this run, then the published drivers'."""
    def worst(name, pick):
        found = values.get(name)
        return fmt(pick(found, key=lambda item: item[0])[0]) if found else "not measured"
    gain_tt = [v for v, w in values.get("gain_1g", []) if w == "tt"]
    power_tt = [v for v, w in values.get("power", []) if w == "tt"]
    houmz = {
        "design": "HOUMZ (this run)",
        "process": "IHP SG13G2 0.13 um SiGe BiCMOS",
        "rate": "28 GBd PAM4 (56 Gb/s)",
        "swing": f"2.4 Vppd (1 dB compression at {worst('swing_p1db', min)} Vppd or more)",
        "gain": (f"{fmt(gain_tt[0])} dB at 1 GHz at tt" if gain_tt else "not measured at 1 GHz") + f", {gains}",
        "bandwidth": f"{worst('bw_3db', min)} GHz or more",
        "power": f"{fmt(power_tt[0])} mW at tt" if power_tt else "not measured",
        "linearity": f"RLM {worst('rlm', min)} or more at 2.0 Vppd",
        "figures": "simulated: schematic front end, OUT extracted",
    }
    lines = ["| design | process | rate | swing | gain and range | bandwidth | power | linearity | figures |",
             "|---|---|---|---|---|---|---|---|---|"]
    return "\n".join(lines + [table_row(houmz)] + [table_row(entry) for entry in published])


def document(run, run_out, run_name, plots):
    specs = {s["name"]: s for s in entries("signoff/houmz.toml", "spec")}
    values = values_of(run)
    out_values = values_of(run_out)
    power = printed(os.path.join(run, "spec", "power", "tt", "run.log"))
    for name in ("icc_rest_ma", "icco_rest_ma", "vcc_mw", "vcco_mw", "total_mw", "in_dc_v", "out_dc_v",
                 "iref_dc_v"):
        if name not in power:
            raise DatasheetError(f"the power run's log prints no {name}")
    report = os.path.join(run_out, "report.json")
    if not os.path.exists(report):
        raise DatasheetError(f"{report} is missing")
    area = json.load(open(report))["figures"]["houmz_out.area_um2"]
    out_gain = min(out_values.get("out_gain_1g", [(float("nan"), "")]), key=lambda item: item[0])
    vce = lambda name: fmt(max(v for v, _ in values[name])) if name in values else "not measured"
    vce_low = fmt(min(v for v, _ in values["vce_min_out"])) if "vce_min_out" in values else "not measured"
    docs = {name: os.path.exists(os.path.join(ROOT, "doc", f"{name}.md"))
            for name in ("rail_ramp", "junction_temperature")}
    rail_order = rail_order_text(os.path.join(ROOT, "doc", "rail_ramp.md")) if docs["rail_ramp"] else None
    rail_source = rail_order_source(os.path.join(ROOT, "doc", "rail_ramp.md")) if docs["rail_ramp"] else None
    loop_words, loop_missed, crossed_commit = crossed_loop()
    centred = ("keep the output centred, except where the offset loop's row under operating conditions says "
               "otherwise" if loop_missed else
               "keep the output centred over the rails, temperatures and process of the crossed grid (the offset "
               "loop under operating conditions)")
    figures = "\n".join(f"![{title}]({os.path.relpath(path, os.path.join(ROOT, 'doc'))})\n\n{caption}\n"
                        for title, path, caption in plots)
    return f"""# HOUMZ datasheet

<!-- Generated by python/datasheet.py from the sign-off run named below; do not edit by hand. -->
Generated by python/datasheet.py from `{run_name}`. Every figure names its corner; the source
column says whether it comes from the model, the schematic or the extracted layout.

HOUMZ is a linear differential driver for a travelling-wave silicon Mach-Zehnder modulator on
IHP SG13G2. It delivers 2.4 Vppd at 28 GBd PAM4 into two 50 ohm lines that end in a 100 ohm
differential termination. A variable-gain front end on 3.3 V (input followers, a degenerated
pair whose gain a continuous voltage vgc sets through two triode NMOS, and followers) drives an
output stage of three stacked npn13G2 a side on its own 5.0 V rail, whose upper bases follow the
output through auxiliary paths from the bottom emitters. A slow offset loop and a slow
common-mode loop {centred}. The output stage is drawn and extracted; the other
blocks are schematic netlists with estimated wire loads.

## Key parameters

Over the five corners below, maximum gain control unless the parameter says otherwise. The
minimum and maximum name their corner.

{key_table(values, specs)}
| output stage alone, gain at 1 GHz into two 25 ohm loads | {fmt(out_gain[0])} dB ({out_gain[1]}) | | | at least 11.5 dB | extracted layout |

{corner_table("signoff/houmz.limits.toml")}

## Signal interface

Levels at rest from the power run at tt (schematic front end, OUT extracted).

| pin | direction | domain | DC level at tt | impedance |
|---|---|---|---|---|
| inp, inn | input | VCC | {power['in_dc_v']:.3f} V (50 ohm rppd to VCC on each) | 100 ohm differential |
| outp, outn | output | VCCO | {power['out_dc_v']:.3f} V | 50 ohm back-termination (rppd) to VCCO on each |
| vgc | input, gain control | VCC | 0 to VCC; VCC gives the highest gain | rhigh dividers to VCC |
| iref | input, bias current | VCC | {power['iref_dc_v']:.3f} V with 100 uA in | |
| vcc | supply | | 3.3 V, 3.135 to 3.465 V | |
| vcco | supply | | 5.0 V, 4.75 to 5.25 V | |
| gnd | ground | | 0 V | |

Every figure assumes {pad_load()} on each pad and no ESD protection (the top level's estimate,
cells/houmz_top.spice).

## Operating conditions and ratings

| condition | value | source |
|---|---|---|
| VCC | 3.135 to 3.465 V | the corners |
| VCCO | 4.75 to 5.25 V | the corners |
| temperature | 0 to 95 C | the corners |
| offset loop over the crossed grid | {loop_words}. | make crossed on {crossed_commit} (doc/crossed_corners.md: front end schematic, OUT extracted) |
| rail order | {rail_order if rail_order else 'not yet characterised (rail ramp not built)'} | {rail_source if rail_order else ''} |
| output-stage HBT VCE, peak at full swing, VCCO 5.25 V | {vce('vce_peak')} V (limit 1.5 V) | vce bench, schematic, OUT extracted |
| other HBT VCE, peak | {vce('vce_other')} V (limit 1.6 V) | vce bench |
| sg13_hv MOS VDS and VGD, largest | {vce('hv_vds')} V (limit 3.3 V) | vce bench |
| output-stage HBT VCE, smallest at VCCO 4.75 V | {vce_low} V (at least 0.52 V) | vce bench |
| junction temperature | {'see doc/junction_temperature.md' if docs['junction_temperature'] else 'not yet reported'} | |

## Supply current and power

Typical corner (tt), from the power run: at rest from its operating point, in operation the
average over a 2.4 Vppd PRBS7 PAM4 burst.

| rail | current at rest | power in operation |
|---|---|---|
| VCC (3.3 V) | {power['icc_rest_ma']:.1f} mA | {power['vcc_mw']:.1f} mW |
| VCCO (5.0 V) | {power['icco_rest_ma']:.1f} mA | {power['vcco_mw']:.1f} mW |
| both | | {power['total_mw']:.1f} mW |

## Area

The output stage is drawn: {area:,.0f} um2 from its layout (houmz_out.area_um2 of the run).
IN, VGA, BUF, CM, DCOC, BIAS and the coils are not drawn, so the driver's area is not known yet.

## Curves

{figures}
## Comparison with published linear SiGe drivers

Each published row gives the figures as its publication states them, from the part of it that the
row names, and its last column says whether they were measured or simulated. "Not given" marks a
figure that this part does not state. HOUMZ's row comes from the run named at the top.

{comparison_table(values, gain_range(run))}
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default="build/signoff/houmz", help="the driver's sign-off run folder")
    parser.add_argument("--run-out", default="build/signoff/houmz_out", help="the output stage's run folder")
    parser.add_argument("--name", required=True, help="names the run in the datasheet")
    parser.add_argument("--output", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        plots = []
        eye = os.path.join(ROOT, "doc", "datasheet_eye_tt.png")
        houmz_plot.eye(os.path.join(args.run, "spec", "pam4", "tt", "pam4_24.txt"),
                       os.path.join(ROOT, "tests", "cases", "prbs7_pam4.json"), eye, "")
        plots.append(("PAM4 eye at 2.4 Vppd, typical", eye, "28 GBd PRBS7 PAM4 at 2.4 Vppd, maximum control, "
                      "typical corner (pam4 run at tt; schematic front end, OUT extracted)."))
        compression = os.path.join(ROOT, "doc", "datasheet_compression.png")
        compression_plot(args.run, compression)
        plots.append(("Compression at 1 GHz", compression, "Output fundamental against input at 1 GHz, maximum "
                      "control, typical corner (p1db run at tt; schematic front end, OUT extracted)."))
        s21 = os.path.join(ROOT, "doc", "datasheet_s21.png")
        gain = os.path.join(ROOT, "doc", "datasheet_gain_law.png")
        made = model_plots(args.run, s21, gain)
        if s21 in made:
            plots.append(("S21dd at nine controls", s21, "S21dd of the whole driver at vgc = 0 to VCC in eighths, "
                          "typical corner (model run at tt; transistors, OUT extracted)."))
        if gain in made:
            plots.append(("Gain against control", gain, "Gain at 100 MHz against vgc, model over transistors, "
                          "typical corner (model run at tt)."))
        if len(made) < 2:
            print("datasheet: the model run left no S21dd or gain-law files; those curves are not drawn", flush=True)
        plots.append(("The drawn output stage", os.path.join(ROOT, "doc", "houmz_out_layout.png"),
                      "The output stage as drawn by layout/houmz_out.py (make layout-png)."))
        text = document(args.run, args.run_out, args.name, plots)
    except (DatasheetError, houmz_meas.MeasureError, KeyError, OSError) as error:
        print(f"datasheet: {error}; no datasheet written", file=sys.stderr)
        return 1
    with open(os.path.join(ROOT, args.output), "w") as f:
        f.write(text)
    print(f"datasheet: wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
