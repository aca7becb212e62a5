Notes on the crossing runs
--------------------------

These notes were written by reading each table above (``make crossings`` on commit 6bfcf45,
with the partial curvature correction, the flat loop's stacked units and the wider hold
switch).

Every crossing powers up with one por_n edge, calibrates (code 31, and 32 at ss_hot_reslow)
and closes the loop at 1.2045 to 1.2112 V, and with the flat loop's gate line pinned por_n
never rises. The correction's gain stays within 0.6 % of R2/Rc (its row allows 1 %), its sink
current stays between 15.6 and 58.8 nA, so it never has to source, and the flat loop keeps 78
degrees or more of phase margin. Every row that the crossings can be compared with holds there,
except one:

- The low-voltage output's error at the end of a 2 pF connection is 0.142 % at ss_hot_reslow
  and 0.109 % at ff_hot_reshigh, over the 0.1 % of its own row, as on the run before the
  correction. This case is on ``signoff/pending`` with the attempts to mend it (see the design
  notes).

Margins thinner than at the sign-off corners, recorded here rather than as rows:

- The op-amp tail has 0.120 V of VDS with slow devices at 85 C and low supply (0.120 V with
  high resistors as well), against the 0.15 V the plan asked for. Gain stays at 68.9 dB or more
  and GBW at 3.1 to 4.9 MHz, so nothing misses.
- With cal held low, VREF reaches its 1 % window through the start-up circuit alone in up to
  44 us (ss_hot_low), against 3.3 us before the correction. The hold loop of the correction
  settles after the core, and the row allows 200 us.
- The supply current reaches 40.5 uA at ss_hot_reslow (the specification states its 40 uA at
  1.8 V and 27 C only).
- The flat current's own drift is 35.4 to 40.5 ppm/C, as at the sign-off corners; its 20 ppm/C
  row is on ``signoff/pending``.
