#!/usr/bin/env python3
"""HOUMZ datasheet plots"""
import argparse
import json
import sys

import numpy as np

import houmz_meas


def eye(wave, pattern_path, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, v = houmz_meas.read_wave(wave, "vd")
    with open(pattern_path) as f:
        pattern = json.load(f)
    ui, first, symbols = float(pattern["ui_s"]), float(pattern["t_first_s"]), pattern["symbols"]
    m = houmz_meas.pam4_levels(t, v, symbols, ui, first, 0.0, 4 * ui)
    start = first + m["delay_s"]                 # symbol k's centre is start + (k + 1/2) ui
    end = first + len(symbols) * ui + m["delay_s"]
    keep = (t >= start) & (t <= end)
    phase = ((t[keep] - start) % (2 * ui)) / ui  # 0..2 UI, centres at 0.5 and 1.5
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=100)
    order = np.argsort(t[keep])
    tt, vv, pp = t[keep][order], v[keep][order], phase[order]
    breaks = np.where(np.diff(pp) < 0)[0] + 1
    for seg_t, seg_v in zip(np.split(pp, breaks), np.split(vv, breaks)):
        ax.plot(seg_t, seg_v, color="tab:blue", lw=0.5, alpha=0.5)
    for level in m["levels"]:
        ax.axhline(level, color="grey", lw=0.6, ls=":")
    ax.set_xlim(0, 2)
    ax.set_xlabel("time (UI, 35.7 ps)")
    ax.set_ylabel("v(tp, tn) (V)")
    ax.set_title(title or f"V3 - V0 = {m['swing']:.3f} Vppd, eye ratio {m['eye_ratio']:.3f}",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"eye plot {out}: swing {m['swing']:.4f} Vppd, rlm {m['rlm']:.4f}, eye_ratio {m['eye_ratio']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    e = sub.add_parser("eye")
    e.add_argument("wave")
    e.add_argument("pattern")
    e.add_argument("out")
    e.add_argument("--title", default="")
    args = parser.parse_args(argv)
    eye(args.wave, args.pattern, args.out, args.title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
