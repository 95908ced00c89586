"""datasheet generator checks"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "python"))
import datasheet  # noqa: E402


SPECS = {"gain_1g": {"name": "gain_1g", "min": 18, "unit": "dB", "about": "gain"},
         "offset": {"name": "offset", "max": 15, "unit": "mV", "about": "offset", "stretch": True}}


def test_key_table_min_typ_max():
    values = {"gain_1g": [(21.0, "tt"), (19.5, "ss_hot"), (23.0, "ff_cold")],
              "offset": [(1.0, "tt sample 1"), (7.5, "tt sample 2")]}
    text = datasheet.key_table(values, SPECS)
    gain = next(line for line in text.splitlines() if line.startswith("| gain |"))
    assert "19.5 dB (ss_hot)" in gain and "| 21 |" in gain and "23 dB (ff_cold)" in gain
    offset = next(line for line in text.splitlines() if line.startswith("| offset (stretch)"))
    assert "1 to 7.5" in offset


def test_key_table_not_measured():
    text = datasheet.key_table({}, SPECS)
    assert "| gain | not measured |" in text


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(str(tmp_path))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.printed(str(tmp_path / "run.log"))


def test_compression_needs_points(tmp_path):
    folder = tmp_path / "spec" / "p1db" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("p1db point: input 0.1, output fundamental 0.6 V\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.compression_plot(str(tmp_path), str(tmp_path / "c.png"))


def test_printed_reads_figures(tmp_path):
    (tmp_path / "run.log").write_text("noise\nicc_rest_ma = 48.4\ntotal_mw            =  6.8e+02 from= 1\n")
    found = datasheet.printed(str(tmp_path / "run.log"))
    assert found["icc_rest_ma"] == pytest.approx(48.4) and found["total_mw"] == pytest.approx(680)


def test_rail_order_read_from_the_record(tmp_path):
    print("datasheet: rail order from the rail-ramp record")
    record = tmp_path / "rail_ramp.md"
    record.write_text("# Rail ramp\n\nRecommended order: VCC before VCCO on power-up; more.\n")
    assert datasheet.order_of(str(record)) == "VCC before VCCO on power-up; more"
    record.write_text("# Rail ramp\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.order_of(str(record))
