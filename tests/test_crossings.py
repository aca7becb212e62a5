"""Tables of the crossing runs: figures read from each run's first line, failures kept."""

import pytest

from doc import crossings
from doc.crossings import CrossingsError


def test_run_figures_in_order(tmp_path):
    path = tmp_path / "loop.ss_hot_low.txt"
    path.write_text("loop ss_hot_low: code=31, pm_deg=75.8, crossover_khz=270.5 and 2 more\n"
                    "Not a sign-off.\n")
    figures, failure = crossings.read_run(path)
    assert list(figures.items()) == [("code", "31"), ("pm_deg", "75.8"), ("crossover_khz", "270.5")]
    assert failure is None


def test_run_that_printed_no_figure_is_a_failure(tmp_path):
    path = tmp_path / "flat.ff_hot_low.txt"
    path.write_text("flat ff_hot_low: the post of bench flat exited with 1\n")
    figures, failure = crossings.read_run(path)
    assert figures == {} and "exited with 1" in failure


def test_garbled_or_empty_run_fails(tmp_path):
    path = tmp_path / "dac.ss_hot_low.txt"
    path.write_text("dac ss_hot_low: unit_na=9.09, =0.5\n")
    with pytest.raises(CrossingsError, match="cannot read"):
        crossings.read_run(path)
    path.write_text("")
    with pytest.raises(CrossingsError, match="empty"):
        crossings.read_run(path)


def test_table_lists_failed_corners(tmp_path):
    for corner in crossings.CORNERS:
        text = "dac {}: unit_na=9.1, half_shift_lsb=0.5\n".format(corner)
        if corner == "ff_hot_low":
            text = "dac ff_hot_low: the deck failed\n"
        (tmp_path / f"dac.{corner}.txt").write_text(text)
    lines, failed = crossings.bench_table(tmp_path, "dac")
    assert failed == [("ff_hot_low", "dac ff_hot_low: the deck failed")]
    assert "   * - run failed" in lines
    assert lines.count("   * - unit_na") == 1
