"""Rail-ramp record: the power-up order"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import rail_ramp_report as rr  # noqa: E402
import gen_rails  # noqa: E402

DEVICES = [
    ("houmz_out", "xdut.xout.xqh", gen_rails.HBT, {}),
    ("houmz_vga", "xdut.xvga.xq1", gen_rails.HBT, {}),
    ("houmz_bias", "xdut.xbias.xmpsw", "sg13_hv_pmos", {}),
]


def case(qh, q1, vds):
    return {"vce": {"xdut.xout.xqh": qh, "xdut.xvga.xq1": q1}, "vds": {"xdut.xbias.xmpsw": vds},
            "vgd": {"xdut.xbias.xmpsw": vds - 0.1}}


def results(vcc_first_qh, vcco_first_qh):
    """One corner with every case: VCC-first cases hold XQH at the first figure, VCCO-first at
    the second."""
    cases = {}
    for order, names in rr.ORDERS:
        qh = vcc_first_qh if order == "VCC first" else vcco_first_qh
        for name in names:
            cases[f"{name}_1u"] = case(qh, 1.2, 2.5)
    return {"tt": cases}


def test_recommends_the_order_with_the_lower_vce():
    print("rail order: VCC first at 1.65 V against VCCO first at 2.9 V")
    rows, sentence = rr.order_rows(results(1.65, 2.9), DEVICES)
    assert sentence.startswith("Recommended order: VCC before VCCO on power-up")
    assert "1.650 V at most (xdut.xout.xqh), over the card's 1.6 V" in sentence
    assert "against 2.900 V" in sentence
    assert len(rows) == 4


def test_recommends_vcco_first_when_it_is_lower():
    print("rail order: VCCO first within the card's value")
    _, sentence = rr.order_rows(results(2.0, 1.5), DEVICES)
    assert sentence.startswith("Recommended order: VCCO before VCC on power-up")
    assert "within the card's value" in sentence


def test_missing_case_leaves_the_order_undecided():
    print("rail order: a VCCO-first case missing")
    data = results(1.65, 2.9)
    for name in dict(rr.ORDERS)["VCCO first"]:
        del data["tt"][f"{name}_1u"]
    rows, sentence = rr.order_rows(data, DEVICES)
    assert "not decided" in sentence
    assert any("not run" in row for row in rows)
