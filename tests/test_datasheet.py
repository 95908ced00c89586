"""datasheet generator checks"""
import os
import re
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


RUN = {"gain_1g": [(20.6, "ss_hot"), (22.47, "tt")], "bw_3db": [(22.1, "tt"), (17.02, "ss_hot")],
       "swing_p1db": [(3.31, "tt"), (2.891, "ff_hot")], "power": [(683.6, "tt")],
       "rlm": [(0.9647, "tt"), (0.9277, "ff_hot")]}


def test_comparison_houmz_row_from_the_run():
    print("datasheet: HOUMZ's comparison row takes the run's worst figures")
    text = datasheet.comparison_table(RUN, "11.3 to 22.3 dB at 100 MHz")
    houmz = next(line for line in text.splitlines() if line.startswith("| HOUMZ"))
    for figure in ("2.891 Vppd", "22.47 dB at 1 GHz at tt", "17.02 GHz or more", "683.6 mW at tt",
                   "RLM 0.9277 or more", "11.3 to 22.3 dB"):
        assert figure in houmz
    empty = datasheet.comparison_table({}, "not measured")
    houmz = next(line for line in empty.splitlines() if line.startswith("| HOUMZ"))
    assert "17.02" not in houmz and houmz.count("not measured") >= 5


def test_comparison_published_rows_carry_figures():
    print("datasheet: every published row has its figures, a venue and a year")
    text = datasheet.comparison_table(RUN, "")
    rows = [line for line in text.splitlines()[2:] if not line.startswith("| HOUMZ")]
    assert len(rows) == len(datasheet.PUBLISHED) >= 2
    for entry, row in zip(datasheet.PUBLISHED, rows):
        assert all(str(entry[name]).strip() for name in datasheet.COLUMNS)
        assert "not stated" not in row
        assert re.search(r", (19|20)\d\d, vol\. \d+", entry["design"])
        assert entry["figures"].startswith(("measured", "simulated"))
        assert row.count("|") == len(datasheet.COLUMNS) + 1
    assert "Section 3" in datasheet.PUBLISHED[0]["design"]


def test_comparison_row_without_a_figure_fails():
    print("datasheet: a published row without its power fails")
    entry = dict(datasheet.PUBLISHED[0])
    del entry["power"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.comparison_table(RUN, "", published=(entry,))
    entry["power"] = "  "
    with pytest.raises(datasheet.DatasheetError):
        datasheet.comparison_table(RUN, "", published=(entry,))


RECORD = ("# Rail ramp\n\nRun: `signoff sim benches/rails.toml rail_ramp --corner tt` on commit {c}, 2026-12-20.\n\n"
          "schematic, one rail at a time. Each case below runs with ramps of 1 us and of 100 us,\n"
          "and more.\n\nRecommended order: VCC before VCCO on power-up; 1.654 V at most.\n")


def test_rail_order_names_ramps_bias_and_fast_ramps(tmp_path):
    print("datasheet: the rail-order row names its ramps, its bias and the 100 ns ramps")
    record = tmp_path / "rail_ramp.md"
    record.write_text(RECORD.format(c=datasheet.EARLIER_BIAS[0]))
    text = datasheet.rail_order_text(str(record))
    assert "1 us and 100 us ramps on " + datasheet.EARLIER_BIAS[0] in text
    assert "precedes OUT's present taps" in text and text.endswith(datasheet.FAST_RAMPS)
    assert datasheet.rail_order_source(str(record)) == datasheet.EARLIER_BIAS_SOURCE
    record.write_text(RECORD.format(c="0123abc"))
    text = datasheet.rail_order_text(str(record))
    assert "precedes" not in text and "0123abc" in text and text.endswith(datasheet.FAST_RAMPS)
    assert datasheet.rail_order_source(str(record)) == datasheet.RAIL_ORDER_SOURCE
    record.write_text(RECORD.format(c="0123abc").replace("ramps of 1 us and of 100 us", "ramps"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rail_order_text(str(record))


def test_pad_load_from_the_top_level(tmp_path):
    print("datasheet: the pad load comes from the top level's four pad capacitors")
    assert datasheet.pad_load() == "50 fF"
    top = tmp_path / "top.spice"
    top.write_text("CPADIP inp gnd 50f\nCPADIN inn gnd 50f\nCPADOP outp gnd 50f\nCPADON outn gnd 100f\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.pad_load(str(top))


def test_offset_row_carries_its_conditions():
    print("datasheet: the offset row says it is typical and maximum control only, and where it fails")
    text = datasheet.key_table({"offset": [(1.0, "tt sample 1"), (7.5, "tt sample 2")]}, SPECS)
    offset = next(line for line in text.splitlines() if line.startswith("| offset (stretch)"))
    assert "Typical corner and maximum gain control only" in offset and "fails at the hot corners" in offset


CROSSED = ("# Crossed corners\n\nRun on 2026-12-21, commit 0123abc, front end schematic and OUT extracted.\n\n"
           "## Whole-driver rows\n\n"
           "| g_a | loop | loop_pm | met on the schematic | 84.13 deg (at least 60) at g_a |\n"
           "| g_b | loop | loop_pm | {verdict} on the schematic | {pm} deg (at least 60) at g_b |\n"
           "| g_b | loop | cm_pm | met on the schematic | 89.9 deg (at least 60) at g_b |\n")


def test_offset_loop_row_from_the_crossed_record(tmp_path):
    print("datasheet: the offset loop's row takes its margin, cases, misses and commit from the crossed record")
    record = tmp_path / "crossed.md"
    record.write_text(CROSSED.format(verdict="met", pm="79.95"))
    words, missed, commit = datasheet.crossed_loop(str(record))
    assert words.startswith("Phase margin 79.95 deg or more over the 2 cases of the grid (lowest at g_b)")
    assert missed == [] and commit == "0123abc" and "signoff/pending" not in words
    record.write_text(CROSSED.format(verdict="missed", pm="0"))
    words, missed, _ = datasheet.crossed_loop(str(record))
    assert missed == ["g_b"] and words.endswith("Misses the 60 deg row at g_b (signoff/pending)")
    record.write_text(CROSSED.format(verdict="met", pm="80").replace("Run on", "Ran on"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossed_loop(str(record))
