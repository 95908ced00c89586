"""Overdrive record tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import overdrive_report as od  # noqa: E402

DEVICES = [
    ("houmz_vga", "xdut.xvga.xq5", "npn13g2", {}),
    ("houmz_out", "xdut.xout.xq3a", "npn13g2", {}),
    ("houmz_vga", "xdut.xvga.xm5", "sg13_hv_nmos", {}),
]


def log_text(vce=1.2, vbe=0.3, vgs=1.0, vds=2.0, vgd=1.5, out_vce=1.45, done=True):
    lines = [
        "overdrive rail vcc 3.3",
        "overdrive rail vcco 5.25",
        "overdrive drive gain_100m 12.5",
        "overdrive drive emf_vppd 0.48",
        "overdrive swing settled_vppd 2.81",
        "overdrive swing peak_vppd 3.02",
        "overdrive swing start_v 0.0012",
        f"overdrive vce xdut.xvga.xq5 {vce}",
        f"overdrive vbe_reverse xdut.xvga.xq5 {vbe}",
        f"overdrive vce xdut.xout.xq3a {out_vce}",
        "overdrive vbe_reverse xdut.xout.xq3a 0.1",
        f"overdrive vgs xdut.xvga.xm5 {vgs}",
        f"overdrive vds xdut.xvga.xm5 {vds}",
        f"overdrive vgd xdut.xvga.xm5 {vgd}",
    ]
    return "\n".join(lines + (["overdrive done"] if done else [])) + "\n"


def write(tmp_path, text, name="run.log"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_known_values(tmp_path):
    found = od.read_log(write(tmp_path, log_text(vce=1.234, vds=2.5)), DEVICES)
    assert found["vce"]["xdut.xvga.xq5"] == pytest.approx(1.234)
    assert found["vds"]["xdut.xvga.xm5"] == pytest.approx(2.5)
    assert found["swing"]["settled_vppd"] == pytest.approx(2.81)
    assert found["drive"]["emf_vppd"] == pytest.approx(0.48)


def test_ratings_differ_by_kind(tmp_path):
    # an HBT fails over the card's 1.6 V, an sg13_hv MOS only over 3.3 V, not over the card's 3.0 V
    found = od.read_log(write(tmp_path, log_text(vce=1.7, vgs=3.1, vds=3.4)), DEVICES)
    failed = od.failures({"tt": found}, DEVICES)
    assert {(f[0], f[2]) for f in failed} == {("xdut.xvga.xq5", "vce"), ("xdut.xvga.xm5", "vds")}
    vds = next(f for f in failed if f[2] == "vds")
    assert vds[5] == 3.3 and vds[3] == pytest.approx(3.4)


def test_reverse_vbe_over_card(tmp_path):
    found = od.read_log(write(tmp_path, log_text(vbe=1.65)), DEVICES)
    assert [(f[0], f[2]) for f in od.failures({"ss_cold": found}, DEVICES)] == [("xdut.xvga.xq5", "vbe_reverse")]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    low = od.read_log(write(tmp_path, log_text(vds=2.1), "a.log"), DEVICES)
    high = od.read_log(write(tmp_path, log_text(vds=2.9), "b.log"), DEVICES)
    pairs = [("tt", low), ("ff_hot", high)][::order]
    assert od.worst(dict(pairs), "vds", "xdut.xvga.xm5") == (pytest.approx(2.9), "ff_hot")


def test_report_marks_failures(tmp_path, monkeypatch):
    monkeypatch.setattr(od, "run_dir", lambda corner: str(tmp_path))
    found = od.read_log(write(tmp_path, log_text(vce=1.72, out_vce=1.55)), DEVICES)
    text, failed = od.report({"tt": found}, [], DEVICES)
    assert len(failed) == 1
    assert "- xdut.xvga.xq5 (vga): VCE 1.720 V at tt, over 1.6 V" in text
    assert "**1.720**" in text
    assert "xdut.xout.xq3a (1.550 V)" in text
    assert "| tt | 3.300 | 5.250 | 12.50 | 0.480 | 2.810 | 3.020 | 1.2 |" in text


def test_netlist_source(tmp_path, monkeypatch):
    monkeypatch.setattr(od, "run_dir", lambda corner: str(tmp_path))
    (tmp_path / "cells.spice").write_text("* The cells of bench overdrive\n* houmz_out, extracted by Magic\n"
                                          ".subckt houmz_out a\n.ends\n* houmz_vga\n.subckt houmz_vga a\n.ends\n")
    assert od.netlists("tt") == "front end schematic, OUT extracted"
    (tmp_path / "cells.spice").write_text("* houmz_vga\n.subckt houmz_vga a\n.ends\n")
    assert od.netlists("tt") == "every block schematic"


def test_missing_log_fails(tmp_path):
    with pytest.raises(od.RunError, match="no run log"):
        od.read_log(str(tmp_path / "absent.log"), DEVICES)


def test_garbled_value_fails(tmp_path):
    with pytest.raises(od.RunError, match="unreadable"):
        od.read_log(write(tmp_path, log_text(vds="2.1x")), DEVICES)


def test_unfinished_run_fails(tmp_path):
    with pytest.raises(od.RunError, match="end"):
        od.read_log(write(tmp_path, log_text(done=False)), DEVICES)


def test_aborted_run_fails(tmp_path):
    with pytest.raises(od.RunError, match="stopped"):
        od.read_log(write(tmp_path, "doAnalyses: TRAN:  Timestep too small\n" + log_text()), DEVICES)


def test_missing_device_fails(tmp_path):
    text = "".join(l + "\n" for l in log_text().splitlines() if "xdut.xvga.xm5" not in l or "vgd" not in l)
    with pytest.raises(od.RunError, match="xdut.xvga.xm5 has no vgd"):
        od.read_log(write(tmp_path, text), DEVICES)
