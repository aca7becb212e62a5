"""Mismatch terms of the low-voltage output: the divider's ratio and the buffer's offset."""

import math

from model.bgr_model import resistor_sigma, vth_sigma


def divider_ratio_sigma(top_units, bottom_units, width, length, resistance):
    """Relative sigma of the tap ratio bottom / (top + bottom) of a divider of equal
    res_high_po segments, top_units of them above the tap and bottom_units below."""
    if top_units < 1 or bottom_units < 1:
        raise ValueError("a divider needs at least one segment either side of the tap")
    segment = resistor_sigma(width, length, resistance)
    share = top_units / (top_units + bottom_units)
    return share * segment * math.sqrt(1 / top_units + 1 / bottom_units)


def offset_sigma(devices, gm_input):
    """Input-referred offset sigma in volts of an amplifier whose input devices have gm_input.

    Each entry of devices is (device, width, length, gm): one transistor whose threshold
    mismatch reaches the input scaled by its gm over gm_input. List both devices of a pair.
    """
    if not gm_input > 0:
        raise ValueError("the input transconductance must be positive")
    total = 0.0
    for device, width, length, gm in devices:
        if gm < 0:
            raise ValueError(f"negative gm for {device}")
        total += (vth_sigma(device, width, length) * gm / gm_input) ** 2
    return math.sqrt(total)
