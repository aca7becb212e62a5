rasa-bandgap datasheet
======================

rasa-bandgap gives a 1.236 V reference from a 1.71 to 1.89 V supply over 0 to 85 C, for the ADC
of a wearable biopotential monitor. It needs no production trim: at every power-up the error
amplifier is calibrated against its own offset by a 6-bit successive-approximation search, and the
code is held until the next power-up.

Every figure on this page comes from ``signoff run signoff/bandgap.toml`` on commit f3a5998
(2026-12-25) with schematic netlists, unless it names another run. No block is drawn yet, so no
figure is from an extracted layout. The model figures come from ``model/bgr_model.py`` with
parameters taken from block runs at the same corner.

Operation
---------

The core is a Kuijk loop. The op-amp forces the tops of two equal resistor legs (VA over one
pnp, VB over R1 and eight pnps) to the same voltage, so

    VREF = VBE1 + (R2/R1) (VT ln 8 - Vos) - Vos

with R2/R1 = 10. An input offset Vos of the op-amp reaches VREF multiplied by about 12, which is
why the op-amp trims itself.

At power-up the start-up circuit injects current into VREF and starts the bias generator. Once
VREF passes about 0.9 V it releases por_n. The logic then holds cal high for four clock cycles
and makes six decisions, one a clock, with both op-amp inputs on VA and the op-amp output
compared with VREF (held by a copy of the core current). Then cal falls, the op-amp drives VREF
and done rises. A half-unit of the trim DAC changes sides as cal falls, so the search rounds to
the nearest code instead of truncating.

.. list-table:: Power-up at 100 kHz, time after the 10 us supply ramp
   :header-rows: 1

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - done rises (us)
     - 95.0
     - 95.0
     - 95.0
   * - calibration done and VREF within 1 % (us)
     - 95.1
     - 95.1
     - 95.1
   * - lowest VREF in the 10 us after the loop closes (V)
     - 1.164
     - 1.164
     - 1.158
   * - with cal held low, VREF within 1 % through the start-up circuit alone (us)
     - 1.6
     - 3.1
     - 0.4

Pins
----

.. list-table:: ``bgr_top`` (``ip/bgr_top.spice``)
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - vref
     - analog out
     - reference, 2 pF load as specified
   * - cal
     - logic in
     - 1 runs the op-amp as a comparator (reset state)
   * - trim5 to trim0
     - logic in
     - trim code, binary, 32 is mid code
   * - cmp
     - logic out
     - 1 while the op-amp output is above VREF (cal high only)
   * - por_n
     - logic out
     - low until VREF has passed the release level; ignores dips shorter than about 1 us

.. list-table:: ``bgr_cal`` (``rtl/bgr_cal.sv``)
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - 100 kHz
   * - rst_n
     - in
     - asynchronous reset, from por_n
   * - cmp
     - in
     - comparator decision
   * - cal
     - out
     - high from reset until the last decision
   * - trim[5:0]
     - out
     - 100000 at reset, then the search result
   * - done
     - out
     - high once the code is held

Characteristics
---------------

Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, 0 C, resistors and capacitors high) and
ff_hot (ff, 1.89 V, 85 C, low). Offsets are the magnitude of VA - VB in the closed loop.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - VREF after calibration (V)
     - 1.17 to 1.27 at tt, 1.15 to 1.29
     - 1.2355
     - 1.2358
     - 1.2331
   * - residual offset, worst seed (mV)
     - 0.5
     - 0.200 (20 seeds)
     - 0.172 (5 seeds)
     - 0.245 (5 seeds)
   * - offset before trim, worst seed (mV)
     - none
     - 3.08 (20 seeds)
     - 2.49 (5 seeds)
     - 2.30 (5 seeds)
   * - box TC, 0 to 85 C, nominal devices (ppm/C)
     - 60
     - 14.8
     - 14.8
     - 14.6
   * - box TC, worst of 20 seeds at tt (ppm/C)
     - 100 (stretch)
     - 92.2
     -
     -
   * - loop phase margin, 2 pF (deg)
     - 55
     - 89.2
     - 89.4
     - 88.9
   * - loop crossover (kHz)
     -
     - 370
     - 288
     - 480
   * - PSRR at 1 kHz (dB)
     - 40
     - 51.2
     - 49.2
     - 52.9
   * - supply current after calibration (uA)
     - 40 at tt
     - 25.5
     - 20.8
     - 34.3
   * - trim step at the input (mV)
     -
     - 0.419
     - 0.384
     - 0.498
   * - trim range at the input (mV)
     -
     - +13.1 to -13.3
     - +12.0 to -12.2
     - +15.6 to -15.8
   * - model against transistors, VREF over 0 to 85 C (mV)
     - 1.5
     - 0.14
     - 0.20
     - 0.21
   * - calibrated VREF 3-sigma, model, 1000 draws (%)
     - 0.5 (stretch)
     - 0.62
     - 0.54
     - 0.79
   * - noise 0.1 to 10 Hz, estimate from .noise (uV rms)
     - none
     - 142
     - 137
     - 147

The calibrated spread misses its stretch limit. At tt the model bench gives a residual offset
sigma of 0.12 mV after the search, which alone is 0.35 % of VREF at 3-sigma through the offset
gain of 12.05; the resistor mismatch (R1 is a single unit segment) and the pnps add the rest.
The worst-seed TC is high because the trim step follows n VT while the offset it cancels does
not; a temperature-flat DAC reference is the planned fix.

Curves
------

.. image:: vref_temperature.png

VREF against temperature with the code held after calibration at 27 C, nominal devices
(``calib`` bench).

.. image:: powerup.png

Power-up at tt: the 10 us ramp, por_n, the calibration phase with cal high, and the closed loop
(``startup`` bench).

.. image:: offset_seeds.png

VA - VB at mid code against VA - VB after calibration, for the 30 mismatch seeds of the
``calib`` bench. ``doc/plots.py`` draws the three figures from the run folders.
