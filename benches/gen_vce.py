#!/usr/bin/env python3
"""vce bench generator"""
import argparse
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "vce.sp")
TOP, TOP_INST = "houmz_top", "xdut"
TOP_NETS = "inp inn outp outn vgc iref vcc vcco 0".split()      # the fixture's nets on houmz_top's ports
HBT, HV = "npn13g2", ("sg13_hv_nmos", "sg13_hv_pmos")
OUTPUT_STAGE = "houmz_out"


def read_subckts(folder):
    """{name: (ports, [(instance, nodes, model)])} from every .spice file in folder."""
    subckts = {}
    for path in sorted(glob.glob(os.path.join(folder, "*.spice"))):
        lines = []
        for raw in open(path):
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        name = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                name = words[1].lower()
                subckts[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif key.startswith(".ends"):
                name = None
            elif name and key.startswith("x"):
                fields = [w.lower() for w in words if "=" not in w]
                subckts[name][1].append((fields[0], fields[1:-1], fields[-1]))
    return subckts


def walk(subckts, cell, path, nets, found):
    """Records (cell, path, model, {terminal: net}) for every kit HBT and HV MOS below cell."""
    ports, instances = subckts[cell]
    def net(node):
        if node in ("0", "gnd") and "gnd" not in nets:
            return "0"
        return nets.get(node, f"{path}.{node}")
    for inst, nodes, model in instances:
        if model in subckts:
            inner = subckts[model][0]
            if len(inner) != len(nodes):
                raise SystemExit(f"{cell}.{inst}: {len(nodes)} nodes for {model}'s {len(inner)} ports")
            walk(subckts, model, f"{path}.{inst}", dict(zip(inner, map(net, nodes))), found)
        elif model == HBT:
            found.append((cell, f"{path}.{inst}", model, dict(zip("cbe", map(net, nodes[:3])))))
        elif model in HV:
            found.append((cell, f"{path}.{inst}", model, dict(zip("dgsb", map(net, nodes[:4])))))


def v(net):
    return "0" if net == "0" else f"v({net})"


def vec(path):
    return re.sub(r"[^a-z0-9]", "_", path.split(".", 1)[1])


CONTROLS = (("lo", "0"), ("hi", "$vcc_op"))    # vgc = 0 and vgc = VCC; the rows take the worse
TARGET, LOW, HIGH = 2.424, 2.4, 2.448            # aim 1 % over 2.4 Vppd; accept 2.4 to 2.448


def control_block(tag, vgc, out, other, hv, card, names):
    """ngspice lines for one gain control: amplitude from the 100 MHz gain, corrected on the
    calibration block's settled levels (a short run, then up to two full runs), probes written
    only when the final run's settled V3 - V0 lies in [LOW, HIGH]."""
    def run(label, stop):
        return f"""let ah = $amp_{tag}/2
set amph = "$&ah"
alter esp gain = $amph
alter esn gain = -$amph
tran 1p {stop}
let vd = v(tp)-v(tn)
meas tran cal_v3 avg vd from=500p to=678.6p
meas tran cal_v0 avg vd from=928.6p to=1107.1p
let swing = cal_v3-cal_v0
echo "vce {tag}: {label}, settled swing $&swing V"
let a = $amp_{tag}*{TARGET}/swing
set amp_{tag} = "$&a"
"""
    probes = "\n".join(out + other + hv + [line for group in card.values() for line in group])
    card_writes = "".join(f"wrdata hv_{kind}_{tag}.txt vd {names(lines)}\n" for kind, lines in card.items())
    return f"""* ---- gain control {tag}: vgc = {vgc}
alter vgc dc = {vgc}
alter esp gain = 0.5
alter esn gain = -0.5
ac lin 1 1e8 1e8
let g = mag(v(tp)-v(tn))/0.5
let a = {TARGET}/g
set amp_{tag} = "$&a"
{run("calibration run", "1.15n")}{run("run 1", "3.3n")}if swing < {LOW} or swing > {HIGH}
{run("run 2", "3.3n")}end
if swing >= {LOW} and swing <= {HIGH}
{probes}
wrdata vce_out_{tag}.txt vd {names(out)}
wrdata vce_other_{tag}.txt vd {names(other)}
wrdata hv_{tag}.txt vd {names(hv)}
{card_writes}else
echo "vce {tag}: settled swing misses {LOW} to {HIGH} Vppd: no probe written"
end
"""


def deck_text():
    subckts = read_subckts(os.path.join(ROOT, "cells"))
    found = []
    walk(subckts, TOP, TOP_INST, dict(zip(subckts[TOP][0], TOP_NETS)), found)
    out = [f"let vce_{vec(p)} = {v(t['c'])}-{v(t['e'])}" for c, p, m, t in found if m == HBT and c == OUTPUT_STAGE]
    other = [f"let vce_{vec(p)} = {v(t['c'])}-{v(t['e'])}" for c, p, m, t in found if m == HBT and c != OUTPUT_STAGE]
    hv = [f"let vds_{vec(p)} = {v(t['d'])}-{v(t['s'])}\nlet vgd_{vec(p)} = {v(t['g'])}-{v(t['d'])}"
          for c, p, m, t in found if m in HV]
    # the card's safe-area values, reported beside the rating: gate to body, source and drain to
    # body, and the gate against the VCC rail
    mos = [(p, t) for c, p, m, t in found if m in HV]
    card = {"vgb": [f"let vgb_{vec(p)} = {v(t['g'])}-{v(t['b'])}" for p, t in mos],
            "vjb": [f"let vsb_{vec(p)} = {v(t['s'])}-{v(t['b'])}\nlet vdb_{vec(p)} = {v(t['d'])}-{v(t['b'])}"
                    for p, t in mos],
            "gate": [f"let vgcc_{vec(p)} = {v(t['g'])}-v(vcc)" for p, t in mos]}
    if not out or not other:
        raise SystemExit("no HBT found in the output stage or outside it: the cells were not read")
    names = lambda lines: " ".join(l.split()[1] for block in lines for l in block.split("\n"))
    blocks = "".join(control_block(tag, vgc, out, other, hv, card, names) for tag, vgc in CONTROLS)
    return f"""HOUMZ vce: peak VCE of every HBT and VDS/VGD of every sg13_hv MOS over a 28 GBd PAM4 burst
* Generated by benches/gen_vce.py from cells/*.spice; do not edit (make benches/vce.sp).
* 0-3-0 steps at 2.4 Vppd or a little more, at the lowest and the highest gain control.
* {len(out)} output-stage HBTs, {len(other)} other HBTs, {len(hv)} sg13_hv MOS.
.param amp=1 vgcv={{vdd}}
.include cells/houmz_top.spice
.include benches/houmz_fixture.inc
.include tests/cases/steps_pam4_pwl.inc
* 10 Tohm from every node to ground (0.5 pA at 5.25 V): without it the first operating point
* found no solution at tt with VCCO 5.25 V on 56c63bc, while the same netlist converged to one
* point with a nodeset on cm alone (doc/notes/vce-operating-point.md)
.option rshunt=1e13
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcc_op = v(vcc)
set vcc_op = "$&vcc_op"
{blocks}.endc
.end
"""


def write_decks(decks, generator, description):
    """Write each deck, or with --check report the ones that differ from what would be written."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--check", action="store_true")
    if parser.parse_args().check:
        stale = [p for p, text in decks.items() if not os.path.exists(p) or open(p).read() != text]
        for path in stale:
            print(f"{os.path.relpath(path, ROOT)} is stale: run python3 benches/{generator}.py")
        return 1 if stale else 0
    for path, text in decks.items():
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as f:
            f.write(text)
        print(f"{generator}: wrote {os.path.relpath(path, ROOT)}")
    return 0


def main():
    return write_decks({DECK: deck_text()}, "gen_vce", __doc__.split("\n")[0])


if __name__ == "__main__":
    sys.exit(main())
