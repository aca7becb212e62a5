rasa-bandgap datasheet
======================

rasa-bandgap gives a 1.238 V reference from a 1.71 to 1.89 V supply over 0 to 85 C, for the ADC
of a wearable biopotential monitor, and a buffered 0.825 V copy (vref_lv) that drives the
converter's sampling input. It needs no production trim. At every power-up the error amplifier
is calibrated against its own offset by a 6-bit successive-approximation search, and the code is
held until the next power-up.

Every figure on this page comes from ``signoff run signoff/bandgap.toml`` on commit 3119845
(2026-12-25), unless it names another run. The op-amp with its trim DAC is drawn, and every
bench that contains it simulates its extracted netlist. The core, the bias generator, the
start-up circuit and the low-voltage output are schematic netlists with estimated wire loads.
Figures from a bench without the op-amp say "schematic", and the model figures come from
``model/bgr_model.py`` with parameters taken from block runs at the same corner.

Operation
---------

The core is a Kuijk loop. The op-amp forces the tops of two equal resistor legs (VA over Q1, two
pnp units, and VB over R1 and Q2, sixteen units) to the same voltage, so

    VREF = VBE1 + (R2/R1) (VT ln 8 - Vos) - Vos

with R2/R1 = 10.38 (ten resistor units and a short segment). An input offset Vos of the op-amp
reaches VREF multiplied by about 12.4, which is why the op-amp trims itself. The short segment
sets VREF equal at 0 and 85 C, so what is left over temperature is the bow of VBE1, 1.3 mV.

At power-up the start-up circuit injects current into VREF and starts the bias generator. It
releases por_n once VREF has passed about 0.9 V, the supply has passed a level of 1.42 to
1.59 V at the three corners (up to 1.62 V at the crossings, ``doc/crossings.rst``), and a copy
of the flat current has passed its threshold. The logic then holds cal high for four clock
cycles and makes six decisions, one a clock, with both op-amp inputs on VA and the op-amp output
compared with VREF, which a copy of the core current holds meanwhile. Then cal falls, the op-amp
drives VREF and done rises. A half-unit of the trim DAC changes sides as cal falls, so the
search rounds to the nearest code instead of truncating.

The trim DAC takes its reference from a temperature-flat current (a pnp ΔVBE/R and a VBE/R in a
small loop inside the bias generator). The input pair's gm follows 1/R, and so does the flat
current, so the trim step is 0.414 to 0.424 mV at the three corners and hardly moves with
temperature. A part trimmed by several millivolts keeps its trim from 0 to 85 C.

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
     - 95.8
     - 96.2
     - 95.3
   * - lowest VREF in the 10 us after the loop closes (V)
     - 1.132
     - 1.119
     - 1.152
   * - with cal held low, VREF within 1 % through the start-up circuit alone, codes 31 and 32 (us)
     - 1.6, 1.7
     - 3.3, 3.1
     - 0.5, 0.5
   * - supply at which por_n is released, rising, VREF held (V, schematic)
     - 1.53
     - 1.59
     - 1.42
   * - supply at which por_n falls again (V, schematic)
     - 1.26
     - 1.32
     - 1.12

After 1 us, 100 us and 1 ms supply ramps the power-up ends at the same code as after the 10 us
ramp on every one of five mismatch seeds at ss_cold, except one step away on one seed after the
1 ms ramp, with at most 0.323 mV of residual offset (``ramps`` bench).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Note
   * - supply vdd (V)
     - 1.71
     - 1.8
     - 1.89
     - 
   * - temperature (C)
     - 0
     - 27
     - 85
     - 
   * - clock (kHz)
     - 100
     - 100
     - 100
     - the only frequency simulated; one decision a period
   * - supply ramp, 0 to vdd (us)
     - 1
     - 10
     - 1000
     - ``ramps`` bench at ss_cold
   * - capacitance on vref (pF)
     - 
     - 2
     - 50
     - MIM to vss; phase margin 55 degrees at about 50 pF
   * - DC load on vref (uA)
     - 
     - 0
     - 0
     - a high-impedance input only (see "Load on VREF")
   * - sampling capacitor on vref_lv (pF)
     - 
     - 2
     - 2
     - discharged to vss, connected 1 us every 10 us
   * - DC load on vref_lv (uA)
     - 0
     - 
     - 2
     - 
   * - logic inputs, low (V)
     - 
     - 
     - 0.3 vdd
     - kit buffers sky130_fd_sc_hd__buf_1 and inv_1
   * - logic inputs, high (V)
     - 0.7 vdd
     - 
     - 
     - 

Pins
----

.. list-table:: ``bgr_top`` (``ip/bgr_top.spice``)
   :header-rows: 1

   * - Pin
     - Type
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - 
   * - vref
     - analog out
     - 1.238 V
     - reference for a high-impedance input, 2 pF as specified
   * - vref_lv
     - analog out
     - 0.825 V, 2/3 of vref
     - buffered reference for the converter; at vss while lv_en is low
   * - lv_en
     - logic in
     - CMOS
     - 1 turns the buffer on, within 1 % in 30 us; 0 leaves no current in it
   * - cal
     - logic in
     - CMOS
     - 1 runs the op-amp as a comparator (reset state)
   * - trim5 to trim0
     - logic in
     - CMOS
     - trim code, binary, 32 is mid code
   * - cmp
     - logic out
     - rail to rail
     - 1 while the op-amp output is above VREF (cal high only)
   * - por_n
     - logic out
     - rail to rail
     - low until VREF, the supply and the flat current are up; ignores VREF dips shorter than about 1 us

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

Usage
-----

In a netlist the IP is one instance of ``bgr_top`` beside the calibration logic, with the
logic's reset taken from por_n:

::

    Xref vdd vss vref cal trim5 trim4 trim3 trim2 trim1 trim0 cmp por_n lv_en vref_lv bgr_top

In the system's SystemVerilog the logic is ``bgr_cal`` and the analog part is the behavioural
view ``views/bgr_top.sv`` (real-valued vref and vref_lv, por_n a fixed delay after the supply
passes its release level, cmp from the sign of a given offset at the code on the trim pins):

::

    bgr_top #(.OFFSET_MV(1.2)) reference (
        .vdd(supply), .vss(0.0), .vref(vref), .cal(cal),
        .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]),
        .trim2(trim[2]), .trim1(trim[1]), .trim0(trim[0]),
        .cmp(cmp), .por_n(por_n), .lv_en(lv_en), .vref_lv(vref_lv));

    bgr_cal calibration (
        .clk(clk_100k), .rst_n(por_n), .cmp(cmp),
        .cal(cal), .trim(trim), .done(reference_ready));

``tests/test_views.py`` runs the two together in Icarus and checks the code against the model's
search for offsets on both sides of code boundaries. The view's figures are the tt figures of
the model bench and the ``startup`` bench: a step of 0.414 mV, an offset gain of 12.42, VREF
with no offset left of 1.2395 V, and por_n 2.4 us after the supply passes 1.53 V.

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
     - 1.2376
     - 1.2374
     - 1.2357
   * - residual offset, worst seed (mV)
     - 0.5
     - 0.258 (20 seeds)
     - 0.185 (5 seeds)
     - 0.214 (5 seeds)
   * - offset before trim, largest of the seeds (mV)
     - none
     - 3.55 (20 seeds)
     - 2.27 (5 seeds)
     - 2.14 (5 seeds)
   * - box TC, 0 to 85 C, nominal devices (ppm/C)
     - 60
     - 12.4
     - 12.9
     - 12.7
   * - box TC, worst of 20 seeds at tt (ppm/C)
     - 100 (stretch)
     - 37.0
     - 
     - 
   * - loop phase margin, 2 pF (deg)
     - 55
     - 77.2
     - 77.2
     - 77.4
   * - loop crossover (kHz)
     - 
     - 329
     - 259
     - 420
   * - DC loop gain (dB)
     - 
     - 48.5
     - 48.0
     - 49.0
   * - gain margin (dB)
     - 
     - 20.5
     - 20.5
     - 20.5
   * - PSRR at 1 kHz (dB)
     - 40
     - 50.1
     - 48.1
     - 52.3
   * - supply current after calibration (uA)
     - 40 at tt
     - 28.5
     - 23.4
     - 37.8
   * - supply current, vref_lv on with 2 uA load (uA)
     - 40 at tt (own)
     - 36.0
     - 29.9
     - 47.4
   * - trim step at the input (mV)
     - 
     - 0.415
     - 0.424
     - 0.418
   * - trim range at the input, 31.5 steps either way (mV)
     - 
     - 13.1
     - 13.4
     - 13.2
   * - trim DAC worst step error, nominal, and worst of 10 seeds at tt (LSB)
     - 0.5
     - 0.021, 0.492
     - 0.024
     - 0.030
   * - model against transistors, VREF over 0 to 85 C (mV)
     - 1.5
     - 0.45
     - 0.44
     - 0.40
   * - calibrated VREF 3-sigma, model, 1000 draws (%)
     - 0.5 (stretch)
     - 0.40
     - 0.39
     - 0.46
   * - calibrated vref_lv 3-sigma, model, 1000 draws (%)
     - 
     - 0.51
     - 0.51
     - 0.56
   * - noise 0.1 to 10 Hz, estimate from .noise (uV rms)
     - none
     - 139
     - 135
     - 144

The calibrated spread meets its stretch limit at every corner. Quantisation sets most of it:
the search leaves a residual within half a step, 0.12 mV sigma, which reaches VREF through the
offset gain of 12.4 as 0.35 % at 3-sigma. The resistors (units of w=2.85 l=291) and the pnps
(Q1 of two units) add about 0.1 % each (``doc/draws.rst``). At vref_lv the divider's ratio
(0.04 % sigma) and the buffer's offset add to that; the model takes the buffer's offset from
its device gm at the corner (0.8 mV sigma, an upper bound, since the self-cascode devices count
in full, while 10 mismatch seeds of the ``lvout`` bench gave 0.51 mV).

The trim DAC's worst step error over 10 mismatch seeds, 0.49 LSB at the 31 to 32 carry, is close
to its 0.5 LSB limit. Those seeds are new draws, since every device added to the netlist
reorders ngspice's mismatch numbers, and the same row read 0.28 LSB on the draws before.

The curvature correction of the plan is not built (see the design notes and
``signoff/pending``), so VREF keeps its 1.3 mV bow.

Low-voltage output
------------------

bgr_lvout divides VREF by 3/2 with 30 equal res_high_po segments (1.03 MOhm, 1.2 uA) and buffers
the tap with an OTA, a cascoded nfet pair of 400 um2 a side on a self-cascoded pfet mirror,
driving an nfet follower onto a 20 pF MIM reservoir. A series resistor and capacitor at the
follower's gate set the dominant pole with a zero near 470 kHz. The divider stays on VREF
whatever lv_en is, and the hold source and the op-amp's replica sink carry its current during
calibration, so the calibration sees the same output current as the closed loop.

.. list-table::
   :header-rows: 1

   * - lv_en
     - 0
     - 1
   * - buffer
     - off, 6 nA of leakage at ff_hot
     - on, 5.5 uA
   * - vref_lv
     - pulled to vss
     - 2/3 of VREF, within 1 % 30 us after lv_en rises
   * - divider
     - on VREF, 1.2 uA
     - on VREF, 1.2 uA

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (own)
     - tt
     - ss_cold
     - ff_hot
   * - vref_lv, unloaded (V)
     - below 1.0
     - 0.823
     - 0.823
     - 0.823
   * - vref_lv against 2/3 of VREF, whole circuit, 2 uA load (%)
     - 0.5
     - -0.014
     - -0.020
     - -0.010
   * - error at the end of a 2 pF connection, block bench (%)
     - 0.1
     - 0.019
     - 0.050
     - 0.087
   * - the same, whole circuit (%)
     - 0.1
     - 0.018
     - 0.054
     - 0.021
   * - buffer loop gain, worst with and without the load (dB)
     - 60
     - 
     - 66.3 (worst corner)
     - 
   * - buffer phase margin with the reservoir, worst (deg)
     - 55
     - 
     - 
     - 64.6 (worst corner)
   * - VREF glitch when lv_en rises or falls, peak (mV)
     - 1.2
     - 0.67
     - 0.57
     - 0.79
   * - VREF glitch left 10 to 20 us later (mV)
     - 0.25
     - 0.009
     - 0.037
     - 0.007

The error at the end of a connection is read at a point of a damped ring. Between 0.8 and
0.97 us into each connection the error reaches 0.28 % at ff_hot, so a converter that samples
for less than 1 us sees more than the row. At two crossings outside the sign-off corners (85 C
with slow devices and low resistors, or fast devices and high resistors) the error at the end of
the connection is 0.142 % and 0.109 % (``doc/crossings.rst``), which is listed on
``signoff/pending``.

.. image:: lvout_kick.png

Load on VREF
------------

VREF is meant for a high-impedance input: the 2 pF of the specification and no DC load. Its
first stage has a gain near 92, so a DC load shifts the trimmed offset (about 35 uV per uA at
the input, a hand estimate of the design review, not a run), and capacitance beyond a few tens of
picofarads lowers the loop's phase margin. The converter takes vref_lv instead. The ``loop``
bench at tt with extra capacitance on VREF (``--at cextra=``, commit 3119845) gives:

.. list-table::
   :header-rows: 1

   * - Added to the 2 pF of MIM (pF)
     - 0
     - 2
     - 20
     - 50
     - 100
   * - Phase margin (deg)
     - 77.2
     - 76.1
     - 67.0
     - 56.2
     - 46.4
   * - Crossover (kHz)
     - 329
     - 328
     - 316
     - 287
     - 245

About 50 pF in all keeps the margin above the 55 degrees of the specification at tt.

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
(``calib`` bench). The curvature correction is not built, so there is no corrected curve to set
beside it. ``doc/sweeps.rst`` has the same at 1.71, 1.8 and 1.89 V.

.. image:: draws_histogram.png

Calibrated VREF of 1000 model parts at tt (``make draws``, ``doc/draws.rst``).

.. image:: powerup.png

Power-up at tt: the 10 us ramp, por_n, the calibration phase with cal high, and the closed loop
(``startup`` bench).

.. image:: offset_seeds.png

VA - VB at mid code against VA - VB after calibration, for the 30 mismatch seeds of the
``calib`` bench.

.. image:: tc_code.png

Box TC against the distance of the trim code from mid range, for the 20 mismatch seeds of the
``calib`` bench at tt. With the flat trim reference the TC no longer grows with the trim.
``doc/plots.py`` draws these figures from the run folders (the histogram comes from
``make draws``), and ``layout/plot.py`` draws the layout from the GDS
(``make layout_picture``).
