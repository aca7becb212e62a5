rasa-bandgap datasheet
======================

rasa-bandgap gives a 1.235 V reference from a 1.71 to 1.89 V supply over 0 to 85 C, for the ADC
of a wearable biopotential monitor. It needs no production trim: at every power-up the error
amplifier is calibrated against its own offset by a 6-bit successive-approximation search, and the
code is held until the next power-up.

Every figure on this page comes from ``signoff run signoff/bandgap.toml`` on commit 62edc4d
(2026-12-25), unless it names another run. The op-amp with its trim DAC is drawn, and every
bench that contains it simulates its extracted netlist; the core, the bias generator and the
start-up circuit are schematic netlists with estimated wire loads. Figures from a bench without
the op-amp say "schematic", and the model figures come from ``model/bgr_model.py`` with
parameters taken from block runs at the same corner.

Operation
---------

The core is a Kuijk loop. The op-amp forces the tops of two equal resistor legs (VA over one
pnp, VB over R1 and eight pnps) to the same voltage, so

    VREF = VBE1 + (R2/R1) (VT ln 8 - Vos) - Vos

with R2/R1 = 10. An input offset Vos of the op-amp reaches VREF multiplied by about 12, which is
why the op-amp trims itself.

At power-up the start-up circuit injects current into VREF and starts the bias generator. It
releases por_n once VREF has passed about 0.9 V and the supply has passed a level of 1.42 to
1.59 V at the three corners and up to 1.62 V at the crossings (it follows the headroom of the
bias generator's pfets; ``startup_block``, schematic, and ``doc/crossings.rst``), so a slow
supply ramp does not calibrate on a low supply. The logic then holds cal high for four clock cycles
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
     - 95.5
     - 95.9
     - 95.3
   * - lowest VREF in the 10 us after the loop closes (V)
     - 1.133
     - 1.134
     - 1.123
   * - with cal held low, VREF within 1 % through the start-up circuit alone, codes 31 and 32 (us)
     - 1.5, 1.6
     - 2.9, 3.3
     - 0.6, 0.5
   * - supply at which por_n is released, rising, VREF held (V, schematic)
     - 1.53
     - 1.59
     - 1.42
   * - supply at which por_n falls again (V, schematic)
     - 1.26
     - 1.32
     - 1.12

After 1 us, 100 us and 1 ms supply ramps the power-up ends at the same code as after the 10 us
ramp on four of five mismatch seeds at ss_cold, and one step away on the fifth after the 1 ms
ramp, with at most 0.185 mV of residual offset (``ramps`` bench).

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
     - reference for a high-impedance input, 2 pF load as specified (see "Load on VREF")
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
     - low until VREF has passed the release level and the supply its own; ignores VREF dips
       shorter than about 1 us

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
     - 1.2347
     - 1.2349
     - 1.2323
   * - residual offset, worst seed (mV)
     - 0.5
     - 0.263 (20 seeds)
     - 0.185 (5 seeds)
     - 0.324 (5 seeds)
   * - offset before trim, largest of the seeds (mV)
     - none
     - 2.65 (20 seeds)
     - 2.74 (5 seeds)
     - 2.56 (5 seeds)
   * - box TC, 0 to 85 C, nominal devices (ppm/C)
     - 60
     - 14.3
     - 14.3
     - 14.0
   * - box TC, worst of 20 seeds at tt (ppm/C)
     - 100 (stretch)
     - 83.3
     -
     -
   * - loop phase margin, 2 pF (deg)
     - 55
     - 85.6
     - 86.0
     - 85.1
   * - loop crossover (kHz)
     -
     - 347
     - 273
     - 445
   * - DC loop gain (dB)
     -
     - 49.5
     - 48.9
     - 50.0
   * - gain margin (dB)
     -
     - 31.1
     - 31.7
     - 29.9
   * - PSRR at 1 kHz (dB)
     - 40
     - 50.2
     - 48.2
     - 51.9
   * - supply current after calibration (uA)
     - 40 at tt
     - 25.7
     - 20.9
     - 34.7
   * - trim step at the input (mV)
     -
     - 0.418
     - 0.382
     - 0.500
   * - trim range at the input (mV)
     -
     - +13.1 to -13.2
     - +12.0 to -12.1
     - +15.7 to -15.8
   * - trim DAC worst step error, nominal, and worst of 10 seeds at tt (LSB)
     - 0.5
     - 0.021, 0.278
     - 0.020
     - 0.033
   * - model against transistors, VREF over 0 to 85 C (mV)
     - 1.5
     - 0.14
     - 0.19
     - 0.22
   * - calibrated VREF 3-sigma, model, 1000 draws (%)
     - 0.5 (stretch)
     - 0.61
     - 0.56
     - 0.79
   * - noise 0.1 to 10 Hz, estimate from .noise (uV rms)
     - none
     - 142
     - 136
     - 147

The calibrated spread misses its stretch limit. At tt the model bench gives a residual offset
sigma of 0.12 mV after the search, which alone is 0.35 % of VREF at 3-sigma through the offset
gain of 12.05; the resistor mismatch (R1 is a single unit segment) and the pnps add the rest.
The worst-seed TC is high because the trim step follows n VT while the offset it cancels does
not, so the TC grows with the trim (``tc_code.png`` below); a temperature-flat DAC reference is
the planned fix.

Load on VREF
------------

VREF is meant for a high-impedance input: the 2 pF of the specification and no DC load. Its
first stage has a gain near 92, so a DC load shifts the trimmed offset (about 35 uV per uA at
the input, a hand estimate from the design review, not a run), and capacitance beyond a few tens of picofarads lowers the loop's phase margin.
The ``loop`` bench at tt with the drawn op-amp and extra capacitance on VREF (``--at cextra=``,
commit 5c66df9) gives:

.. list-table::
   :header-rows: 1

   * - Added to the 2 pF of MIM (pF)
     - 0
     - 2
     - 20
     - 50
     - 100
   * - Phase margin (deg)
     - 85.6
     - 84.3
     - 73.8
     - 61.5
     - 50.6
   * - Crossover (kHz)
     - 347
     - 346
     - 330
     - 296
     - 249

Up to about 50 pF in total keeps the margin above the 55 degrees of the specification. A
converter's sampling capacitor needs a buffer of its own.

Layout
------

.. image:: bgr_opamp_layout.png

The op-amp with its trim DAC is one cell, 164 by 154 um, drawn by ``layout/bgr_opamp.py``
(``make layout``) and checked by ``signoff run signoff/opamp.toml``: zero errors in KLayout's
deck and Magic's full rules, an LVS match of every device, and an extracted netlist that every
bench of ``signoff/bandgap.toml`` simulates. The input pair is drawn as four fingers a side in
ABBA order inside one lvtn region and the mirror loads the same way, each with a dummy finger at
both ends. The 63 DAC units, the 28 reference units and the half-unit fill an 8 by 12 array
with dummy rows and dummy fingers around it. Each group of four slots mirrored about both axes
belongs to one net, so bits 5 to 1 and the reference have their centroid at the array's centre;
the lone bit-0 unit and the half-unit sit next to the centre (6.5 um and 10 um from it). The
steering switches are outside the array. Cc is one 27.4 um MIM in the corner, Rz a
res_high_po strip beside it. Rows of devices take their nets up to met2 tracks and across to
met3 spines on the right edge, where the ports are labelled. The extracted wiring adds about
1.6 pF in all, most of it on idac (0.4 pF), where it does no harm.

Measured on the extracted cell alone (``bench/opamp_block.sp``, gain into 138 kOhm and 2 pF,
read at the inverting input), the open-loop gain is 70.2 to 70.5 dB and the GBW 3.2 to 5.1 MHz
over the three corners. The gain is below the 72 dB that the sizing aimed at, on the schematic
too; it is a stretch row of ``signoff/opamp.toml``.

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
``calib`` bench.

.. image:: tc_code.png

Box TC against the distance of the trim code from mid range, for the 20 mismatch seeds of the
``calib`` bench at tt. ``doc/plots.py`` draws these four figures from the run folders, and
``layout/plot.py`` draws the layout from the GDS (``make layout_picture``).
