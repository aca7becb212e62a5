import math

import pytest

from model import bgr_model, lvout_model

SEGMENT = (0.69, 72, 34.4e3)


def test_divider_known_answer_and_order():
    segment = bgr_model.resistor_sigma(*SEGMENT)
    # 10 above and 20 below: share 1/3 of sqrt(1/10 + 1/20)
    expected = segment / 3 * math.sqrt(0.15)
    assert lvout_model.divider_ratio_sigma(10, 20, *SEGMENT) == pytest.approx(expected, rel=1e-12)
    # the tap at 1/3 instead takes twice the share
    assert lvout_model.divider_ratio_sigma(20, 10, *SEGMENT) == pytest.approx(2 * expected,
                                                                              rel=1e-12)
    # a halving divider of two segments: sigma of one segment over sqrt 2
    assert lvout_model.divider_ratio_sigma(1, 1, *SEGMENT) == pytest.approx(
        segment / math.sqrt(2), rel=1e-12)


def test_divider_without_segments_fails():
    with pytest.raises(ValueError):
        lvout_model.divider_ratio_sigma(0, 20, *SEGMENT)


def test_offset_pair_and_scaled_loads():
    pair = bgr_model.vth_sigma("nfet_01v8", 20, 20)
    load = bgr_model.vth_sigma("pfet_01v8", 8, 4)
    devices = [("nfet_01v8", 20, 20, 10e-6)] * 2 + [("pfet_01v8", 8, 4, 2e-6)] * 2
    expected = math.sqrt(2 * pair ** 2 + 2 * (load * 0.2) ** 2)
    assert lvout_model.offset_sigma(devices, 10e-6) == pytest.approx(expected, rel=1e-12)
    # the pair alone is sqrt 2 of one device
    assert lvout_model.offset_sigma(devices[:2], 10e-6) == pytest.approx(pair * math.sqrt(2),
                                                                         rel=1e-12)


def test_offset_bad_inputs_fail():
    with pytest.raises(ValueError):
        lvout_model.offset_sigma([("nfet_01v8", 20, 20, 10e-6)], 0)
    with pytest.raises(ValueError):
        lvout_model.offset_sigma([("nfet_01v8", 20, 20, -1e-6)], 10e-6)
    with pytest.raises(KeyError):
        lvout_model.offset_sigma([("nfet_09v9", 20, 20, 1e-6)], 10e-6)
