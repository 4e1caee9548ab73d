Design review
=============

The plan was reviewed before any design work by reviewers who read only the
requirements and the plan and worked each case by hand. A second review of the
plan added cases R1 to R5, the review of the first circuit V1 to V8, and the
review of the plan for the corners and the drawn core W1 to W5, the review of
the whole brief X1 to X6, the review of the plan for the balance work Y1 to
Y5, the review of attempt 5 of the balance work Z1 to Z9, the review of the
plan after attempt 5 P1 to P5 and the review of the tail filter T1 to T4. The
table keeps
each finding with its failing case, its severity, the fix that was applied to
the plan or the circuit, and the test or run that covers it. A result is given
only where that run was made. "The runs of this commit" are `signoff sim
signoff/mixer.toml BENCH --corner C` for every bench and corner (the same
decks and seeds as `signoff run`) on commit aecb716, whose circuit is that of
this commit, with the core extracted from its layout. The whole `.ci/run` of
commit d62cc5d, whose testbenches cap the transient step, reads within 0.04
degrees, 0.01 dB and 2 mV of them, and gives the model's figures.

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
     - quadrature bench prints a_v, a_g_v and vce_max_v at every corner. In
       the runs of this commit: a_v 0.401 V, a_g_v 0.338 V and vce_max_v 1.203
       V at tt, high linearity.
   * - O2
     - Taking the RC branch for I inverts the sign of the IF quadrature.
     - moderate
     - CR outputs drive the I buffer, RC outputs the Q buffer, both rings take
       the same port order.
     - row function_typical, and the sign of phase_error_deg. In the runs of
       this commit: if_quadrature_deg 89.96 at tt, phase_error_deg -0.27 at
       tt.
   * - O3
     - A plain 45:1 mirror gives about 3.2 mA instead of 4.5 mA, because the
       diode and the tails run at different Vds.
     - moderate
     - The tail gate comes from a replica (npn13G2 over a tenth-size nMOS)
       inside a loop.
     - rows tail_current_high_linearity, tail_current_low_power and
       tail_loop_stability. In the runs of this commit: tail current 4.28 to
       4.72 mA over the corners and both ranges, met; phase margin 89.7 to
       92.9 degrees at the LO-on operating point.
   * - O4
     - A vbb replica of the buffer needs about 1 mA.
     - moderate
     - vbb hangs from vdd through an rppd drop, and the power was recounted.
     - row power. In the runs of this commit: 13.42 mW at tt, met.
   * - O5
     - At -30 dBm RF the IF is 3 to 5 mV, and reltol 1e-3 moves the gain by up
       to 0.8 dB.
     - moderate
     - RF at -20 dBm. The LO-driven decks now run the trapezoidal rule at a
       capped step with reltol 1e-3 (commit a5de456): the cap, not the error
       control, sets the step, and reltol acts only on the Newton solve.
     - one conversion run at reltol 1e-4 against 1e-5. On the first circuit,
       the conversion deck at tt repeated with reltol 1e-5 moved cg_db by
       0.0003 dB. With the trapezoidal decks, conversion runs at slow_cold and
       slow_hot read cg_db within 0.006 dB of 0.25 ps, reltol 1e-5 runs
       (design notes, Run time).
   * - L1
     - vbb at Vbe + 0.18 V leaves the tail no headroom at slow_cold and drives
       Vce to 1.51 to 1.77 V at 0 C and 1.32 V; power-up was not covered.
     - serious
     - vbb = vdd - delta, buffer HBTs at low current density, A at most
       0.42 V.
     - row vce_max over both supply and temperature ends, row vce_max_powerup,
       tail_vds_min_v printed. In the runs of this commit: vce_max 1.302 V at
       worst (slow_cold, 1.08 V, 0 C, high linearity, +6 dBm), met;
       vce_max_powerup 1.218 V at
       worst (slow_cold), met; lowest tail Vds with the LO on 0.165 V at
       slow_cold.
   * - L2
     - A 160 ohm tank at Q = 10 needs an added capacitor whose spread detunes
       it by about 2 dB, and IIP3 falls below +8 dBm at the capacitor corners.
     - serious
     - No tank capacitor, the inductor resonates with the collector load, an
       rppd brings the loaded Q to about 2.5.
     - a_g_v printed at every corner, and the iip3 row. In the runs of this
       commit: a_g_v 0.25 to 0.34 V over the corners and both ranges. iip3
       +12.66 to +17.35 dBm over the corners in the `.ci/run` of commit
       d62cc5d, met.
   * - L3
     - No corner stood at the worst point for conversion gain and IIP3.
     - moderate
     - The slow_hot corner (ss, 1.08 V, 70 C, bcs passives) was added.
     - both conversion-gain rows at slow_hot. In the runs of this commit:
       cg_high_linearity -5.33 to -6.49 dB over the four corners, -5.33 dB at
       slow_hot, met on the extracted core.
   * - B1
     - A fixed vbb drop cannot hold the buffer input window over the 6 dB LO
       step and the polyphase spread, so the stronger output saturates the
       conducting device at +6 dBm.
     - serious
     - delta steps with the range, 0.10 V in low power and 0.15 V in high
       linearity.
     - vbc_max_v printed in both ranges, row vce_max over the crossing of
       range and LO power. In the runs of this commit: vbc_max_v 0.55 to 0.60
       V in high linearity, above the 0.5 V of the plan (printed, no row, see
       the design notes); row vce_max met.
   * - B2
     - A balun ratio of 0.7 leaves the conversion gain 0.4 dB from the -11 dB
       row before extraction.
     - serious
     - Balun ratio about 0.85.
     - row cg_high_linearity at slow_hot, and the iip3 row. In the runs of
       this commit: cg_high_linearity -5.33 dB at slow_hot on the extracted
       core, met; balun ratio 0.74 at tt in high linearity. iip3 +12.66 dBm at
       slow_hot in the `.ci/run` of commit d62cc5d, met with 4.66 dB to
       spare, so the ratio was kept.
   * - B3
     - Isolation from conversion runs pushes the whole run over the 30-minute
       aim.
     - moderate
     - Isolation is measured in the quadrature bench with the LO alone.
     - CPU time of each bench and wall time of the whole run, in the design
       notes (Run time).
   * - B4
     - A replica at the DC tail Vds makes the tails carry 1.13 to 1.44 times
       their share once the LO raises the common emitters, and Vce reaches
       1.485 V at slow_cold.
     - serious
     - The replica must see the tails' mean Vds with the LO on, or the tail
       must stay saturated.
     - tail_current rows at every corner in both ranges, vce_max. In the runs
       of this commit: tail rows met at every corner in both ranges (4.28 to
       4.72 mA), vce_max met.
   * - B5
     - Mismatch leakage has a Rayleigh amplitude, so mean - 3 sigma lies about
       14 dB below the RMS isolation, and a 45 dB target gives about 31 dB.
     - serious
     - Isolation budget is a mean of at least 55 dB at every mismatch corner.
     - both lo_rf_isolation rows with their samples. In the runs of this
       commit: mean - 3 sigma 66.9 dB at worst (fast_hot, high linearity), met
       on the extracted core.
   * - B6
     - The collector amplitude window of 0.35 to 0.42 V does not hold over the
       rppd corners.
     - moderate
     - See R5: the tails are a fixed ratio of ibias, and the window is judged
       over corners.
     - a_v and vbc_max_v printed at every corner. In the runs of this commit:
       a_v 0.370 to 0.404 V in high linearity, 0.307 to 0.348 V in low power
       (row collector_swing_low_power missed, listed).
   * - R1
     - Short benches start from an operating point without LO, so a tail loop
       that senses the LO-on common emitter is read before it settles.
     - moderate
     - Each buffer has its own replica loop with cascoded tails, which settle
       within 0.7 ns of the LO start, and the conversion and quadrature
       windows start at 1 ns. The runs share no results, so an operating
       point taken from a long run is not used. Rows tail_settled_* fail a
       run whose tail current still drifts.
     - In the runs of this commit: tail_settled rows met, -0.084 % at worst
       (slow_cold). Every vce_max run starts from an operating point without
       LO.
   * - R2
     - An IIP3 fitted to single-tone compression reads Re(c) and can pass a
       mixer that misses +8 dBm.
     - serious
     - The model's cubic is complex (in phase and in quadrature), fitted to
       the IF amplitude and phase of a four-level compression sweep on
       transistors, and its IIP3 comes from a two-tone run of the model. A
       full two-tone run on the extracted core at tt is the make target
       two_tone.
     - model bench at every corner: the transistors' c has a quadrature part
       of 3 to 17 % of its in-phase part in high linearity. IIP3 +12.66 dBm
       at slow_hot (worst). `make two_tone` opens its window before the gate
       bias and the tails have settled, so it gives no intercept of the
       transistors (design notes, Two-tone run).
   * - R3
     - Isolation is budgeted at +6 dBm LO only, and the low-power range falls
       short of 35 dB by the mean - 3 sigma rule.
     - serious
     - The isolation is judged with its samples in both ranges at every corner that the rows name, slow_hot included. The leakage of the built rings is far below the plan's estimate, so no resizing was made.
     - row lo_rf_isolation_low_power with its samples. In the runs of this
       commit: mean - 3 sigma 69.1 dB in low power at worst, met on the
       extracted core.
   * - R4
     - I/Q balance and isolation are never judged at slow_hot, the corner of
       lowest LO swing.
     - moderate
     - Rows of the project's own hold gain imbalance, phase error at the three frequencies and isolation at slow_hot in both ranges, with 10 samples each.
     - In the runs of this commit: gain imbalance -0.27 dB (high linearity,
       met) and -0.92 dB (low power, missed); phase error -5.22 and -6.27
       degrees (missed); isolation 68.0 and 70.8 dB (met). The misses are
       listed.
   * - R5
     - A tail current that tracks the rppd corner cannot stay within 5 % of
       4.5 mA, and the described reference cannot track anyway.
     - moderate
     - The tails are a fixed ratio of ibias, the tracking claim is dropped and
       the tank is sized for the rppd spread.
     - In the runs of this commit: collector_swing_high_linearity met (0.370
       to 0.404 V) and collector_swing_low_power missed (0.307 V at slow_hot),
       listed. The tails copy 45 times ibias through the replica loops.
   * - V1
     - The I/Q phase error under mismatch read 3 sigma 6.5 to 9.6 degrees
       against 4, and the IF quadrature spread as much over the same draws.
     - serious
     - Attributed by device group (`make attribution`): the buffer HBTs
       carry the spread through their per-instance area draw. Each buffer side
       is ten Nx=1 devices, and the core's LO lines are balanced in the
       drawing.
     - locked phase rows and their slow_hot rows, with if_phase_error_deg
       printed by the conversion bench. In the runs of this commit: 3 sigma
       -4.29 to 5.70 degrees in high linearity and -4.66 to -6.48 in low
       power over the corners, missed and listed with four attempts;
       if_phase_error_deg sigma 1.8 degrees at tt in high linearity.
   * - V2
     - 0 dBm of LO did not limit away the polyphase split at the passive
       corners, and the low-power gain imbalance read 0.51 dB at slow_cold and
       0.78 dB at slow_hot.
     - serious
     - A two-stage polyphase and tuned buffer inputs were tried and dropped
       (see the design notes); the quadrature bench prints vb_min_v and
       vb_max_v against the input window.
     - locked row iq_gain_imbalance_low_power and its slow_hot row. In the
       runs of this commit: 3 sigma 0.53 dB at tt, 0.66 dB at slow_cold,
       -0.70 dB at fast_hot and -0.92 dB at slow_hot, missed and listed; vb
       at 0 dBm 0.065 to 0.081 V, below the 0.08 V of the window at most
       corners.
   * - V3
     - At slow_cold without LO the replica loop saturated, the tail current
       spanned 4.22 to 4.81 mA, and the LO-start surge set the highest Vce.
     - serious
     - One replica loop per buffer, cascoded tail sources from their own
       reference branch, source gate bypassed to vdd, tail reference trimmed
       to centre the tails. Forward Vbc is left at 0.55 to 0.60 V with the
       runs that show it harmless in the design notes.
     - tail rows, tail_settled rows, tail_loop_stability at the LO-on
       operating point in both ranges, tail_step_settling, vce_max and
       vce_max_powerup. In the runs of this commit: tails 4.28 to 4.72 mA,
       drift under 0.09 %, phase margin 89.7 to 92.9 degrees at every corner
       in both ranges, step settling 10.6 to 12.3 ns, vce_max 1.302 V at worst,
       all met.
   * - V4
     - A change of hl with the LO on was covered by no testbench.
     - moderate
     - Rangeswitch bench (whole circuit, hl toggled at 1.5 ns and 23.5 ns
       with the LO running), and a switch-replica ladder at 1 mA that charges
       the extra gates within 20 ns.
     - rows range_switch_settling_* and vce_max_range_switch_*. In the runs
       of this commit: settling 14.3 to 18.3 ns, highest Vce 1.301 V, met at
       every corner.
   * - V5
     - The crossings that the specification's ranges allow had not been run.
     - moderate
     - design/crossings.toml adds three crossing corners, run by `make
       crossings` outside CI.
     - `make crossings` on this commit: every block works at the three
       crossings; the collector amplitude leaves its window with the passives
       (0.323 V in low power at bcs passives, 0.428 V in high linearity at
       wcs passives) and the nominal phase error reaches 2.1 degrees, as at
       the sign-off corners. Recorded in the design notes.
   * - V6
     - A fix for balance could cost linearity unseen before the model exists.
     - moderate
     - Single-tone compression bench in design/blocks.toml.
     - input 1 dB compression point, high linearity, `signoff sim
       design/blocks.toml compression`: +3.31 dBm at tt and +1.37 dBm at
       slow_hot before the changes for balance (core as a schematic), +4.38 and +2.57
       dBm on this commit (core extracted). Linearity did not fall.
   * - V7
     - The design notes quoted block testbenches that were not committed.
     - moderate
     - Figures of uncommitted block benches were dropped or replaced by
       figures of committed benches; the design-only benches live in
       design/blocks.toml and design/crossings.toml.
     - every figure in the design notes names the committed bench and the run
       that made it.
   * - V8
     - The whole run time after extraction and on 2 cores was unknown.
     - moderate
     - Windows start 1 ns after the LO instead of 3 ns, and the range change
       toggles from 1.5 ns.
     - CPU time of each bench and the wall time of the whole run after
       extraction, in the design notes (Run time). The `.ci/run` of this
       commit took 29 min 9 s on 8 cores (213 CPU minutes).
   * - W1
     - A fixed tail current cannot hold the collector amplitude within 0.35
       to 0.42 V over the rppd spread and the range step.
     - serious
     - Fixed tail kept, with the analysis of a tracking reference in the
       design notes (Bias).
     - rows collector_swing_*. In the runs of this commit: high linearity met
       (0.370 to 0.404 V), low power missed (0.307 to 0.348 V), listed.
   * - W2
     - The LO-off stability bench was optimistic and could not run at
       slow_cold.
     - serious
     - The stability bench runs at the LO-on operating point, set by a DC
       offset on the bases, in both ranges; LO off and the LO start are
       covered by the settling rows and the ibias step row.
     - rows tail_loop_stability and tail_loop_stability_low_power,
       tail_settled_*, tail_step_settling. In the runs of this commit: 89.7
       to 92.9 degrees, met at every corner in both ranges.
   * - W3
     - A patch to the drawn core no longer changes what is simulated, and
       extraction renames inner nets.
     - serious
     - The circuit fault crosses the Q buffer inputs in the top level, a
       schematic cell. The probed gate nets gi1m, gi3m, gq1m and gq3m are
       labelled in the core's top cell. The layout fault patches
       layout/core.py.
     - faults of signoff/mixer.toml (function_typical, and iip3 for the
       second circuit fault, tank shunts of half their value in lo_buffer)
       and signoff/core.toml (LVS). The crossed Q buffer inputs read
       if_quadrature_deg -90.05 at tt against 80 to 100, and the halved
       shunts give a model IIP3 of +6.83 dBm at slow_hot and +7.87 dBm at
       fast_hot against 8, each in a patched copy. The `.ci/run` of commit
       d62cc5d caught all three faults (faults 2 of 2 in the mixer, 1 of 1 in
       the core).
   * - W4
     - Finger-by-finger extraction multiplies each LO-on run.
     - serious
     - Tails settle within 0.7 ns of the LO start, so the windows start at
       1 ns; one extracted quadrature run was timed as soon as the core was
       drawn.
     - quadrature at tt, high linearity: 33 s of CPU extracted against 10 s
       on the schematic when first drawn (3 ns window start), 16.7 s on this
       commit. The whole run is in the design notes (Run time).
   * - W5
     - A model driven by a stiff source scaled by the balun ratio misses the
       source impedance that the IF capacitors see, and a ratio fitted from
       the conversion run would make the agreement row true by construction.
     - serious
     - The model deck wraps the rf_balun netlist, the RF wire loads and the
       IF loads around the Verilog-A rings, and takes the switch curve, the
       node capacitances and the gate harmonics from block runs on the
       extracted core. The conversion bench that it is compared with gives
       it nothing.
     - model bench, every corner: balun ratio 0.742 in the model against
       0.738 on transistors at tt, cg_error_db +0.035 to +0.045 dB (design
       notes, Model).
   * - X1
     - The three I/Q balance rows miss: phase 3 sigma 5.71 degrees (high
       linearity, slow_cold) and -6.45 degrees (low power, fast_hot), low-power
       gain -0.70 dB (fast_hot), with nominal offsets up to -2.1 degrees and
       -0.42 dB at the passive corners.
     - serious
     - Budget per mechanism first (design notes, I/Q balance budget). The
       tail and replica at 0.26 um (attempt 6), then five pair devices a side
       with a 60 pH tail filter and a faster tail reference (attempt 9,
       committed). Both phase rows and the low-power gain row meet on the
       sign-off seeds; the low-power gain misses on 100 samples (3 sigma
       -0.535 dB at fast_hot), from its nominal offset. The budget of the
       committed circuit predicts the sigmas of the 100 samples within 4 %.
     - phase and gain rows of the whole run named in the README; `make
       budget` and the 100-sample runs of commit be514e9 (design notes, I/Q
       balance budget).
   * - X2
     - The halved-shunt fault patch leaves the old resistance in the comment
       of the patched line.
     - moderate
     - The comments of the patched copy give the patched device's 89 ohm
       and the rp of about 77 ohm that it sets, for the 177 ohm shunt of
       attempt 9.
     - faults of signoff/mixer.toml in the whole run named in the README.
   * - X3
     - The powerup bench ends while the tails still rise, so the bias turn-on
       time of a duty-cycled receiver is unknown.
     - moderate
     - An LO-off turnon bench without the LO's step cap and a row
       turn_on_time, at most 1 us, in both ranges at every corner.
     - turnon bench, every corner: 28.6 to 37.5 ns on commit 4915b76, and the
       figures of the whole run in the README.
   * - X4
     - vce_max is judged on nominal devices only.
     - moderate
     - Recorded over the ten sign-off samples at slow_cold: 1.456 V at
       23.5 GHz with the trapezoidal decks (1.490 V over 100 samples), above the 1.45 V
       that the row judges on nominal devices (1.403 V). Not changed.
     - quadrature bench at slow_cold with ten and 100 samples (design notes,
       attempt 9 and Open items).
   * - X5
     - The IF DC offset with the LO alone is not printed.
     - moderate
     - The quadrature bench prints if_dc_i_mv and if_dc_q_mv, the window
       means of the differential IF voltages. No limit. The datasheet gives
       their mean +- 3 sigma over the samples of the whole run.
     - quadrature bench over the samples of the whole run, in the datasheet.
   * - X6
     - The layout plot has no scale.
     - minor
     - A 20 um scale bar under the drawing.
     - doc/plots/core_layout.png, drawn by `make layout-plot`.
   * - Y1
     - Added matched tank capacitance does not help, since the phase from a
       collector capacitance draw is omega Rp delta C.
     - serious
     - A tank of 0.75 times the Rp with 5.9 mA tails took
       the phase sigma at tt from 0.96 to 0.77 degrees (30 samples), but its
       highest Vce reached 1.40 V at slow_cold and its low-power tails 7 mA,
       so it was not kept.
     - budget and 30-sample runs (design notes, Missed limits and attempts).
   * - Y2
     - More drive at 0 dBm through the balun or the filter raises the
       high-linearity drive by the same factor.
     - serious
     - No drive step. Attempt 5 gave the low-power range its own gate tap and
       common-emitter capacitance instead, and was not committed.
     - weakest low-power vb, strongest high-linearity vb and forward Vbc of
       each attempt in the design notes.
   * - Y3
     - Perturbing capacitance and offset one by one misreads the correlated
       draw of one HBT instance, and ten samples give a sigma within about
       25 %.
     - serious
     - The budget moves each instance by the kit's own parameters (Nx, l, w,
       delvto) and adds the effects of one instance with their signs. Each
       attempt was checked on 30 samples.
     - design notes, I/Q balance budget and Missed limits and attempts.
   * - Y4
     - A tail target of its own per range leaves the range change, the core
       servo and the stability offsets at the old point.
     - serious
     - The committed circuit keeps one tail target. Rows
       range_switch_tail_settling_* hold the tails after both edges. Attempt 5
       ran the low-power tails 1.28 times higher, with its own tail row, servo
       target and stability offsets, and was not committed.
     - the rows in the whole run named in the README.
   * - Y5
     - 236 CPU minutes cannot pass CI's cut on a 2-core machine.
     - serious
     - Quadrature window of 12 LO periods from 0.7 ns, conversion window from
       0.7 ns. The powerup run, lengthened to 45 ns to reach its peak, ends at
       36 ns again, since with the 200 uA tail reference every corner's
       highest Vce is within 0.5 mV of its 45 ns value by then. The
       LO-driven decks run the trapezoidal rule at a 1.3 ps cap (1.5 ps in
       the long benches) instead of gear at 0.65 to 1.1 ps, which damped the
       LO tanks; the figures read closer to 0.2 ps reference runs at 0.5 to
       0.7 times the Newton iterations. The mixer's whole run fell from 196
       to 119.5 CPU minutes (commit a5de456).
     - CPU time of each bench and of the whole CI run (design notes, Run
       time).
   * - Z1
     - Ten pair devices a side are twice as many as needed; the HBT term grows as the square root of the count.
     - serious
     - Five Nx=1 devices a side with the load inductor at 370 pH and the shunt at 177 ohm, committed with the tail filter and the 200 uA tail reference (attempt 9).
     - attempt 9 in the design notes: 100 samples at slow_cold, high linearity, 23.5 GHz, phase sigma 0.77 degrees, against 1.18 degrees on 100 samples of attempt 6.
   * - Z2
     - Fewer devices do not move the nominal offsets; the AM-to-PM lives in the pair current and the common-emitter impedance.
     - serious
     - Tail geometry, pair count and tail filter chosen as one design (attempts 6 to 9); the sense network on the tail drain is part of the node.
     - gate errors of every state at slow_cold and fast_hot before and after (design notes, attempts 7 and 8): +1.12 and -1.35 degrees at 24 GHz with five devices, -0.45 to +0.43 degrees with the filter at 23.5 GHz.
   * - Z3
     - A range-switched common-emitter capacitance breaks vce_max in low power at +6 dBm.
     - serious
     - No range-switched element. The tail filter is fixed and works at both LO levels in both ranges.
     - vce_max and gate error in all four states at slow_cold and fast_hot for attempt 8 (design notes, table of attempt 8): 1.406 V at worst; vce_max of attempt 9 in the whole run named in the README (1.403 V).
   * - Z4
     - Five changes at once, nothing landed.
     - serious
     - Landed in steps: tail and replica at 0.26 um first (attempt 6, committed on its own). Steps 2 and 3 were run on their own (attempts 7 and 8) and landed together with the faster tail reference that the step bench needed (attempt 9).
     - the benches of each step, named under attempts 6 to 8 in the design notes; the whole CI run named in the README.
   * - Z5
     - The longer tail and five devices spend the headroom of the tail sources at 1.08 V.
     - moderate
     - Headroom and vce table of the combination (attempt 8). The step failure was first read as the pMOS sources out of headroom; saved node voltages showed the cascodes with 0.25 V of Vds and the gate-line kick at the LO start recovering slowly on tcas instead. The tail reference at 200 uA with half the rtcas and ccas at 35 um settles the step (12.4 ns at slow_cold) with the 120 um tail.
     - design notes, Design failures (ibias step at slow_cold with five pair devices a side) and attempt 9; tail_step_settling and tail_settled_high_linearity in the whole run named in the README.
   * - Z6
     - The whole run took 179 CPU minutes against 180.
     - moderate
     - No bench or row added. The budget and the 30- and 100-sample runs stay outside CI. The step control of commit a5de456 took the whole run under the bar (Y5).
     - CPU time of the whole CI run named in the design notes (Run time).
   * - Z7
     - The design notes describe an uncommitted circuit as part of the design.
     - minor
     - The common-emitter capacitance of attempt 5 moved under Missed limits and attempts; Bias describes the committed replica and tail. The I/Q balance budget gives `make budget` of the committed circuit with only the mechanisms that reach 0.04 degrees or 0.02 dB, the rest in one line, and the ten-device tables are gone from the notes (their deciding lines stay in one paragraph).
     - design notes, Bias, I/Q balance budget and Missed limits and attempts.
   * - Z8
     - The pending list quoted figures of an older run.
     - minor
     - Each pending reason gives the figure of the whole CI run that the README names.
     - signoff/pending against that run's report.
   * - Z9
     - A filter at twice the LO frequency in each tail removes the AM-to-PM without raising vce.
     - serious
     - Tail inductor of 60 pH between common emitter and tail drain, from a sweep of 50 to 110 pH at the passive corners (attempt 8), committed in attempt 9.
     - attempt 9: 100 samples at 23.5 GHz, 3 sigma +2.36 degrees (slow_cold, high linearity) and -2.80 degrees (fast_hot, low power).
   * - P1
     - An attenuation switched by hl needs more low-power drive than the LO gives.
     - serious
     - Not used; the offset is taken in the buffers (Z9).
     - design notes, attempts 8 and 9.
   * - P2
     - A drive step keyed on hl widens the span of base drive over the four states.
     - serious
     - Not used; the tail filter is the same in all four states.
     - table of attempt 8: vb 0.080 to 0.228 V over the four states.
   * - P3
     - The steps spend the headroom that Z5 protects.
     - serious
     - The headroom table of the combination was made before landing step 2. Step 2 landed only with the faster tail reference; the lowest tail Vds with the LO on is 0.140 V at slow_cold in low power and 0.149 V in high linearity at their own LO levels, and 0.100 V in high linearity at 0 dBm (a vce_max point).
     - design notes, attempts 8 and 9, Operating point and Design failures.
   * - P4
     - A switched element in the LO path adds odd harmonics.
     - moderate
     - No switched element in the LO path.
     - none needed.
   * - P5
     - Estimate of the collector swing with five devices, and figures quoted in two places.
     - minor
     - The shunt of attempt 7 was set from measured swings (0.411 V at slow_cold); the attempt-5 capacitance is named once.
     - attempt 7 in the design notes.
   * - T1
     - The loop sensed the common emitter above the filter inductor, and a constant loss put the 47 GHz loss at DC.
     - serious
     - The loop senses the tail drain; the tail inductor model has 0.3 ohm at DC and a parallel loss for Q 10 at 48 GHz (attempts 8 and 9).
     - tail rows of the whole run named in the README: 4.318 to 4.688 mA.
   * - T2
     - quadrature.sp reads the tail Vds above the inductor.
     - moderate
     - The quadrature bench reads the tail Vds at the tail drain, below the inductor.
     - attempt 8, lowest tail Vds 0.100 V (slow_cold, high linearity, 0 dBm).
   * - T3
     - The filter raises the collector fundamental; the shunt must be set again.
     - moderate
     - Shunt 177 ohm; attempt 9 reads 0.404 V at slow_cold in high linearity and vce_max 1.403 V.
     - collector_swing_high_linearity and vce_max in the whole run named in the README.
   * - T4
     - The residual mean at fast_hot in low power is the polyphase filter's own base error.
     - moderate
     - Not changed; with the 60 pH filter the fast_hot low-power mean is -0.48 degrees on 100 samples.
     - attempt 9: |mean| + 3 sigma 2.80 degrees on 100 samples.
