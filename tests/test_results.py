"""Results page: rows named from the configuration, sources, statuses and worst values."""

import json
import pathlib
import shutil

import pytest

from doc import results
from doc.results import ResultsError

CASE = pathlib.Path(__file__).parent / "cases" / "results" / "bandgap"
ROWS = [
    {"name": "vref", "figure": "startup.vref_v", "about": "VREF after calibration",
     "min": 1.15, "max": 1.29},
    {"name": "flat_drift", "figure": "flat.flat_drift_ppm", "about": "flat current drift",
     "max": 20, "out_of_reach": ["one", "two", "three"]},
    {"name": "untrimmed", "figure": "calib.vos_untrimmed_mv", "about": "untrimmed offset",
     "stretch": True},
]


def copy_case(tmp_path):
    folder = tmp_path / "bandgap"
    shutil.copytree(CASE, folder)
    return folder


def test_rows_named_with_source_and_status():
    _, table, values = results.load(CASE, ROWS)
    assert [cells["name"] for cells in table] == ["vref", "flat_drift", "untrimmed"]
    assert [cells["From"] for cells in table] == ["extracted op-amp", "schematic",
                                                  "extracted op-amp"]
    assert [cells["Status"] for cells in table] == [
        "met", "missed, pending, out of reach", "measured (stretch)"]
    assert values["untrimmed"] == [("tt sample 1", 1.4), ("tt sample 2", -3.5),
                                   ("tt sample 3", 0.2)]


def test_row_out_of_order_fails():
    with pytest.raises(ResultsError, match="is not"):
        results.load(CASE, [ROWS[1], ROWS[0], ROWS[2]])


def test_row_count_differs_fails():
    with pytest.raises(ResultsError, match="rows in table.md"):
        results.load(CASE, ROWS[:2])


def test_bench_without_source_fails():
    rows = [dict(ROWS[0], figure="nobench.vref_v")] + ROWS[1:]
    with pytest.raises(ResultsError, match="no source"):
        results.load(CASE, rows)


def test_garbled_table_fails(tmp_path):
    folder = copy_case(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 1.2376 | V |", "| 1.2376 V |", 1))
    with pytest.raises(ResultsError, match="cannot read row"):
        results.load(folder, ROWS)


def test_garbled_value_fails(tmp_path):
    folder = copy_case(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("1.2374", "1.2374x"))
    with pytest.raises(ResultsError, match="cannot read"):
        results.load(folder, ROWS)


def test_missing_report_fails(tmp_path):
    folder = copy_case(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(ResultsError, match="report.json"):
        results.load(folder, ROWS)


def test_unknown_status_fails(tmp_path):
    folder = copy_case(tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text().replace("met on the schematic", "fine"))
    with pytest.raises(ResultsError, match="status"):
        results.load(folder, ROWS)


@pytest.mark.parametrize("order", [1, -1])
def test_corner_worst_both_orders(order):
    values = {"offset": [("tt sample 1", 0.2), ("tt sample 2", -0.45), ("tt sample 3", 0.3),
                         ("ss_cold sample 1", 0.1)][::order],
              "margin": [("tt", 60.0), ("tt", 55.5), ("ss_cold", 70.0)][::order]}
    assert results.corner_worst({"name": "offset", "max": 0.5}, values, "tt") == -0.45
    assert results.corner_worst({"name": "margin", "min": 55}, values, "tt") == 55.5
    assert results.corner_worst({"name": "offset", "max": 0.5}, values, "ff_hot") is None


def test_report_verdict_is_named():
    report = json.loads((CASE / "report.json").read_text())
    assert results.verdict_line(report) == "SIGNOFF OPEN"


def test_replace_block_needs_one_pair_of_markers():
    text = "head\n<!-- a -->\nold\n<!-- b -->\ntail\n"
    assert results.replace_block(text, "<!-- a -->", "<!-- b -->", "new", "x") == "head\nnew\ntail\n"
    with pytest.raises(ResultsError, match="exactly one"):
        results.replace_block(text.replace("<!-- b -->", ""), "<!-- a -->", "<!-- b -->", "new", "x")
    with pytest.raises(ResultsError, match="exactly one"):
        results.replace_block(text + "<!-- a -->\n", "<!-- a -->", "<!-- b -->", "new", "x")


def test_corner_figures_of_a_row_without_values_fail():
    rows = {"vref": (ROWS[0], {"Limit": "at least 1.15, at most 1.29", "From": "extracted op-amp"})}
    limit, figures, source = results.corner_figures(
        rows, {"vref": [("tt", 1.2062), ("ff_hot", 1.2054)]}, "vref", "{:.4f}")
    assert figures == ["1.2062", "", "1.2054"] and source == "extracted op-amp"
    with pytest.raises(ResultsError, match="no value"):
        results.corner_figures(rows, {}, "vref", "{:.4f}")
    with pytest.raises(ResultsError, match="not in the configuration"):
        results.corner_figures(rows, {}, "tc", "{:.1f}")
