"""Results table tests"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
import results_table as rt  # noqa: E402


def run_folder(tmp_path, rows):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{r},{w},{v},,schematic\n" for r, w, v in rows))
    return tmp_path


def line(table, row):
    return next(l for l in table.splitlines() if l.startswith(f"| {row} |"))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(tmp_path, order):
    rows = [("gain_1g", "tt", 22.6), ("gain_1g", "ss_hot", 20.4), ("power", "tt", 590.0), ("power", "ss", 610.0)]
    table = rt.table(run_folder(tmp_path, rows[::order]), "test run")
    assert "| 20.4 dB | ss_hot | yes |" in line(table, "gain_1g")
    assert "| 610 mW | ss | yes |" in line(table, "power")


def test_unmet_and_missing(tmp_path):
    table = rt.table(run_folder(tmp_path, [("gain_1g", "tt", 22.6), ("gain_1g", "ff_hot", 17.5)]), "test run")
    assert "| 17.5 dB | ff_hot | no |" in line(table, "gain_1g")
    assert "| not measured |" in line(table, "bw_3db")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        rt.table(run_folder(tmp_path, [("gain_1g", "tt", "22.6x")]), "test run")


def test_source_and_other_configuration(tmp_path):
    # a named source replaces signoff's word; another configuration's rows come without a caption
    table = rt.table(run_folder(tmp_path, [("gain_1g", "tt", 22.6)]), "test run", source="OUT extracted")
    assert line(table, "gain_1g").endswith("| yes | OUT extracted |")
    (tmp_path / "out").mkdir()
    extra = rt.table(run_folder(tmp_path / "out", [("out_gain_1g", "tt", 12.8)]), "test run",
                     "signoff/houmz_out.toml", "OUT extracted", caption=False)
    assert not extra.startswith("Figures") and "| 12.8 dB | tt | yes | OUT extracted |" in line(extra, "out_gain_1g")
