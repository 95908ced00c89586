#!/usr/bin/env python3
"""Runs of the rails benches"""
import datetime
import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "benches/rails.toml"


def folder(bench, corner):
    return os.path.join("build", "rails", f"{bench}.{corner}")


def commit():
    """The commit the run simulates, and whether cells/ or benches/ differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", "cells", "benches")
    return head + (" with uncommitted changes in cells/ or benches/" if dirty else "")


def command(bench, corner, config=CONFIG, at=None):
    """The signoff sim command line of one run, as a list."""
    words = ["signoff", "sim", config, bench, "--corner", corner]
    return words + (["--at", at] if at else [])


def run(bench, corner, label, config=CONFIG, at=None):
    """One signoff sim of a rails deck at one corner, in its own folder, with its log and commit."""
    out = folder(bench, corner)
    print(f"{label}: {bench} at {corner} started", flush=True)
    done = subprocess.run(command(bench, corner, config, at) + ["--out", out],
                          cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(ROOT, out + ".log"), "w") as f:
        f.write(done.stdout + done.stderr)
    with open(os.path.join(ROOT, out + ".commit"), "w") as f:
        f.write(commit() + "\n")
    print(f"{label}: {bench} at {corner} done (exit {done.returncode})", flush=True)


def made(bench, corner):
    """'commit, day' of a run, or 'unknown'."""
    path = os.path.join(ROOT, folder(bench, corner) + ".commit")
    if not os.path.exists(path):
        return "unknown"
    day = datetime.date.fromtimestamp(os.path.getmtime(path)).isoformat()
    return f"{open(path).read().strip()}, {day}"
