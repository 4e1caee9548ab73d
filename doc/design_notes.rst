Design notes
============

Operating point
---------------

The figures below come from the testbenches at the typical corner (tt, 1.2 V,
27 C) unless a corner is named. Each names the run that made it.

The DC values come from operating points of the quadrature testbench deck
(no LO) as the whole sign-off run wrote it, and the LO-on values from the
quadrature runs of that same sign-off run.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt, high linearity
     - tt, low power
     - slow_cold, high linearity
     - fast_hot, high linearity
   * - vch (V)
     - 0.294
     - 0.294
     - 0.294
     - 0.282
   * - vgm (V)
     - 0.804
     - 0.703
     - 0.876
     - 0.708
   * - vgx (V)
     - 0.804
     - 0
     - 0.876
     - 0.708
   * - delta = vdd - vbb (V)
     - 0.147
     - 0.100
     - 0.160
     - 0.132
   * - vtail (V)
     - 0.737
     - 0.728
     - 0.946
     - 0.648
   * - tail current with LO on (mA, I and Q)
     - 4.56, 4.56
     - 4.55, 4.55
     - 4.38, 4.68
     - 4.76, 4.81
   * - mean tail Vds with LO on (V)
     - 0.30
     - 0.29
     - 0.11
     - 0.48
   * - collector amplitude a_v (V)
     - 0.373
     - 0.351
     - 0.406
     - 0.369
   * - main gate amplitude a_g_v (V)
     - 0.326
     - 0.310
     - 0.344
     - 0.310
   * - peak forward Vbc (V)
     - 0.57
     - 0.39
     - 0.68
     - 0.62

The peak forward Vbc of the conducting device exceeds the 0.5 V of the plan in
high linearity at every corner. It is printed for the designer and holds no
row. Part of it is a common-mode swing at twice the LO frequency on the
collectors, from the tail drain capacitance with no tail capacitor.

The RF balun gives a differential switch voltage of 0.85 times the available RF
voltage at tt (block testbench of the rings). The rings lose only about 3.4 dB
against the 7 dB of the first budget, so the conversion gain is -5.2 dB rather
than -8.4 dB at that ratio. A lower ratio would trade that margin for IIP3; the
choice waits for the model and its two-tone run.

One conversion run at tt was repeated with reltol 1e-5 instead of 1e-4 (the
deck of the whole sign-off run, run by hand with only that option changed).
cg_db moved from -5.1963 dB to -5.1966 dB and if_quadrature_deg from 89.880 to
89.869 degrees, while the analysis time rose from 11 s to 30 s.

Testbenches
-----------

Every deck starts from an operating point without LO and feeds the LO and RF
through 50 ohm sources from t = 0. The conversion and quadrature benches settle
for 3 ns before their windows, not the 1 ns and 0.5 ns of the first plan,
because the tail loop needs up to 2.5 ns after the LO starts at slow_cold (see
the failures below). The quadrature bench prints tail_drift_pct, the change of
each tail current from the first to the last quarter of its window, and the
rows tail_settled_high_linearity and tail_settled_low_power hold it within
1 %, so a run read before the loop has settled fails.

The stability bench opens the tail gate line at the replica gate with a 1 kH
inductor and injects through a 1 F capacitor. A second pair of LO buffers on
the driver side restores the gate load that the break removes, and their bases
hang on a copy of vbb so that their base current closes no loop of its own.

Run time
--------

Taken from the whole sign-off run of this commit (8 cores, wall time 11 min
20 s for the whole run, 667 s of it for the rows). The CPU time is ngspice's
own analysis time of each run.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - mean CPU time (s)
     - longest (s)
     - total (s)
   * - conversion
     - 88
     - 9.8
     - 13.2
     - 863
   * - quadrature
     - 392
     - 9.1
     - 14.9
     - 3547
   * - stability
     - 4
     - 0.05
     - 0.09
     - 0.2
   * - powerup
     - 8
     - 74
     - 79
     - 594

Each schematic run is far shorter than the first estimate (60 s and 15 s), so
the runs at slow_hot of the project's own rows fit within the 30-minute aim.

Design failures
---------------

Tail mirror ratio at the corners
   The first bias_gen mirrors (L = 1 um) gave tail currents 9 % low at
   slow_cold and 7.5 % high at fast_hot, because the sinks see 0.4 to 0.85 V
   against a 0.5 V diode and the tail pMOS has only 0.23 V of headroom. Stacked
   nMOS pairs (long bottom, wide top) and 2 um pMOS bring the error to about
   2.5 %.

Replica emitter offset
   The replica emitter must follow the mean of the two common emitters to a few
   mV, because 1 mV of Vds moves the near-triode tails by about 1 %. The level
   shift runs the replica at 1.5 times the emitter density of the shift diode,
   which takes back the drop of the shift current in the sense resistors.

Tail loop settling after the LO starts
   With 0.94 pF on the gate line the tail current took more than 4 ns to settle
   after the LO started, so short benches read it high. The bypass was cut to
   0.15 pF (the tail gates load the line as well), and the benches settle for
   3 ns. At slow_cold the first step is +43 % and settles within 2 % in 2.5 ns
   (block bench of bias_gen with two buffer stand-ins).

Stability bench reading a positive loop
   Opening the loop at the replica gate alone left the path from the gate line
   through the tails, the common emitters and the vbb drop to the replica
   emitter closed, and its gain exceeds one at the high-impedance gate line, so
   the bench read a negative loop gain at DC. Restoring the driver's load with
   buffers that draw their base current from vbb closed the same path again.
   The bench now opens the whole gate line, and the load buffers take their
   bases from a copy of vbb.

LO chain sized from small-signal AC
   Small-signal AC shows the buffer input as about 217 fF with a negative
   conductance, because the Miller gain is about 12. The large-signal load is
   much lighter. The balun and the filter were sized from transient runs.

Tank below resonance
   With 420 pH the tank sat below resonance with the 80 fF collector load, and
   the collector amplitude in low power was 0.32 V. The load inductor is now
   560 pH, with a 170 ohm rppd across it.

Buffer input window used up by drive alone
   With ten emitters a side, the base load fell at strong drive and the buffer
   input rose 2.3 to 2.5 times for the 6 dB LO step, against a window of 2.9.
   Five emitters a side bring it to 2.1 times.

Quadrature window past the end of the run
   The deck wrote the window end with six digits, which at 23.5 GHz lies 3 fs
   past the last time point, and the measurement refused the run. The deck now
   writes the number of LO periods, and the window end is computed from it.

Slow power-up of bias_gen
   In the first powerup runs the bias had not settled 40 ns after the ramp:
   vch sat at 0.14 V and the pMOS gate line was still moving. The cause was gate
   area. About 13 pF of pMOS mirror gates hung on a 50 uA diode, 3 pF of nMOS
   gates on the 100 uA ibias line, and the vch resistor with its bypass made an
   8 ns time constant. The mirror devices were shortened at the same W/L, the
   pMOS reference runs at 100 uA, the ladder at 100 uA with half the resistors,
   and the vch bypass is smaller. The powerup bench now runs 30 ns.

Tail runaway at power-up
   With the faster bias, the tail source raised the gate line to the rail before
   the level shift had brought the replica base up, so the tails ran far above
   4.5 mA and Vce reached 2.08 V at slow_cold, 0 C, 1.32 V (powerup bench). The
   tail source gate now lags the pMOS gate line through a 3 kohm rppd. The
   replica path is up before the source turns on, and the highest Vce in the
   same run is 1.23 V, its steady value.

Missed limits and attempts
--------------------------

Each row below was missed on the schematic in the whole sign-off run of this
commit. The first cut of the blocks counts as attempt 1 for each of them.

iq_phase_imbalance rows (locked, and the project's rows at slow_hot)
   Attempt 1: 3-sigma phase error of 6.5 to 9.6 degrees against 4, with a
   nominal error under 2 degrees. Four tt samples at 24 GHz were rerun with one
   family's mismatch turned off at a time. Without MOS mismatch the error
   changed by 2 to 4 degrees, while resistor, capacitor and HBT mismatch each
   moved it by about 1 degree or less, so the MOS devices carry most of the
   spread. Which devices (switches, tails or bias mirrors) has not been
   separated yet.

iq_gain_imbalance_low_power (locked, 0.51 dB at slow_cold) and its slow_hot row (0.78 dB)
   Attempt 1: the polyphase outputs split by 1.6 to 1.7 dB at the passive
   corners, and at 0 dBm LO the buffers limit only weakly (about 0.27 dB out for
   1 dB in), so 0.4 dB of nominal imbalance remains at slow_hot.

tail_current rows (4.22 to 4.81 mA against 4.275 to 4.725)
   Attempt 1: the first bias_gen read 4.35 to 4.73 mA with a slow power-up. The
   second, with short mirror devices for a fast power-up, reads 4.22 to
   4.81 mA. The single-stage replica loop has a DC gain of only 6 to 60 over
   the corners with the tail source near triode, and a separate driver stage
   for the gate line was tried in a block bench and left unstable (-45 degrees
   of phase margin) for lack of compensation.

tail_loop_stability (not measured at slow_cold)
   Attempt 1: the stability bench has no LO, so at slow_cold the tails sit at
   about 45 mV Vds and cannot carry 4.5 mA even with the gate line at vdd. The
   loop saturates and its DC gain is below one. More tail headroom (a smaller
   vbb drop, which now rises to 0.16 V with the base current at slow_cold) or
   a bench with the LO on is needed.

tail_settled_high_linearity (-1.10 % at slow_cold)
   Attempt 1: the loop is weakest at slow_cold, and the tail current still
   moves 3 ns after the LO starts.

collector_swing_low_power (0.312 V at slow_hot)
   Attempt 1: the tail current is a fixed ratio of ibias, so the collector
   amplitude follows the tank's rppd at the bcs corner.

Open items
----------

- The bias lines vgm and vgx settled in 35 to 40 ns after a change of hl in the
  block bench of the first bias_gen, against 20 ns in the plan. The second
  bias_gen doubles the ladder current, which should shorten the slew, but it
  has not been run. No testbench of the project holds this yet.
- delta = vdd - vbb follows the rppd corner and the base currents (0.132 to
  0.160 V in high linearity), beyond the 10 mV aimed for.
- The core is not drawn, and the model is not built.
