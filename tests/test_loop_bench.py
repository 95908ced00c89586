"""Loop bench wiring tests"""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
BREAKS = {"spx": "outp", "snx": "outn", "cmx": "cm"}      # loop-bench net -> houmz_top net


def instances(text, inside=None):
    """{name: (nodes, model, params)} of X and C lines, from one subcircuit or the top level."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
        elif key == ".ends":
            current = None
        elif current == inside and key[0] in "xc":
            params = tuple(sorted(w.lower() for w in words[1:] if "=" in w))
            plain = [w.lower() for w in words[1:] if "=" not in w]
            found[key] = (plain[:-1], plain[-1], params)
    return found


def top_wiring():
    top = instances((ROOT / "cells/houmz_top.spice").read_text(), inside="houmz_top")
    return {name: ([{"gnd": "0"}.get(n, n) for n in nodes], model, params) for name, (nodes, model, params) in top.items()}


def bench_wiring(text):
    bench = instances(text)
    return {name: ([BREAKS.get(n, n) for n in nodes], model, params) for name, (nodes, model, params) in bench.items()
            if not re.match(r"cbd|cbc|xtl", name)}


def test_loop_bench_matches_top():
    assert bench_wiring((ROOT / "benches/loop.sp").read_text()) == top_wiring()


def test_a_changed_top_is_seen(tmp_path):
    text = re.sub(r"(XL1P vga_lp vcc houmz_coil l=)\S+", r"\g<1>0.3n", (ROOT / "benches/loop.sp").read_text())
    assert "l=0.3n" in text and bench_wiring(text) != top_wiring()
    text = (ROOT / "benches/loop.sp").read_text().replace("XDCOC spx snx in_op in_on", "XDCOC snx spx in_op in_on")
    assert bench_wiring(text) != top_wiring()
