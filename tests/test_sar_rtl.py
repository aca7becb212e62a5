import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from model import bgr_model as model

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "cases" / "bgr_cal_table_tb.sv"
LSB = 0.4e-3


def boundary_offsets(lsb=LSB, margin=0.02):
    """Mid-code offsets a little either side of every code boundary, and beyond both ends.
    The search moves from code k - 1 to k where VA - VB at mid code is (k - 32.5) LSB."""
    edges = (np.arange(1, model.CODES) - model.MID_CODE - 0.5) * lsb
    offsets = np.concatenate([edges - margin * lsb, edges + margin * lsb])
    return np.concatenate([offsets, [-40 * lsb, 40 * lsb, 0.0]])


def comparator_table(offsets, lsb, unit_errors, half_errors):
    """Offset that the comparator sees at every code, as sar_search forms it, one row a part."""
    codes = np.arange(model.CODES)
    rows = []
    for vos, errors, half_error in zip(offsets, unit_errors, half_errors):
        seen = model.offset_at_code(np.full(model.CODES, vos), codes, lsb, errors)
        rows.append(seen + lsb / 2 * (1 + half_error))
    return np.array(rows)


def run_rtl(table, folder):
    """Codes that bgr_cal settles on, driven by the table in Icarus."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed, and the RTL search can't be run")
    words = np.round(table * 1e9).astype(np.int64).ravel()
    if np.any(np.abs(words) >= 2 ** 31):
        raise ValueError("comparator input beyond 32 bits of nV")
    memory = folder / "table.hex"
    memory.write_text("".join(f"{int(word) & 0xFFFFFFFF:08x}\n" for word in words))
    program = folder / "table_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program),
                    str(BENCH), str(ROOT / "rtl" / "bgr_cal.sv")], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(program), f"+table={memory}",
                             f"+parts={table.shape[0]}"],
                            capture_output=True, text=True, check=True, timeout=600)
    assert "FAIL" not in result.stdout, result.stdout
    found = re.findall(r"^part (\d+) code (\d+)$", result.stdout, re.MULTILINE)
    assert [int(part) for part, _ in found] == list(range(table.shape[0])), result.stdout
    return np.array([int(code) for _, code in found])


def test_rtl_and_model_find_the_same_codes_at_every_boundary(tmp_path):
    offsets = boundary_offsets()
    count = offsets.size
    zeros = np.zeros((count, model.CODES - 1))
    expected = model.sar_search(offsets, LSB)

    # every code is reached, and each boundary pair lands on neighbouring codes
    assert set(expected) == set(range(model.CODES))
    edges = model.CODES - 1
    assert np.all(expected[edges:2 * edges] - expected[:edges] == 1)

    table = comparator_table(offsets, LSB, zeros, np.zeros(count))
    assert np.array_equal(run_rtl(table, tmp_path), expected)


def test_rtl_and_model_agree_with_a_mismatched_dac(tmp_path):
    rng = np.random.default_rng(5)
    count = 200
    offsets = rng.uniform(-14e-3, 14e-3, count)
    unit_errors = rng.normal(0, 0.03, (count, model.CODES - 1))
    half_errors = rng.normal(0, 0.05, count)
    expected = model.sar_search(offsets, LSB, unit_errors, half_errors)
    table = comparator_table(offsets, LSB, unit_errors, half_errors)
    assert np.array_equal(run_rtl(table, tmp_path), expected)


def test_a_short_table_fails(tmp_path):
    table = comparator_table([0.0], LSB, np.zeros((1, model.CODES - 1)), [0.0])
    with pytest.raises((AssertionError, subprocess.CalledProcessError)):
        # the table holds one part, and the second part reads unknown entries
        run_rtl(np.vstack([table, table])[:, :40], tmp_path)
