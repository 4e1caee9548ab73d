Design review
=============

The plan was reviewed before any design work by reviewers who read only the
requirements and the plan and worked each case by hand. A second review of the
plan added cases R1 to R5. The table keeps each finding with its failing case,
its severity, the fix that was applied to the plan or the circuit, and the test
or run that covers it. A result is given only where that run was made, and it
names the run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, and its result
   * - O1
     - A tail capacitor makes the buffer run class B or C, the collector swing
       reaches 0.45 to 0.62 V, and the off device sees 1.47 V Vce at tt.
     - serious
     - No tail capacitor, collector amplitude A = a1 I Rp with a1 measured,
       Rp about 135 ohm, coupling capacitor at least six times the gate load.
     - quadrature bench prints a_v, a_g_v and vce_max_v at every corner.
       In the whole sign-off run of this commit: a_v 0.373 V, a_g_v 0.326 V and vce_max_v 1.40 V at tt, high linearity.
   * - O2
     - Taking the RC branch for I inverts the sign of the IF quadrature.
     - moderate
     - CR outputs drive the I buffer, RC outputs the Q buffer, both rings take
       the same port order.
     - row function_typical, and the sign of phase_error_deg. In the whole sign-off run of this commit: if_quadrature_deg 89.9 at tt, phase_error_deg -0.05 at tt.
   * - O3
     - A plain 45:1 mirror gives about 3.2 mA instead of 4.5 mA, because the
       diode and the tails run at different Vds.
     - moderate
     - The tail gate comes from a replica (npn13G2 over a tenth-size nMOS)
       inside a loop.
     - rows tail_current_high_linearity, tail_current_low_power and
       tail_loop_stability. In the whole sign-off run of this commit: tail current 4.56 mA at tt, 4.22 to 4.81 mA over the corners (missed, listed); phase margin 105 degrees at tt, not measured at slow_cold (listed).
   * - O4
     - A vbb replica of the buffer needs about 1 mA.
     - moderate
     - vbb hangs from vdd through an rppd drop, and the power was recounted.
     - row power. In the whole sign-off run of this commit: 11.99 mW at tt, met.
   * - O5
     - At -30 dBm RF the IF is 3 to 5 mV, and reltol 1e-3 moves the gain by up
       to 0.8 dB.
     - moderate
     - RF at -20 dBm, every deck sets reltol=1e-4 and method=gear.
     - one conversion run at reltol 1e-4 against 1e-5. conversion deck of that run at tt, repeated with reltol 1e-5: cg_db moved by 0.0003 dB.
   * - L1
     - vbb at Vbe + 0.18 V leaves the tail no headroom at slow_cold and drives
       Vce to 1.51 to 1.77 V at 0 C and 1.32 V; power-up was not covered.
     - serious
     - vbb = vdd - delta, buffer HBTs at low current density, A at most
       0.42 V.
     - row vce_max over both supply and temperature ends, row
       vce_max_powerup, tail_vds_min_v printed. In the whole sign-off run of this commit: vce_max 1.439 V at worst (slow_cold, 1.08 V, 0 C, high linearity, +6 dBm), met; vce_max_powerup 1.36 V at worst, met; mean tail Vds with the LO on 0.11 V at slow_cold.
   * - L2
     - A 160 ohm tank at Q = 10 needs an added capacitor whose spread detunes
       it by about 2 dB, and IIP3 falls below +8 dBm at the capacitor corners.
     - serious
     - No tank capacitor, the inductor resonates with the collector load, an
       rppd brings the loaded Q to about 2.5.
     - a_g_v printed at every corner, and the iip3 row (not built yet).
       In the whole sign-off run of this commit: a_g_v 0.29 to 0.34 V over the corners; the iip3 row is not built yet (listed).
   * - L3
     - No corner stood at the worst point for conversion gain and IIP3.
     - moderate
     - The slow_hot corner (ss, 1.08 V, 70 C, bcs passives) was added.
     - both conversion-gain rows at slow_hot. In the whole sign-off run of this commit: cg_high_linearity -5.95 to -4.57 dB over the four corners, slow_hot included, met on the schematic.
   * - B1
     - A fixed vbb drop cannot hold the buffer input window over the 6 dB LO
       step and the polyphase spread, so the stronger output saturates the
       conducting device at +6 dBm.
     - serious
     - delta steps with the range, 0.10 V in low power and 0.15 V in high
       linearity.
     - vbc_max_v printed in both ranges, row vce_max over the crossing of
       range and LO power. In the whole sign-off run of this commit: vbc_max_v 0.57 V at tt and 0.68 V at slow_cold in high linearity, above the 0.5 V of the plan (printed, no row); row vce_max met.
   * - B2
     - A balun ratio of 0.7 leaves the conversion gain 0.4 dB from the -11 dB
       row before extraction.
     - serious
     - Balun ratio about 0.85.
     - row cg_high_linearity at slow_hot, and the iip3 row (not built yet).
       block testbench of the rings: ratio 0.85 at tt. In the whole sign-off run of this commit: cg_high_linearity met at slow_hot on the schematic; the extracted core and the iip3 row are not built yet (listed).
   * - B3
     - Isolation from conversion runs pushes the whole run over the 30-minute
       aim.
     - moderate
     - Isolation is measured in the quadrature bench with the LO alone.
     - CPU time of each bench and wall time of the whole run in the design
       notes. the whole sign-off run of this commit took 11 min 20 s on 8 cores; CPU times per bench are in the design notes.
   * - B4
     - A replica at the DC tail Vds makes the tails carry 1.13 to 1.44 times
       their share once the LO raises the common emitters, and Vce reaches
       1.485 V at slow_cold.
     - serious
     - The replica must see the tails' mean Vds with the LO on, or the tail
       must stay saturated.
     - tail_current rows at every corner in both ranges, vce_max. In the whole sign-off run of this commit: tail rows missed at fast_hot and slow_cold (listed), vce_max met.
   * - B5
     - Mismatch leakage has a Rayleigh amplitude, so mean - 3 sigma lies about
       14 dB below the RMS isolation, and a 45 dB target gives about 31 dB.
     - serious
     - Isolation budget is a mean of at least 55 dB at every mismatch corner.
     - both lo_rf_isolation rows with their samples. In the whole sign-off run of this commit: mean - 3 sigma 56.2 dB at worst, met on the schematic.
   * - B6
     - The collector amplitude window of 0.35 to 0.42 V does not hold over the
       rppd corners.
     - moderate
     - See R5: the tails are a fixed ratio of ibias, and the window is judged
       over corners.
     - a_v and vbc_max_v printed at every corner. In the whole sign-off run of this commit: a_v 0.354 to 0.406 V in high linearity, 0.312 to 0.354 V in low power (row collector_swing_low_power missed at slow_hot, listed).
   * - R1
     - Short benches start from an operating point without LO, so a tail loop
       that senses the LO-on common emitter is read before it settles.
     - moderate
     - The gate-line bypass was cut to 0.15 pF, so the loop settled within 2.5 ns of the LO start in the block bench of the first bias_gen, and the conversion and quadrature benches settle for 3 ns. The runs share no results, so the suggested operating point taken from a long run is not used. Rows tail_settled_* fail a run whose tail current still drifts.
     - In the whole sign-off run of this commit: tail_settled_low_power met; tail_settled_high_linearity -1.10 % at slow_cold, missed and listed. Every vce_max run starts from an operating point without LO.
   * - R2
     - An IIP3 fitted to single-tone compression reads Re(c) and can pass a
       mixer that misses +8 dBm.
     - serious
     - The model is not built yet. Its fit must take a complex cubic
       coefficient from IF amplitude and phase, and a two-tone run on the
       extracted core must be compared with it.
     - not built yet, listed in signoff/pending under the iip3 rows.
   * - R3
     - Isolation is budgeted at +6 dBm LO only, and the low-power range falls
       short of 35 dB by the mean - 3 sigma rule.
     - serious
     - The isolation is judged with its samples in both ranges at every corner that the rows name, slow_hot included. The leakage of the built rings is far below the plan's estimate, so no resizing was made.
     - row lo_rf_isolation_low_power with its samples. In the whole sign-off run of this commit: mean - 3 sigma 56.2 dB in low power at worst, met on the schematic; the extracted core is not drawn yet.
   * - R4
     - I/Q balance and isolation are never judged at slow_hot, the corner of
       lowest LO swing.
     - moderate
     - Rows of the project's own hold gain imbalance, phase error at the three frequencies and isolation at slow_hot in both ranges, with 10 samples each.
     - In the whole sign-off run of this commit: gain imbalance -0.27 dB (high linearity, met) and -0.78 dB (low power, missed); phase error -8.5 and -9.5 degrees (missed); isolation 59.0 and 58.2 dB (met). The misses are listed.
   * - R5
     - A tail current that tracks the rppd corner cannot stay within 5 % of
       4.5 mA, and the described reference cannot track anyway.
     - moderate
     - The tails are a fixed ratio of ibias, the tracking claim is dropped and
       the tank is sized for the rppd spread.
     - In the whole sign-off run of this commit: rows collector_swing_high_linearity met (0.354 to 0.406 V) and collector_swing_low_power missed at slow_hot (0.312 V), listed. The tails copy 4.5 times ibias through the replica loop.
