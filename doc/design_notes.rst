Design notes
============

Operating point
---------------

The figures below are printed by the quadrature testbench with the core
extracted from its layout and nominal devices.

.. list-table:: Nominal quadrature runs at each corner, high linearity (+6 dBm) and low power (0 dBm)
   :header-rows: 1

   * - quantity
     - tt, HL
     - tt, LP
     - slow_cold, HL
     - slow_cold, LP
     - slow_hot, HL
     - slow_hot, LP
     - fast_hot, HL
     - fast_hot, LP
   * - tail current, I and Q (mA)
     - 4.477, 4.477
     - 4.463, 4.463
     - 4.398, 4.406
     - 4.319, 4.318
     - 4.362, 4.368
     - 4.329, 4.330
     - 4.654, 4.684
     - 4.629, 4.637
   * - lowest tail Vds with the LO on (V)
     - 0.334
     - 0.310
     - 0.149
     - 0.140
     - 0.229
     - 0.208
     - 0.508
     - 0.484
   * - collector amplitude a_v (V)
     - 0.396
     - 0.344
     - 0.404
     - 0.344
     - 0.365
     - 0.303
     - 0.396
     - 0.338
   * - main gate amplitude a_g_v (V)
     - 0.334
     - 0.291
     - 0.339
     - 0.285
     - 0.305
     - 0.251
     - 0.328
     - 0.280
   * - buffer input vb, weaker / stronger (V)
     - 0.190 / 0.192
     - 0.091 / 0.092
     - 0.164 / 0.198
     - 0.078 / 0.095
     - 0.180 / 0.217
     - 0.086 / 0.104
     - 0.185 / 0.222
     - 0.089 / 0.107
   * - peak forward Vbc (V)
     - 0.549
     - 0.386
     - 0.638
     - 0.399
     - 0.572
     - 0.370
     - 0.593
     - 0.418
   * - highest Vce (V)
     - 1.238
     - 1.203
     - 1.403
     - 1.271
     - 1.228
     - 1.157
     - 1.153
     - 1.139
   * - phase error at the gates (deg)
     - -0.09
     - -0.11
     - -0.01
     - -0.06
     - +0.16
     - -0.24
     - +0.29
     - -0.34

The figures come from the nominal quadrature runs (24 GHz) of the whole
`signoff run signoff/mixer.toml` of commit a5de456, at each corner's own
supply and temperature, run on the working tree with the files of that
commit before it was made; it is called the whole run of commit a5de456
below.

The peak forward Vbc of the conducting device reaches 0.55 to 0.64 V in high
linearity, above the 0.5 V of the plan. Part of it is a common-mode swing at
twice the LO frequency on the collectors. It was left there because it costs
nothing measurable: at slow_cold in high linearity the base current of one
buffer rises only from 4.08 to 4.75 uA with the LO on (beta 518 to 450), a
vbb raised by 28 mV (more Vbc) changed the conversion gain by at most
0.006 dB at tt and slow_cold, and a vbb lowered instead raised vce_max to
1.53 V at slow_cold. These runs were made on an earlier state of the circuit
(the first tank, one Nx=5 device a side, the ladder at 100 uA and the core as a
schematic), with the quadrature and conversion benches and rbb changed by hand
in copies that were not committed.

One conversion run at tt was repeated with reltol 1e-5 instead of 1e-4 on the
first circuit. cg_db moved from -5.1963 dB to -5.1966 dB and
if_quadrature_deg from 89.880 to 89.869 degrees, while the analysis time rose
from 11 s to 30 s.

Bias
----

Each LO buffer is five Nx=1 npn13G2 devices a side over a 120 um by 0.26 um
tail, with a 60 pH inductor between the common emitter and the tail drain
that parts the pair's current at twice the LO frequency from the tail's
capacitance (attempt 9). Each buffer has its own tail replica loop. An
npn13G2 replica, with its emitter held at the low-pass-filtered tail drain of
its own buffer by a level-shift diode at 200 uA, sits over an nMOS a fifth of
a tail, and the loop forces the replica to carry 0.9 mA. Tail and replica nMOS are 0.26 um long, where
the kit's 2 nm length draw moves their current by 0.0 to 0.4 % (against 1.5
to 2.5 % at 0.13 um), so the four draws of the two loops no longer rule the
low-power gain spread. The I and Q common emitters differ by up to
16 mV with the LO on, which one shared gate line turned into a 6 % tail
split. The tail sources are cascoded pMOS fed from a reference branch of
their own at 200 uA, and the source and cascode gates are bypassed to vdd so
that the gate-line step at the LO start couples little into them; the
reference's current sets how fast what does couple comes back (Design
failures, ibias step at slow_cold with five pair devices a side).

Tail reference against the collector window
   The collector amplitude follows a1 I Rp. With the tails a fixed 45 times
   ibias, scaling each corner's a_v by its tail current gives 0.334 to
   0.437 V over the corners and both ranges, a ratio of 1.31 against the
   window's 1.20. A tail that tracks the shunt rppd fully gives 0.351 to
   0.438 V (ratio 1.25), because a_v moves only 1.11 to 1.15 times between
   slow_cold and slow_hot while the rppd moves 1.22 times, so full tracking
   overcorrects at the bcs corners. Half to 60 % tracking would fit (about
   0.352 to 0.416 V) with almost no margin at slow_hot, and it needs a
   reference voltage that scales with neither resistance nor temperature, a
   bandgap-class block. The kit's other resistors (rsil, rhigh) move with the
   rppd corner as well. The tail is therefore fixed, the tail rows hold
   4.5 mA within 5 %, and collector_swing_low_power stays listed. The range
   step (a_v in high linearity over low power) measured 1.13 to 1.19 against
   1.06 in the plan, because 0 dBm of LO does not switch the pair fully, and
   it takes most of the window. These ratios come from nominal quadrature
   runs at the four corners on the same earlier state of the circuit. On this
   commit the range step reads 1.16 at tt to 1.20 at slow_hot.

The switch-replica ladder runs at 1 mA. It is the only source that charges
the extra gates, about 1.5 pC through their coupling capacitors, when hl rises
and vgx moves from vss to the upper tap.

Testbenches
-----------

Every deck starts from an operating point without LO and feeds the LO and RF
through 50 ohm sources from t = 0. The conversion and quadrature windows start
0.7 ns after the LO, because the tails settled within 1 % in 0.21 to 0.67 ns
(worst at slow_cold in high linearity) on the earlier state of the circuit
named under Operating point. The quadrature window holds 12 LO periods and the
conversion window one IF period. The quadrature bench prints tail_drift_pct,
the change of each tail current from the first to the last quarter of its
window, and the rows tail_settled_high_linearity and tail_settled_low_power
hold it within 1 %, so a run read before the loop has settled fails.

The quadrature bench also prints if_dc_i_mv and if_dc_q_mv, the signed mean
of the differential IF voltages (ifip less ifin, ifqp less ifqn) over its
window in mV. With the RF source terminated, this is the DC offset that the
LO leaking to the RF port makes by mixing with itself, which the homodyne
radar sees at its IF. No row limits it.

.. list-table:: IF DC offset at tt, 24 GHz LO, nominal and 10 mismatch samples (mV)
   :header-rows: 1

   * - range
     - figure
     - nominal
     - lowest sample
     - highest sample
     - sigma
   * - high linearity, +6 dBm
     - if_dc_i_mv
     - -0.0070
     - -0.0716
     - 0.0569
     - 0.0430
   * - high linearity, +6 dBm
     - if_dc_q_mv
     - 0.0097
     - -0.0311
     - 0.0489
     - 0.0259
   * - low power, 0 dBm
     - if_dc_i_mv
     - -0.0085
     - -0.0364
     - 0.0219
     - 0.0195
   * - low power, 0 dBm
     - if_dc_q_mv
     - 0.0069
     - -0.0101
     - 0.0274
     - 0.0116

The figures come from `signoff sim signoff/mixer.toml quadrature --corner tt
--samples 10 --at flo=24e9 -j 2` on commit 4915b76, which runs both ranges.

The stability bench opens the I tail gate line with a 1 kH inductor and
injects through a 1 F capacitor, with the loop at its LO-on operating point.
A DC offset on the bases of both buffers (90 mV in high linearity, 30 mV in
low power) puts each common emitter at or up to 18 mV above its LO-on mean,
on the side of higher loop gain. A copy buffer on the driver side restores
the gate load that the break removes, and its bases hang on a copy of vbb so
that its base current closes no second loop. With the offset removed the
same bench shows the LO-off loop, which is now linear at slow_cold (96.8
degrees in high linearity, 93.5 in low power).

The step bench steps ibias from 100 to 105 uA 1.5 ns after the LO starts and
measures the time for the LO-period mean of both tail currents to settle
within 10 % of their change. The rangeswitch bench toggles hl at 1.5 ns and
23.5 ns with 100 ps edges and the LO running. It measures the settling of
vgm and vgx within 5 mV, the time for the LO-period mean of each tail current
to settle within 1 % of its final value (tail_settle_ns, one value for each
edge and tail), and the highest Vce over the run. The final value of a
segment is its mean over the last 2 ns before the next edge, and a segment
whose period means leave the band there, or whose drift over those 2 ns,
carried over the whole segment, exceeds the band, fails. The powerup bench
ramps vdd, ibias and hl in 2 ns with the LO on and runs 45 ns, so that it
reads the highest Vce within 0.5 mV of the value it settles at (see Run
time).

The turnon bench gives the bias turn-on time for duty-cycled operation. It
ramps vdd, ibias and hl together in 2 ns from zero with the LO source at zero
amplitude behind its 50 ohm, the RF port terminated and the IF loads in place,
and runs 1.5 us. It prints turn_on_ns, the time from the start of the ramp
until both tail currents stay within 1 % of their mean over the last 0.5 us,
and it fails when a tail leaves that band within the last 0.5 us. The row
turn_on_time holds the figure under 1000 ns in both ranges at every corner.
Without the LO the step is capped at 0.5 ns. At tt in high linearity this
reads 32.519 ns, against 32.594 ns with a 0.1 ns cap and 32.268 ns with a
1 ns cap (`--at tmax`).

.. list-table:: Turn-on time and analysis time of one run, high linearity (HL) and low power (LP)
   :header-rows: 1

   * - corner
     - HL (ns)
     - LP (ns)
     - HL CPU time (s)
     - LP CPU time (s)
   * - tt
     - 32.52
     - 32.68
     - 6.24
     - 6.25
   * - slow_cold
     - 37.49
     - 37.12
     - 6.51
     - 6.44
   * - slow_hot
     - 32.03
     - 32.12
     - 6.78
     - 6.78
   * - fast_hot
     - 28.63
     - 28.81
     - 6.89
     - 7.17

The figures come from `signoff sim signoff/mixer.toml turnon --corner C -j 2`
on commit 4915b76, one run a range, and the step-cap comparison from the same
command at tt with `--at hl=1 --at tmax=1e-10,1e-9`.

The core bench (signoff/core.toml, polyphase) drives the extracted core from
the LO balun into both LO buffers, with the tails held at 4.5 mA by a servo
and vbb, vch and the gate bias fixed at their typical values, and prints the
I over Q phase at the buffer inputs less 90 degrees.

Design-only benches live in design/blocks.toml and design/crossings.toml,
which CI does not run: the single-tone compression bench (`signoff sim
design/blocks.toml compression --corner C`) and the crossing corners (`make
crossings`).

Drawn core
----------

layout/core.py draws the core from the kit's PCells: 16 switches of
16 um / 0.13 um with 8 fingers each, 16 coupling cap_cmim of 10 um by 10 um,
16 gate rppd of 0.5 um by 20 um, and the polyphase filter of four rppd and
four cap_cmim. The switches stand in two rows with their plates facing a
central channel of seven Metal4 lines (vss, cip, cin, vss, cqp, cqn, vss).
Both devices of a column hang on one LO line, mains west of a centre gap and
extra devices east of it, and I and Q alternate so that no plate sits beside
its partner's plate. The RF buses run on Metal3 behind the switches, swapped
between the rows, and the IF buses leave to the east, opposite the polyphase
filter on the west.

The filter is a two by two quad, point-symmetric about its centre: the CR
unit of ip over the RC unit of qp in the west column, and the same pair for
in and qn turned half a turn in the east column, so that every pair shares
its centroid. Each resistor stands beside its capacitor on the outer side.
Each Q top plate faces, across the open gap between the columns, the I top
plate of the other LO line (bqp faces lon, bqn faces lop), and that coupling
cancels the one between the two heads of its own series resistor, which would
otherwise lead the Q output. A vss shield on TopMetal1 in the gap between the
rows screens each Q plate from the I plate of its own LO line, and vbb runs
under it on Metal3. An M1 pad on each Q output makes up for the substrate
capacitance of the I bottom plates, and the east ends of cip and cqn run on
past the last tongue so that both lines of a pair carry the same load.

The extracted core holds 168 devices (128 nMOS fingers, 20 cap_cmim, 20 rppd)
and 363 wiring capacitors, on 172.1 um by 86.5 um. signoff/core.toml passes
DRC with zero errors and LVS with 56 devices and 20 ports matched.

.. list-table:: Extracted wiring capacitance (fF), mirrored filter of commit 90f5df1 and the quad of commit c2fdef3
   :header-rows: 1

   * - nets
     - mirrored
     - quad
   * - bip, bin, bqp, bqn, each to everything
     - 6.142, 6.142, 5.410, 5.410
     - 6.766, 6.766, 6.761, 6.761
   * - bqp to lop and to lon (bqn to lon and to lop)
     - 0.827, 0
     - 0.410, 0.428
   * - bip to lop (bin to lon)
     - 1.092
     - 1.092
   * - bip to bin, bqp to bqn
     - 0, 0.430
     - 0, 0
   * - lop, lon
     - 9.189, 9.189
     - 9.919, 9.939
   * - cip, cin, cqp, cqn
     - 26.461, 26.489, 26.654, 26.440
     - 26.483, 26.480, 26.650, 26.650
   * - coupling cip to cin, cqp to cqn
     - 3.733, 3.722
     - 3.733, 3.728
   * - rfp, rfn
     - 58.31, 58.32
     - 58.30, 58.31
   * - ifip, ifin, ifqp, ifqn
     - 27.12, 27.12, 27.05, 27.05
     - 27.12, 27.12, 27.05, 27.05

The numbers are sums over build/extracted/core.spice as `signoff extract
signoff/core.toml core` wrote it for each commit. The body of each filter
resistor is extracted as a floating node, through which a further 0.06 fF
couples bqp to lop in both drawings.

The quad moved the I over Q phase less 90 degrees at tt, 23.5 GHz and high
linearity as follows. The polyphase rows come from `signoff sim
signoff/core.toml polyphase --corner C --at flo=23.5e9 --at hl=1 -j 2` and the
quadrature row from `signoff sim signoff/mixer.toml quadrature --corner tt
--samples 0 --at flo=23.5e9 --at hl=1 --at lo_dbm=6 --at temp=27 --at vdd=1.2
-j 2`, each on commits 90f5df1 and c2fdef3.

.. list-table:: Phase error with the extracted core (deg)
   :header-rows: 1

   * - bench, corner
     - mirrored
     - quad
   * - polyphase (buffer inputs), tt
     - -0.409
     - -0.166
   * - polyphase, fast_hot
     - -0.747
     - -0.519
   * - polyphase, slow_cold
     - -0.148
     - 0.101
   * - quadrature (switch gates), tt
     - -0.410
     - -0.066

With the schematic core (`--schematic`, same commands at tt) the polyphase
bench reads -0.171 degrees and the quadrature bench -0.004 degrees. The LO
line trims match only the lines of each pair. In a trial drawing that was not
kept, trimming all four lines to the same total moved the gate offset further
from zero, so the remaining offset at the gates does not come from the line
totals. The whole `signoff run
signoff/core.toml` on commit c2fdef3 ends SIGNOFF PASS with
polyphase_quadrature at -0.754 degrees at worst (fast_hot, 23.5 GHz, low
power) and the planted fault caught by LVS.

.. image:: plots/core_layout.png

Crossings
---------

`make crossings` runs the conversion, quadrature and stability benches once,
nominal, in both ranges at three corners that the specification's ranges
allow beside the sign-off corners.

.. list-table:: Crossing corners, nominal, `make crossings` on commit aecb716
   :header-rows: 1

   * - corner
     - range
     - cg_db
     - gain imbalance (dB)
     - phase error (deg)
     - a_v (V)
     - vb min / max (V)
     - vce_max (V)
     - tail (mA)
     - phase margin (deg)
   * - ff, 1.08 V, 70 C, bcs passives and HBT
     - high linearity
     - -5.39
     - -0.05
     - -1.41
     - 0.390
     - 0.168 / 0.205
     - 1.144
     - 4.48 to 4.50
     - 90.3
   * -
     - low power
     - -6.06
     - -0.29
     - -2.07
     - 0.334
     - 0.077 / 0.094
     - 1.109
     - 4.45 to 4.46
     - 90.4
   * - ss, 1.08 V, 0 C, bcs passives, wcs HBT
     - high linearity
     - -5.43
     - -0.05
     - -1.40
     - 0.377
     - 0.161 / 0.194
     - 1.241
     - 4.32 to 4.34
     - 91.0
   * -
     - low power
     - -5.75
     - -0.24
     - -2.09
     - 0.323
     - 0.072 / 0.088
     - 1.187
     - 4.30
     - 91.3
   * - ff, 1.32 V, 70 C, wcs passives, bcs HBT
     - high linearity
     - -6.54
     - 0.05
     - 0.91
     - 0.428
     - 0.153 / 0.186
     - 1.185
     - 4.58 to 4.62
     - 91.8
   * -
     - low power
     - -6.56
     - 0.21
     - 0.84
     - 0.368
     - 0.069 / 0.086
     - 1.156
     - 4.56 to 4.57
     - 91.1

Every block works at the three crossings: the conversion keeps its sign and
gain, the tails settle (drift under 0.1 %), the loop keeps 90 degrees of
margin and the highest Vce stays at or below 1.241 V. What misses is what
misses at the sign-off corners. The collector amplitude leaves its window
with the passives (0.323 to 0.334 V in low power at bcs passives, 0.428 V in
high linearity at wcs passives), as the analysis of the fixed tail predicts,
and the nominal phase error reaches 2.1 degrees in low power at bcs
passives, where the polyphase split is largest. The low-power amplitude and
the phase error are held by listed rows (collector_swing_low_power,
iq_phase_imbalance_*). The high-linearity amplitude of 0.428 V at ff with wcs
passives is over the window at this crossing only, and it stands under Open
items rather than as a row, because a fixed tail cannot hold it (see Bias).

Linearity guard
---------------

The input 1 dB compression point of the conversion (high linearity, +6 dBm
LO, RF swept from -20 to +8 dBm, `signoff sim design/blocks.toml compression
--corner C`) guarded IIP3 until the model existed, and still shows the
compression of the whole circuit.

.. list-table::
   :header-rows: 1

   * - corner
     - before the changes for balance (core as a schematic)
     - commit aecb716 (core extracted)
   * - tt
     - +3.31 dBm
     - +4.38 dBm
   * - slow_hot
     - +1.37 dBm
     - +2.57 dBm

On commit 3b36c42 (attempt 6, tail and replica at 0.26 um) the same sweep
reads +4.22 dBm at tt and +2.46 dBm at slow_hot, 0.16 and 0.11 dB under
commit aecb716, with small-signal gains of -5.91 and -5.32 dB. On commit
8595e3c (attempt 9, five devices a side with the tail filter) it reads
+4.43 dBm at tt and +2.59 dBm at slow_hot, with small-signal gains of -5.85
and -5.23 dB.

The compression point rose by about 1.1 dB at both corners, mostly because the
extracted RF buses lower the balun ratio from 0.83 to 0.74, which trades
conversion gain (-5.92 against -5.16 dB at tt) for linearity. The small-signal
gain of the sweep is -5.92 dB at tt and -5.32 dB at slow_hot on commit aecb716.

Model
-----

model/hohlweg_mixer.va holds one double-balanced ring. Each of its four
switches is a conductance between an RF and an IF node that follows the
voltage of its gates through the on-resistance curve of one device, with the
main and the extra device of a switch each on its own bias. The gate voltage
is V_bias plus the first three harmonics of the LO at that gate. Every RF and
IF node carries its capacitance to ground, a capacitance joins the RF pair,
and each switch carries the part of its RF to IF capacitance that follows its
conductance, c_cross g / (g + g_cross). The third-order term is a current
across the IF pair, g3 v^3 + d(c3 v^3)/dt, driven by a first-order low-pass
copy of the IF voltage (4 GHz), so that the ripple at the LO rate on the IF
nodes stays out of it. The model deck (benches/model/ring.sp) wraps the
rf_balun netlist, the estimated RF wire loads, a source at the measured vch
on the centre tap, both rings and the IF loads, so the balun ratio and the
source impedance that the IF capacitors see are results of the model.

The command of bench model (benches/model.py) takes every parameter from
block runs at the corner it runs, through the header and netlists that
signoff gives it, with the core extracted:

.. list-table::
   :header-rows: 1

   * - block run
     - deck
     - gives
   * - gate drive
     - benches/model/gates.sp, the whole mixer with the RF source terminated,
       24 LO periods from 1 ns, each range
     - the first three harmonics of the labelled gates gi1m, gi3m, gq1m and
       gq3m, their mean, vgx and vch
   * - switch curve
     - benches/model/curve.sp, core alone, DC, extra devices off, vgm swept
       from 0 to 1.6 V with the channel at vch
     - conductance of one main device, fitted as
       beta s^alpha / (1 + theta s^alpha) with
       s = knee ln(1 + exp((vgs - vth) / knee))
   * - node capacitance
     - benches/model/caps.sp, core alone, AC at 24 GHz, gates at twelve
       phases of their LO swing, each range
     - RF and IF node capacitance and the RF pair capacitance, each a mean
       over the LO cycle, and the RF to IF capacitance against the switch
       conductance
   * - compression sweep
     - benches/model/sweep.sp, the whole mixer, RF at 24.24 GHz, four levels
       (-8 to +1 dBm in high linearity, -14 to -5 dBm in low power)
     - the complex gain G(A) of I and Q against the source amplitude A,
       fitted as G0 (1 + c A^2 + d A^4)

The sweep levels are those where the gain falls by about 1 to 7 %, and the
A^4 term keeps the onset of stronger compression out of c. The model's own c
is read exactly as the transistors' is, from runs of the model at the same
four levels. It is linear in g3 + j w c3 for small terms, so one probe of
each ring gives the complex 2 by 2 response, and secant corrections bring the
model within 2 % of the transistors' c on both channels. The model then runs
two tones at 24.24 and 24.28 GHz (IF at 240 and 280 MHz, third-order
products at 200 and 320 MHz, every product on whole periods of a 25 ns
window) at -22 and -16 dBm per tone, and the intercept is taken from lines of
slope 1 and 3 through those points. The bench fails when the products grow
with a slope outside 2.7 to 3.3, because the levels would then not lie in the
cubic range. Last, it runs the model and the conversion bench itself at
-20 dBm and prints the difference of their weaker gains. No parameter comes
from that conversion run. The model deck runs with reltol 1e-6 and vntol
1e-10 V, because the third-order products at -22 dBm are about 2 uV.

The figures below are printed by `signoff sim signoff/mixer.toml model
--corner C` on commit d62cc5d (high linearity at +6 dBm LO, low power at
0 dBm), and the whole `.ci/run` of that commit printed the same.

.. list-table::
   :header-rows: 1

   * - corner
     - IIP3, high linearity
     - IIP3, low power
     - gain, model
     - gain, transistors
     - cg_error_db
     - balun ratio, model / transistors
   * - tt
     - +15.46 dBm
     - +9.87 dBm
     - -5.890 dB
     - -5.925 dB
     - +0.035 dB
     - 0.742 / 0.738
   * - slow_cold
     - +17.35 dBm
     - +10.46 dBm
     - -6.445 dB
     - -6.490 dB
     - +0.045 dB
     - 0.693 / 0.689
   * - slow_hot
     - +12.66 dBm
     - +7.65 dBm
     - -5.287 dB
     - -5.325 dB
     - +0.038 dB
     - 0.811 / 0.806
   * - fast_hot
     - +13.90 dBm
     - +8.93 dBm
     - -5.406 dB
     - -5.446 dB
     - +0.039 dB
     - 0.796 / 0.792

The intercept is lowest at slow_hot, as the plan expects, with 4.66 dB over
the +8 dBm of the specification and 0.66 dB over the +12 dBm stretch. The
model's I over Q gain follows the transistors' within 0.01 dB at every corner
(for example -0.049 against -0.049 dB at slow_hot). The low-power intercept has
no limit in the specification and is printed for the datasheet. The model
bench costs 101 to 106 s of ngspice analysis time per corner in the sign-off
run, most of it in the transistor runs.

The second planted circuit fault (tests/faults/halved_tank_shunt.patch)
draws the tank shunt rppd of lo_buffer 4 um wide instead of 2 um, which halves
them (198 to 99 ohm on the ten-device buffer, 177 to 89 ohm on the five-device
buffer of attempt 9). On commit d62cc5d, in a patched copy the gate amplitude at slow_hot falls from
0.31 to 0.19 V and the model's IIP3 to +6.83 dBm at slow_hot, +7.87 dBm at
fast_hot, +9.20 dBm at tt and +10.65 dBm at slow_cold, so the iip3 row fails.
The model still follows the transistors there (cg_error_db +0.041 dB at
slow_hot), because it takes the smaller gate swing from its block runs.

Two-tone run
------------

`make two_tone` runs the full two-tone bench (benches/two_tone.sp, the
extracted core, tt, high linearity, the tones of the model, reltol 1e-5) at
-12, -8 and -4 dBm per tone, one level a run, and sets the result beside the
model's at tt. `make two_tone` opens its window 1 ns after the LO starts,
before the gate bias and the tails have settled, so its third-order bins hold
that settling and it gives no intercept of the transistors.

Run time
--------

The whole `.ci/run` is held to 180 min of user CPU time, so that it passes
CI's 120 min cut on a machine with 2 cores. The CPU time of a bench below is
ngspice's own analysis time (Total analysis time of each run log), summed
over the runs of the whole `signoff run signoff/mixer.toml` of commit a5de456
(made on its working tree with the same files before the commit), against
the CI run of commit f0f9b88 before it.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - run length
     - integration and step cap
     - analysis CPU (min)
     - before, gear (min)
   * - quadrature
     - 392
     - 1.2 ns
     - trapezoidal, 1.3 ps
     - 26.8
     - 44.4
   * - conversion
     - 88
     - 4.87 ns
     - trapezoidal, 1.3 ps
     - 22.8
     - 41.2
   * - powerup
     - 8
     - 36 ns
     - trapezoidal, 1.5 ps
     - 14.7
     - 33.2
   * - rangeswitch
     - 8
     - 45.5 ns
     - trapezoidal, 1.5 ps
     - 15.3
     - 27.4
   * - step
     - 4
     - 25.5 ns
     - trapezoidal, 1.5 ps
     - 5.3
     - 10.9
   * - model (block runs)
     - 136
     -
     - trapezoidal, 1.3 ps (gates and sweep decks)
     - 5.6
     - 8.3
   * - turnon
     - 8
     - 1.5 us, LO off
     - gear, 0.5 ns
     - 1.4
     - 1.3
   * - stability
     - 8
     - ac
     -
     - under 0.1
     - under 0.1

That whole run took 17 min 2 s of wall time and 119.5 min of user CPU time on
8 cores, the fault runs included, against 196 min for the whole run of
commit e0bdeb3. The last whole CI runs before it took 203 min (commit
4bd3af0), 215 min (f0f9b88) and 208 min (1615bfa).

The whole `.ci/run` of commit d8e9326 on a clean clone with an empty HOME
ended with exit 0 in 16 min 4 s of wall time and 107 min of user CPU time
(1.5 min of system time) on 8 cores: core SIGNOFF PASS, mixer SIGNOFF OPEN
with 35 of 37 spec items met and both misses in signoff/pending, both
circuit faults caught (crossed Q inputs: function_typical -89.79 degrees;
halved shunts: iip3 +6.45 dBm at slow_hot), 114 tests passed. Its ngspice
analysis time was 22.8 min for quadrature, 19.2 for conversion, 11.6 for
powerup, 14.0 for rangeswitch, 4.4 for step, 1.1 for turnon and 4.4 for the
model's block runs. Its row values equal those of the whole run of commit
a5de456 line by line in values.csv, except the model's iip3 at fast_hot,
+13.730 against +13.735 dBm.

Integration
~~~~~~~~~~~

Every bench that drives the LO runs at a capped step, since about 82 % of the
analysis time goes into loading the matrix, 3.4 to 4 Newton iterations a step,
and the time is set by the number of steps. The decks used gear integration
with the cap just under the step that truncation-error control settled at
(0.65 to 1.1 ps). Gear damps a resonance at these steps: the LO tanks lost
swing, and gear at 1.5 ps read the Vce peaks 6 to 9 mV below gear at 0.75 ps.
The trapezoidal rule does not damp, and at the capped step it read the phase,
gain and Vce figures closer to a reference run at 0.2 or 0.25 ps with reltol
1e-5 than gear did, and the collector amplitude about as close, at 0.5 to 0.7
times the Newton iterations. The step stays at the cap, so reltol acts only on
the Newton solve: reltol 1e-4 instead of 1e-3 moved the conversion gain by
0.005 dB and the phase error by 0.023 degrees at 1.3 times the iterations.
The runs, on copies of the run folders of the CI run of commit
1615bfa, nominal devices:

.. list-table::
   :header-rows: 1

   * - run
     - figure
     - reference, 0.2 to 0.25 ps
     - gear at the old cap
     - trapezoidal at the new cap
     - Newton iterations, gear / trapezoidal
   * - quadrature, slow_cold, high linearity
     - phase_error_deg; vce_max_v; a_v
     - -0.0002; 1.4046; 0.4065
     - -0.0291; 1.4030; 0.4041
     - -0.0108; 1.4034; 0.4037
     - 6385 / 3481
   * - quadrature, slow_cold, low power
     - phase_error_deg; vce_max_v; a_v
     - -0.0422; 1.2717; 0.3454
     - -0.1159; 1.2696; 0.3423
     - -0.0619; 1.2705; 0.3437
     - 4438 / 3106
   * - conversion, slow_cold, high linearity
     - cg_db; gain_imbalance_db; if_phase_error_deg
     - -6.387; 0.0271; 0.300
     - -6.414; 0.0251; 0.217
     - -6.381; 0.0272; 0.271
     - 23265 / 14005
   * - conversion, slow_hot, low power
     - cg_db; gain_imbalance_db; if_phase_error_deg
     - -6.510; -0.4197; -0.431
     - -6.590; -0.4118; -0.387
     - -6.513; -0.4148; -0.390
     - 17813 / 12020
   * - rangeswitch, slow_cold, from high linearity
     - vce_max_v; slowest gate settling (ns)
     - (1.4046 in the quadrature reference)
     - 1.4023; 18.138
     - 1.4037; 18.138
     - 215176 / 120132
   * - powerup, slow_cold, high linearity
     - vce_max_v
     -
     - 1.2650
     - 1.2652
     - 180484 / 90931
   * - step, slow_cold
     - settling_ns
     -
     - 12.42
     - 12.25
     - 121451 / 67060

The quadrature a_v reads 0.7 % low at 1.3 ps against the reference, about as
gear did; the step settling time moves by 0.17 ns (four LO periods). A
trapezoidal cap of 1.0 ps read the phase error within 0.007 degrees at 1.2
times the iterations of 1.3 ps, and 1.6 ps read Vce 3.6 mV low. Two changes
tried earlier with gear were left out: KLU in place of Sparse 1.3 (-8 to +2 %
of the time) and reltol 1e-3 with the gear caps (9 to 11 % fewer iterations).
Paired runs of one deck move by 20 to 40 % with the load of this machine, so
the tables count iterations beside the times.

Lengths
~~~~~~~

The quadrature window holds 12 LO periods and the conversion window one IF
period, and both start 0.7 ns after the LO, past the 0.67 ns that the tails
take to settle. The highest Vce of the powerup bench is not a peak of the
ramp, which stays under 0.99 V in its first 7 ns: it comes as the bias
settles with the LO on. With the 200 uA tail reference, 45 ns runs at every
corner and range read their peak within 0.5 mV by 36 ns, where the run ends.
The rangeswitch run gives each range 22 ns: after hl rises, vgm and vgx still
rise by about 1 mV a nanosecond 20 ns later, and their settling time is read
against the mean of the last 2 ns of the half, so a shorter half would read
an earlier time. The step bench ends 24 ns after the step. Each long bench
judges an event with the LO running (the range change, the power-up and the
ibias step), so none of them can run a part without the LO.

Design failures
---------------

Tail mirror ratio at the corners
   The first bias_gen mirrors (L = 1 um) gave tail currents 9 % low at
   slow_cold and 7.5 % high at fast_hot, because the sinks see 0.4 to 0.85 V
   against a 0.5 V diode and the tail pMOS has only 0.23 V of headroom.
   Stacked nMOS pairs (long bottom, wide top) and 2 um pMOS brought the error
   to about 2.5 %. The uncascoded tail sources still ran 0.431 to 0.479 mA
   against 0.45 mA, because they see 0.37 to 0.77 V against a 0.42 to 0.55 V
   reference diode. They are now cascoded from a reference branch of their
   own.

Replica emitter offset
   The replica emitter must follow the mean of its common emitter to a few
   mV, because 1 mV of Vds moves the near-triode tails by about 1 %. The
   replica runs at 1.3 times the emitter density of the level-shift diode,
   which takes back the drop of the shift current in the sense resistor.

Shared tail loop splitting the tails
   With one replica loop for both buffers, the I and Q common emitters
   differed by up to 16 mV with the LO on, and the tails split by 6 %. Each
   buffer now has its own loop.

Tail loop settling after the LO starts
   With 0.94 pF on the gate line the tail current took more than 4 ns to
   settle after the LO started. Later the gate-line step at the LO start
   coupled through Cgd into the tail source gate, which recovered with a
   6 ns time constant and left a 1 % drift 3 ns after the LO start at
   slow_cold. The cascodes and the bypass of the source gate to vdd removed
   it, and the tails now settle within 0.7 ns.

Step response of the reference lines
   The first cascoded sources (288 um / 0.5 um) loaded the reference lines so
   much that the tails took over 30 ns to follow a step of ibias. Shorter
   devices gave 5.9 ns at tt, and the bypass capacitors that the LO start
   needs brought it back to about 11 ns.

Operating point failing at fast_hot
   The first Newton step of the operating-point search drove the HBT
   self-heating into NaN at fast_hot, after which gmin and source stepping
   failed too, and small changes of unrelated resistors decided whether it
   happened. A nodeset of 0.6 V on ibias, declared inside bias_gen, starts
   the search at a diode voltage, and it held over 11 variants of the
   circuit and 12 mismatch samples at fast_hot and slow_cold.

Stability bench reading a positive loop
   Opening the loop at the replica gate alone left the path from the gate
   line through the tails, the common emitters and the vbb drop to the
   replica emitter closed, and the bench read a negative loop gain at DC. The
   bench opens the whole gate line, and the load buffer takes its bases from
   a copy of vbb.

LO-off stability bench saturated at slow_cold
   Without LO the tails sat near 45 mV Vds at slow_cold and could not carry
   4.5 mA, so the loop saturated and its phase margin could not be measured.
   The bench now runs at the LO-on operating point (see Testbenches), where
   the loop gain is highest, and the cascoded tails stay linear with the LO
   off as well.

Gate lines slow after a range change
   The rangeswitch bench first read 27.95 ns of gate-line settling at tt
   against the 20 ns of the plan. The slow edge is hl rising, when the ladder
   alone charges the extra gates and the upper tap slews, and vch dips to
   about 0.2 V and recovers with a time constant of 8 to 9 ns. The ladder now
   runs at 1 mA (see Missed limits for the attempts).

Slow power-up of bias_gen
   In the first powerup runs the bias had not settled 40 ns after the ramp,
   because about 13 pF of pMOS mirror gates hung on a 50 uA diode. The mirror
   devices were shortened at the same W/L and the pMOS reference runs at
   100 uA. With the cascoded tails the bias is slow again: at slow_cold,
   1.32 V, the tail current is 4.24 mA 30 ns after the ramp and still rising,
   and the highest Vce of the powerup bench falls at its end, still below its
   steady value, which the quadrature rows hold (powerup bench at slow_cold,
   high linearity, with the tail current probed by hand). The same shape was
   seen with the ladder at 100 uA, so the cause lies in the reference and
   cascode lines, not in the ladder.

Tail runaway at power-up
   With the faster bias, the tail source raised the gate line to the rail
   before the level shift had brought the replica base up, so the tails ran
   far above 4.5 mA and Vce reached 2.08 V at slow_cold, 0 C, 1.32 V. The tail
   source gate lags the pMOS gate line through an rppd, so the replica path
   is up before the source turns on.

Buffer input window used up by drive alone
   With ten emitters a side in one device, the base load fell at strong drive
   and the buffer input rose 2.3 to 2.5 times for the 6 dB LO step, against a
   window of 2.9. Five emitters a side brought it to 2.1 times.

I/Q phase spread from the buffer HBTs
   The kit draws the npn13G2 emitter area once per instance (sigma 10 %)
   whatever Nx, so one Nx=5 device a side left most of the phase spread.
   Each side is now ten Nx=1 devices. See Missed limits for the attribution
   and the attempts.

Tank detuned by the extracted LO lines
   Each extracted LO line carries about 26.5 fF against the 5 fF that the
   schematic estimated, and the split buffer pair adds its own collector
   capacitance. The tank fell far below resonance and a_v dropped from 0.39
   to 0.24 V at tt. The load inductor is now 330 pH (Q of 10 kept) with a
   198 ohm rppd across it, from a sweep of the quadrature bench at tt
   (a_v 0.284 V at 480 pH, 0.336 V at 400 pH, 0.390 V at 340 pH, and
   0.409 V at 320 pH on the final drawing).

I and Q LO lines loaded unequally
   In the first drawing the coupling between the two lines of a pair was
   4.69 fF for Q against 4.07 fF for I, because Q plates sat beside their
   partner's plates and two tongues ran side by side. A differential
   coupling counts twice in the tank load, and in a schematic run 0.62 fF
   added between cqp and cqn alone moved the nominal phase error from 0.18 to
   1.39 degrees with the tank tuned. Changing only the order of the lines
   had no effect. The rows were reordered so that both devices of a column
   hang on one line and no plate faces its partner, which gives 3.733 against
   3.722 fF, and the nominal phase error at tt is -0.27 degrees with the
   retuned tank.

RF buses loaded unequally
   In the first drawing rfp carried 66.2 fF of wiring and rfn 79.0 fF, and
   the I IF lines 37.3 fF against 31.7 fF for Q. The RF bus order was swapped
   between the rows and the bus pitch raised to 2.0 um.

Planted circuit fault no longer applying
   Splitting the tail gate line into vtaili and vtailq changed the line of
   the top level that the crossed-Q-buffer patch edits, so the patch no
   longer applied and the fault could not run. The patch was made again
   against the split lines, and in a patched copy the conversion bench reads
   if_quadrature_deg -90.05 at tt, which function_typical rejects.

Quadrature window past the end of the run
   The deck wrote the window end with six digits, which at 23.5 GHz lies 3 fs
   past the last time point, and the measurement refused the run. The deck
   writes the number of LO periods, and the window end is computed from it.

Model cubic driven by the LO ripple
   The first cubic took the whole IF pair voltage. With the in-phase term alone
   the model reached the probe's change, but with the fitted quadrature term it
   fell 12 % short of the transistors' c at tt, because d(c3 v^3)/dt acted on the
   ripple at the LO rate on the IF nodes. The cubic now takes a first-order
   low-pass copy of the IF pair at 4 GHz.

Model compression read at one level
   The model's cubic was first matched at -2 dBm alone, against a transistor c
   from the sweep with its A^4 term. At slow_cold in low power the corrections
   did not converge to 2 %. The model's c is now read from the same four levels
   and the same fit as the transistors', and the corrections update their
   response from each step (secant).

Intercept from lines of free slope
   The first model intercept was the crossing of lines fitted with their own
   slopes at -10 and -4 dBm. At tt the products rose with a slope of 2.8 there,
   and the crossing gave +17.2 dBm against +15.1 dBm from P + (F - I)/2 at
   -10 dBm. In low power the slope was 2.4. The intercept now holds the slopes at
   1 and 3, the model runs at -22 and -16 dBm, where its slope is 2.94 to 3.16,
   and the bench fails outside 2.7 to 3.3. At -28 dBm the products lay near the
   simulator's voltage tolerance (1 uV), so the model deck runs with reltol 1e-6
   and vntol 1e-10 V.

Switch curve of the wrong shape
   A softplus overdrive with a mobility term, beta s / (1 + theta s), left 5.8 %
   rms error against the extracted DC curve at tt, with the conductance 6 to 9 %
   high at 0.9 to 1.1 V on the gate. With an exponent on the overdrive,
   beta s^alpha / (1 + theta s^alpha), the error is 0.09 % over the points above
   2 % of the largest conductance (alpha 1.8 to 1.9 at the four corners).

Model gain 0.9 dB above the transistors
   With the fundamental of each gate alone and the RF node capacitance taken with
   rfn held at AC ground, the model read 0.87 to 0.91 dB above the transistors at
   the four corners, within the 1 dB of the row. Hand runs at tt split it. The
   second and third harmonics of the gates carried 0.65 dB: the LO lines hold a
   common-mode second harmonic of 0.047 V (11.7 % of the 0.40 V fundamental)
   whose phase lowers both gates of a ring at their peaks. A wiring capacitance
   of 12.9 fF across the RF pair in the extracted core carried 0.20 dB, because
   the capacitance run counted it to ground, where it loads a differential drive
   half as much. A drive of the LO lines by ideal sources with the measured
   harmonics, buffers and polyphase removed, changed the transistor gain by
   0.004 dB, and the switch conductance at 24 GHz equals its DC value within
   0.3 %. The model now takes the first three gate harmonics, the RF pair
   capacitance and the gate-following RF to IF capacitance from its block runs,
   and reads 0.035 to 0.045 dB above the transistors.

LO-frequency sweep off its IF
   Sweeping flo alone in the conversion bench moved the IF to 740 MHz at
   23.5 GHz, and setting frf = flo + 240 MHz broke the DFT window, which must
   hold whole RF periods in one IF period while the deck writes flo and frf
   with six digits. Each point of `make sweep-lo-frequency` now takes
   flo = k fif and frf = (k + 1) fif with fif on a 100 kHz grid, so the IF
   stays within 1.2 MHz of 240 MHz and flo within 4 MHz of its point, and the
   plot script refuses a point whose IF is more than 0.5 % off.

Attempt 5: replica HBT saturated at fast_hot
   With the tail and its replica at 0.26 um the tails read 5.19 to 5.30 mA at
   fast_hot against 4.47 mA at tt. The gate line fell to 0.42 V there while the
   replica HBT's base sat near 1.2 V, so the replica saturated and its base
   current entered the gate line. The same mechanism had kept the tails of the
   0.13 um circuit at the top of their window at fast_hot. The replica
   collector now sits 0.15 V above the gate line (Bias), and the tails span
   4.31 to 4.65 mA in high linearity in the attempt.

Attempt 5: tail loop slowed by the longer tail
   At 0.26 um the tail and replica gates slowed the loop after the LO start,
   and at slow_cold the tail current undershot by 3 % and recovered with a
   time constant near 0.35 ns, so tail_drift_pct read 1.0 to 1.4 % in a window
   from 1 ns. At 0.2 um the undershoot is gone and the drift is under 0.5 %
   from 0.7 ns.

Attempt 5: step response slowed by the level shift
   With the level shift the tails follow a 5 % step of ibias within 14 ns at
   tt but are still moving 24 ns after it at slow_cold, where the step bench
   fails its end-of-run check. At 1.08 V the replica collector sits about
   0.82 V high, above the cascode gate line plus a threshold, so the cascode
   sources run out of saturation and their current follows the bypassed
   cascode gate line, which settles over tens of nanoseconds. Shift resistors
   of 0.75 to 7.5 kohm, shift capacitors of 0.94 to 4 pF, a 20 uA shift
   current, a shift sink whose gate lags ibias, and smaller tail sources all
   left the slow_cold step unsettled; without the shift it settled in
   14.1 ns. These runs were step benches at slow_cold on copies of the
   circuit, not committed. The attempt was not kept.

Tail still settling 0.7 ns after the LO starts (0.26 um tail)
   Without LO the tail at slow_cold, 1.08 V sits at 0.105 V of Vds, in
   triode, and the LO lifts the common emitter to 0.197 V, so the tail
   current first jumps from 4.28 to 5.49 mA and the loop pulls the gate line
   down. The loop's speed is the replica's transconductance over the gate
   line's capacitance, and in triode that is the replica's W/L times Vds over
   the tail's gate area, which goes as L squared: with the tail and replica
   at 0.26 um and the replica a tenth of the tail, tail_drift_pct read
   -1.28 % at slow_cold in high linearity (the row holds 1 %). The fix is a
   replica a fifth of the tail at 0.9 mA, with its pMOS sources 0.18 um long
   so that twice the current keeps their gate area; with the 0.25 um sources
   doubled in width the ibias step no longer settled (the pMOS gates load
   tcas and ptail). The ratio 10 and 200 um wide tails (-1.16 %) were
   quadrature runs at slow_cold on copies of the circuit.

Level-shift current and the tail settling with five pair devices a side
   Five devices a side take more Vbe, and the tail's Vds at slow_cold
   without LO falls further, so tail_drift_pct read -1.31 % in high
   linearity with the 0.26 um tail and the fifth replica. A faster loop did
   not help (a replica a third of the tail read -1.21 %): the waveforms show
   the replica emitter trailing the common emitter, because the level-shift
   diode's 50 uA alone charges the base of the Nx=14 replica when the common
   emitter rises at the LO start. 200 uA (Nx=4 diode, the sense resistor a
   quarter and its capacitor four times) read -0.75 %, 100 uA -0.91 %. A
   0.2 um tail and replica also settled (-0.70 %) but raised the low-power
   gain sigma at fast_hot from 0.074 to 0.115 dB on 30 samples, the
   replica's smaller area drawing more threshold. These were quadrature runs
   at slow_cold and conversion runs at fast_hot on copies of the circuit.

ibias step at slow_cold with five pair devices a side
   With five devices a side, at slow_cold and 1.08 V the tails moved only
   0.8 % for the 5 % ibias step (2.5 % on the circuit of attempt 6) and were
   still moving at the end of the run, so the step bench's end-of-run test
   failed. The first reading of it, cascoded pMOS sources out of headroom,
   was wrong: with the node voltages of the step run saved (a copy of the
   run folder), the cascode keeps 0.25 V of Vds with the LO on, and without
   LO an operating point at 105 uA raised the pMOS source current by 3.8 %.
   What the waveforms show is the LO start.
   Without LO the five-device tail sits at 0.081 V of Vds and its gate line
   at 0.773 V; the LO lifts the common emitter to 0.17 V and the loop pulls
   the gate lines down by 85 mV. Through the cgd of the two 204 um cascodes
   that step pulls tcas 8 mV down, which opens the source devices (0.15 V of
   Vds, in triode), and tcas comes back through rtcas (1.5 kohm) and the
   reference's 1/gm on ccas and the cascode gates with a time constant of
   about 3 ns. So the tails were still falling, by 2.3 % over the first 6 ns,
   when ibias stepped at 1.5 ns, and that fall ate most of the 3 % response
   (a run with the step at 8 ns showed both parts apart). On the circuit of
   attempt 6 the tail sits at more Vds without LO, and the same step run
   settled in 13.3 ns.
   The fix is a faster reference: 200 uA with rtcas halved (the same 0.15 V),
   so that tcas recovers in half the time; the step then settled in 10.4 ns.
   That alone raised tail_drift_pct at slow_cold in high linearity from
   -0.79 to -0.99 %, because the faster recovery now falls inside the
   quadrature window, and ccas at 35 um instead of 25 um brings it to
   -0.87 % with the step at 12.4 ns (ccas at 50 um: -0.84 %, but the step no
   longer settled in the run; cptail at 25 um: -0.97 %; a replica a third of
   the tail: -0.75 % for 1.2 mA more). The earlier tries, a 50 uA level
   shift and a stronger pref branch, did not touch the reference and failed;
   wider tails (200 um: 13.0 ns, 160 um: 13.7 ns) settled the step only by
   shrinking the gate-line step, and ran the fast_hot tails at 4.92 and
   4.80 mA. These were step and quadrature runs at slow_cold on copies of the
   run folders.

Attempt 5: AM-to-PM null moved by the tail drain
   Narrowing the tail from 200 to 160 um removed part of the common-emitter
   capacitance in high linearity, and the slow_cold phase error rose from
   +0.51 to +0.82 degrees. The fixed 0.13 pF on each common emitter restores
   it (-0.10 degrees).

I/Q balance budget
------------------

The I/Q balance rows hold the LO quadrature error at the switch gates
(phase_error_deg of the quadrature bench) and the I over Q conversion gain
(gain_imbalance_db of the conversion bench) over the mismatch samples. The
budget splits the spread of both figures into the kit's own mismatch draws,
instance by instance, so that a design change can be aimed at the term that
rules each row.

The bench budget of design/budget.toml (design/budget.py) builds the
quadrature and conversion decks from the header and netlist that signoff gives
it, with the core extracted, and runs them on nominal devices and with one
representative instance moved to +1 and to -1 sigma of its own draw. Half the
difference of the two runs is the effect of one instance. Parameters that one
draw moves together are moved in the same run, so their effects add with their
signs, while the instances of a group, counted in the netlist, add in
quadrature to the predicted sigma of the mechanism, and the mechanisms add in
quadrature to the total. The conversion runs put the RF at 1.01 times the LO,
so that their window holds 100 LO and 101 RF periods as it does at 24 GHz.

The steps follow the kit's mismatch sections. The npn13G2 draw multiplies the
area of its VBIC element by agauss(1, 0.1) whatever Nx; the budget moves Nx to
1.1 and 0.9, which scales is, cjc and cbco linearly, cje and cbeo as
Nx^0.975, cjcp as Nx^0.8 and the base resistances as Nx^-0.95. On the
ten-device circuit the element's own area (BUDGET_HBT=area) read the pair
term 5 % higher than Nx. The MOS draws are absolute per instance (2 nm on l,
4 nm on w, shared by all fingers of one instance) plus delvto = agauss(0,
3.9 mV um / sqrt(W L)) over the whole width. An rppd takes the sheet, width
and length draws of its r3_cmc model in quadrature as one step of its body
length, and a cap_cmim takes 1 % um / sqrt(W L) as a step of its length. The
pair HBTs, tank shunts and polyphase elements are grouped by side, the switch
fingers by ring. In low power the extra switches are off and their draws are
left out; in high linearity they count with the main ones.

The tables below are `make budget` on the committed circuit (five Nx=1 pair
devices a side, 120 um by 0.26 um tails behind the 60 pH tail filter, 177 ohm
shunts, replicas of 24 um by 0.26 um with Nx=14 HBTs, Nx=4 level shifts,
204 um by 0.18 um tail sources), commit a5de456 and its decks, at 23.5 GHz
(`signoff sim design/budget.toml budget --corner C --samples 0 --at
flo=23.5e9 --at hl=H --at lo_dbm=P`, with slow_hot in low power added by
hand). They keep the mechanisms that reach 0.04 degrees or 0.02 dB at some
point; the line "others" is the rest in quadrature (tail length and
threshold, replica length, tail sources, switch width and threshold, gate
rppd and coupling capacitors, polyphase capacitors), and each run's
budget.txt gives every mechanism with its per-instance effects.

.. list-table:: Phase sigma (degrees) by mechanism, 23.5 GHz
   :header-rows: 1

   * - mechanism
     - tt, HL
     - slow_cold, HL
     - fast_hot, HL
     - tt, LP
     - slow_cold, LP
     - fast_hot, LP
     - slow_hot, LP
   * - buffer_hbt
     - 0.769
     - 0.776
     - 0.726
     - 0.829
     - 0.870
     - 0.777
     - 0.892
   * - polyphase_rppd
     - 0.130
     - 0.126
     - 0.130
     - 0.130
     - 0.122
     - 0.132
     - 0.129
   * - switch_l
     - 0.105
     - 0.110
     - 0.099
     - 0.056
     - 0.058
     - 0.052
     - 0.047
   * - tank_shunt
     - 0.085
     - 0.094
     - 0.076
     - 0.057
     - 0.064
     - 0.047
     - 0.053
   * - replica_nmos_vth
     - 0.028
     - 0.051
     - 0.026
     - 0.079
     - 0.062
     - 0.071
     - 0.063
   * - replica_hbt
     - 0.011
     - 0.057
     - 0.008
     - 0.017
     - 0.067
     - 0.010
     - 0.046
   * - shift_hbt
     - 0.006
     - 0.051
     - 0.003
     - 0.012
     - 0.060
     - 0.004
     - 0.040
   * - others
     - 0.052
     - 0.057
     - 0.052
     - 0.059
     - 0.049
     - 0.067
     - 0.048
   * - total
     - 0.793
     - 0.806
     - 0.751
     - 0.849
     - 0.890
     - 0.797
     - 0.909
   * - nominal
     - -0.061
     - 0.077
     - 0.310
     - -0.150
     - 0.017
     - -0.435
     - -0.331

The predictions against 100 fixed-seed samples of the sign-off decks at the
same corners (`signoff sim signoff/mixer.toml BENCH --corner C --samples 100`
with the row's point pinned, on commit be514e9, whose circuit and decks are
those of commit a5de456, outside CI; the first ten samples are the
sign-off's):

.. list-table:: Predicted against measured, 100 samples
   :header-rows: 1

   * - row, point
     - predicted sigma
     - measured sigma
     - nominal
     - measured mean
     - measured mean + 3 sigma, signed
   * - high-linearity phase, slow_cold, 23.5 GHz
     - 0.806 deg
     - 0.775 deg
     - +0.077 deg
     - +0.055 deg
     - +2.38 deg
   * - low-power phase, fast_hot, 23.5 GHz
     - 0.797 deg
     - 0.777 deg
     - -0.435 deg
     - -0.463 deg
     - -2.79 deg
   * - low-power gain, fast_hot, 24 GHz
     - 0.088 dB
     - 0.087 dB
     - -0.280 dB (-0.312 dB at 23.5 GHz)
     - -0.275 dB
     - -0.535 dB
   * - low-power gain, slow_hot, 24 GHz
     - 0.105 dB
     - 0.107 dB
     - -0.415 dB (-0.455 dB at 23.5 GHz)
     - -0.408 dB
     - -0.729 dB

The predictions fall within 4 % of the measured sigmas, inside the 7 % that
100 samples allow, so no mechanism is missing. The gain predictions are made
at 23.5 GHz and the gain samples at the row's 24 GHz; the nominal of each
frequency is given.

What rules each row. The pair HBTs carry 93 to 96 % of the phase variance at
every point, 0.73 to 0.89 degrees of sigma: one instance's area draw moves the
phase by 0.16 to 0.20 degrees through its collector capacitances on the tank,
and the twenty instances add in quadrature. Halving the count from ten to
five a side (attempt 9) took this term from 1.09 to 1.13 degrees down to
0.73 to 0.89, as the square root of the count predicts. The polyphase rppd
(0.13 degrees), the switch lengths (0.05 to 0.11) and the tank shunts (0.05
to 0.09) come next. The nominal offsets are -0.44 to +0.31 degrees, and the
phase rows read +2.38 and -2.79 degrees of 3 sigma on 100 samples, under the
3.1 degrees aimed at and the 4 degrees of the limit.

The low-power gain spread no longer has a ruling term: since the loop senses
the tail drain and the tail and replica are 0.26 um long, the tail lengths
give about 0.005 dB, and seven terms of up to 0.02 to 0.06 dB each share the
0.08 to 0.10 dB (replica threshold, tank shunts, replica and shift HBTs at the slow
corners, switch thresholds, tail sources and tail thresholds). What the row
misses by is the nominal offset at the bcs corners, -0.28 dB at fast_hot and
-0.41 dB at slow_hot at 24 GHz: the one-stage polyphase splits the buffer
inputs by -1.64 dB at both bcs corners and +1.69 dB at slow_cold at 0 dBm
(quadrature runs of the same whole run), and at 0 dBm the buffers pass part
of the split on. A sigma of 0.09 to 0.11 dB leaves room for an offset of
about 0.2 dB under the 0.5 dB limit; halving every term would still leave
slow_hot at -0.57 dB. The two-stage filters that removed the split (attempts
2 and 3 of the row) cost the low-power drive or added inductors to the core.

On the ten-device circuit (commits 3cbefee, 2bac1c0 and edb6714) the same
budget read the pair HBTs at 1.09 to 1.13 degrees and the four tail-loop
terms (replica threshold and length, tail length and threshold, through the I
over Q tail ratio) at 0.207 of the 0.212 dB low-power gain sigma at tt. Those
two lines chose attempts 6 (tail and replica at 0.26 um) and 9 (five devices
a side with the tail filter).

Missed limits and attempts
--------------------------

Each row below misses in the runs of commit aecb716 (`signoff sim
signoff/mixer.toml BENCH --corner C` for every bench and corner, the same
decks and seeds as the sign-off run). The first cut of the blocks counts as
attempt 1. A figure from a circuit that is no longer the committed one names
what differed. The whole sign-off run of commit d62cc5d, whose circuit is the
same and whose testbenches cap the step, reads within 0.04 degrees and
0.01 dB of these figures (for example 5.71 against 5.70 degrees at
slow_cold).

iq_phase_imbalance rows (locked, and the project's rows at slow_hot)
   The spread was attributed by group with `make attribution` (mismatch
   turned off in one group at a time on the same seeds, tt, 23.5 GHz, 3 sigma
   of 10 samples, commit of this note):

   .. list-table::
         :header-rows: 1

         * - group with mismatch off
           - 3 sigma (deg)
         * - none
           - -4.29
         * - buffer HBTs
           - -1.12
         * - buffer tails
           - 5.18
         * - buffer loads (rppd)
           - -4.89
         * - bias_gen
           - -4.27

   Turning a group off also moves the draws of every device after it in the
   netlist, so the rows within about 25 % of the baseline are noise of a
   10-sample sigma. The buffer HBTs carry the spread. The kit draws the emitter area once per
   instance (sigma 10 %), which moves Vbe, the base load on the polyphase
   outputs and the collector capacitance of each side.

   Attempt 1, first cut (one Nx=5 device a side): 3 sigma 6.5 to 9.6 degrees.
   Attempt 2, five Nx=1 devices a side (core as a schematic, first tank):
   sigma 1.22 degrees, 3 sigma 3.85 degrees at tt, 24 GHz, high linearity.
   Attempt 3, ten Nx=1 devices a side with the tank retuned to 440 pH (core
   as a schematic): 3 sigma 2.91 and 3.02 degrees at tt, 3.89 and 3.87 at
   slow_cold, 4.43 and 4.80 at fast_hot, 4.32 and 4.56 at slow_hot (high
   linearity and low power), sigma 0.84 to 0.96 degrees, with a nominal
   offset of 1.2 to 2.2 degrees at the passive corners. A two-stage polyphase
   removed the offset but left sigma at 1.35 to 1.44 degrees and vb at 0.048
   to 0.059 V at 0 dBm, and a 20 ohm, 331 fF filter made the offset worse.
   Attempt 4, commit aecb716 (ten Nx=1 devices a side, core extracted, tank at
   330 pH): worst 3 sigma -4.29 and -4.66 degrees at tt, 5.70 and 5.60 at
   slow_cold, -5.24 and -6.48 at fast_hot, -5.22 and -6.27 at slow_hot (high
   linearity and low power, each at 23.5 GHz), sigma 1.4 to 1.5 degrees.

   The extracted LO lines and the split pair raise the collector capacitance,
   so the tank resonates at 330 pH with a loaded Q of about 2.8 instead of
   2.1 at 440 pH, and the HBT capacitance draws turn into more phase. On top
   of the spread, the one-stage polyphase splits the amplitudes at the
   passive corners (vb 0.146 against 0.179 V at slow_cold), and the buffers'
   amplitude-dependent base load turns the split into a nominal offset of up
   to 1.7 degrees at slow_hot. Closing the rows needs less collector
   capacitance (shorter LO lines or fewer HBT instances per side), a
   quadrature network whose amplitude balance does not follow RC, with drive
   to spare at 0 dBm, or a lower-Q tank with more tail current than the tail
   rows allow. The rows stayed listed with these figures until attempt 9
   (below): five devices a side with a tail filter at twice the LO frequency
   meet all four phase rows on the sign-off seeds (+2.89 and +3.22 degrees at
   slow_cold, +3.13 and -3.22 degrees at slow_hot) and the two locked rows'
   worst corners on 100 samples (+2.36 and -2.80 degrees).

iq_gain_imbalance_low_power (locked) and its slow_hot row
   Attempt 1, first cut: 0.51 dB at slow_cold and 0.78 dB at slow_hot.
   Attempt 2, two-stage polyphase (second stage 60 ohm, 110 fF): the nominal
   imbalance nearly vanished (-0.08 dB at slow_hot) but vb at 0 dBm fell to
   0.048 to 0.059 V, and low-power a_v to 0.256 to 0.30 V. Other impedance
   levels (40 to 60 ohm) gave the same vb, because the loss comes from the
   buffer input. Attempt 3, two-stage polyphase with 550 pH shunt inductors
   across each buffer input: 0.236 dB at slow_hot, but vb reached 0.248 to
   0.258 V at fast_hot, +6 dBm, over the 0.23 V of the window, the phase
   sigma rose to 2.3 to 2.9 degrees, and it would put inductors into the
   drawn core, so it was not kept. Attempts 2 and 3 were made with the core
   as a schematic. Attempt 4, commit aecb716: 3 sigma 0.53 dB at tt, 0.66 dB at
   slow_cold, -0.70 dB at fast_hot and -0.92 dB at slow_hot. The ten HBTs a side
   load the filter more, so vb at 0 dBm is 0.065 to 0.081 V, below the
   0.08 V of the window at most corners, and the buffers limit less.
   Attempt 6 (tail and replica at 0.26 um) met the locked row on the sign-off
   seeds (-0.450 dB at fast_hot) and took the sigma from 0.15 to 0.19 dB down
   to 0.07 to 0.10 dB. Attempt 9 reads -0.467 dB on the sign-off seeds and
   -0.643 dB at slow_hot, and over 100 samples -0.534 dB at fast_hot and
   -0.728 dB at slow_hot: the offset of the low-power range at the bcs
   passives (-0.28 and -0.41 dB nominal) is what is left. The one-stage
   polyphase splits the buffer inputs by 1.6 to 1.7 dB at the passive
   corners, and at 0 dBm the buffers pass part of it on. The two-stage
   filters of attempts 2 and 3 removed the split but cost the low-power drive
   or added inductors; a drive step keyed on hl was not used (Y2, P1, P2).
   The slow_hot row stays listed.

collector_swing_low_power (0.35 to 0.42 V)
   Attempt 1, first cut: 0.312 V at slow_hot. Attempt 2, cascoded tails
   within 1 % of their target: 0.321 V at slow_hot. Attempt 3, tails raised
   by 10 % (4.745 mA, over the tail rows): 0.346 V at slow_hot, still short.
   Attempts 2 and 3 were made with the first tank and the core as a
   schematic. Attempt 4, commit aecb716: 0.307 V at slow_hot, 0.344 to 0.348 V
   at the other corners. With a fixed tail the window cannot hold both
   ranges over the rppd corners (see Bias), and the row stays listed.
   Attempt 9 (five devices a side, 177 ohm shunt set for the high-linearity
   window at slow_cold): 0.302 V at slow_hot and 0.342 V at best at the
   other corners, with the high-linearity swing at 0.366 to 0.404 V.

range_switch_settling rows (met)
   Attempt 1, ladder at 100 uA: 27.95 ns at tt. Attempt 2, ladder at 300 uA:
   21.4 ns at tt. Attempt 3, ladder at 1 mA with the replica, the ladder
   resistor and the vch resistor scaled by ten: met, 17.2 ns at tt,
   18.3 ns at slow_cold, 17.6 ns at slow_hot and 14.3 ns at fast_hot in both
   ranges on commit aecb716. These runs
   used the rangeswitch bench of each commit. The ladder adds about 1.1 mW.

Attempt 6: tail and replica at 0.26 um (committed)
   The first step of the review of attempt 5 (Z4): the tails 120 um by
   0.26 um, the replicas a fifth of a tail (24 um by 0.26 um, 0.9 mA, Nx=14
   replica HBT) and the tail pMOS sources and their reference at 0.18 um,
   everything else as committed. 30 samples of the conversion bench at
   fast_hot, 24 GHz, low power (`signoff sim signoff/mixer.toml conversion
   --corner fast_hot --samples 30 --at hl=0 --at lo_dbm=0`): gain imbalance
   mean -0.281 dB, sigma 0.072 dB, 3 sigma -0.495 dB, against a sigma of
   0.17 to 0.20 dB before. The spread of the tails is gone; what is left is
   the nominal offset. Power at tt rose from 13.42 to 14.50 mW. Every other
   row of the quadrature, conversion, stability, step, rangeswitch, powerup,
   turnon and model benches at the four corners held (nominal runs of each
   bench, `--samples 0`).

Attempt 5 of this work (not committed)
   The circuit of the attempt drew the tail and replica at 0.2 um, shifted
   the replica collector 0.15 V above the gate line, gave the low-power gates
   a tap 50 mV higher and the low-power tails 1.28 times the high-linearity
   ones, and added the range-switched common-emitter capacitance (Attempt 5:
   common-emitter capacitance, below), with the tank shunt at 172 ohm. Its whole `.ci/run`
   on a clean clone with an empty HOME (commit e2d256a of the working tree,
   185 min of user CPU time, 33 min on 8 cores) met all three locked balance
   rows: phase 3 sigma +3.55 / -3.53 degrees in high linearity and +3.89 /
   -3.78 degrees in low power (23.5 GHz), low-power gain +0.32 / -0.33 dB,
   and the slow_hot rows. It broke rows that the committed circuit meets:
   vce_max read 1.58 V in the low-power range driven at +6 dBm, because the
   3 pF common-emitter capacitance runs the pair near class B there; the
   tails did not settle after a range change or, at slow_cold, after an ibias
   step (Design failures, attempt 5), so the rangeswitch rows and
   tail_step_settling gave no figure; and collector_swing_low_power read
   0.346 V at slow_hot. It was therefore not committed. The capacitance must
   depend on the LO drive rather than on hl alone, and the level shift must
   leave the cascoded sources in saturation at 1.08 V, before it can be used.

Attempt 5: common-emitter capacitance (not committed)
   This section records attempt 5 of the balance work (Missed limits and
   attempts), which is not in the committed circuit.

   The one-stage polyphase filter splits the amplitudes of its I and Q outputs
   by the ratio omega R C, which the passive corners move by about 20 %. At
   23.5 GHz the buffer inputs read 1.9 dB apart at the bcs corners and 1.5 to
   1.6 dB apart at slow_cold, and any buffer whose output phase depends on its
   drive turns that split into I/Q phase error. Identical linear loads on the
   filter outputs keep the outputs exactly in quadrature, so only the
   amplitude-dependent part of each buffer matters. The quadrature bench prints
   the error at the buffer inputs (base_phase_error_deg), at the collectors
   (collector_phase_error_deg) and at the gates (phase_error_deg), so the offset
   of each corner can be split into the filter with its base load and the
   buffer's own AM-to-PM.

   Before the change the buffers added 0.7 to 1.4 degrees of AM-to-PM at the
   passive corners (nominal, 23.5 GHz, circuit of commit 3038868):

   .. list-table::
      :header-rows: 1

      * - corner, range
        - base split (dB)
        - base error (deg)
        - collector less base (deg)
        - gate error (deg)
      * - fast_hot, low power
        - -1.94
        - -0.96
        - -1.29
        - -2.40
      * - slow_hot, low power
        - -1.95
        - -0.66
        - -1.26
        - -2.07
      * - slow_cold, low power
        - +1.66
        - -0.27
        - +1.43
        - +1.03
      * - fast_hot, high linearity
        - -1.87
        - -0.80
        - -0.74
        - -1.68
      * - slow_cold, high linearity
        - +1.53
        - -0.21
        - +1.17
        - +0.82

   Neither fewer pair devices (six or four a side), nor cross-coupled
   neutralising capacitors of 5 to 20 fF from each base to the opposite
   collector, moved the gate error by more than 0.3 degrees: the capacitors took
   the base error down to -0.31 degrees at 20 fF and raised the AM-to-PM by the
   same amount. The capacitance of the common emitter does move it, because the
   second harmonic on that node sets how the pair's current steers with the
   drive. On the circuit with the 0.26 um tail, a capacitance from each common
   emitter to vss gave these AM-to-PM figures (collector less base error, deg):

   .. list-table::
      :header-rows: 1

      * - added capacitance
        - fast_hot, low power
        - fast_hot, high linearity
        - slow_cold, high linearity
      * - none
        - -1.56
        - -0.57
        - +0.78
      * - 100 fF
        - -1.54
        - +0.07
        - +0.07
      * - 300 fF
        - -1.10
        - +0.43
        - -0.72
      * - 1 pF
        - -0.26
        - +0.33
        - -1.16

   The null lies near 100 fF at +6 dBm and above 1 pF at 0 dBm, so the
   capacitance depends on the range. Each buffer carries 1.5 pF of cap_cmim
   through a 200 um nMOS switch that lp (the inverted hl) turns on in low power,
   and 0.13 pF of fixed cap_cmim that, with the tail and switch drains, made the
   high-linearity share. The switch resistance limits the low-power null to
   about -0.2 degrees at fast_hot. The figures of both tables come from nominal
   quadrature runs (`signoff sim signoff/mixer.toml quadrature --corner C
   --samples 0 --at flo=23.5e9`) on copies of the circuit with the capacitance
   changed, which are not committed. 

   A larger common-emitter capacitance raises the collector amplitude (the pair
   runs nearer class B) and Vce, so 1 pF in high linearity read 1.50 V at
   slow_cold and cannot be used there.

100 samples of the committed circuit (attempt 6)
   `signoff sim signoff/mixer.toml quadrature --corner C --samples 100 --at
   flo=23.5e9` with the range, LO level, temperature and supply of the row
   pinned, on commit 3b36c42: high linearity at slow_cold, mean +1.46
   degrees, sigma 1.18 degrees, 3 sigma +5.00 degrees; low power at
   fast_hot, mean -2.09 degrees, sigma 1.14 degrees, 3 sigma -5.52 degrees.
   Both phase rows stay out of reach on this circuit; attempts 7 and 8 below
   show what the five-device buffer with its tail filter gives.
   The low-power gain imbalance at fast_hot over 100 samples of the
   conversion bench reads mean -0.291 dB, sigma 0.097 dB, 3 sigma -0.582 dB:
   the sign-off's ten seeds meet the locked row (-0.450 dB), but 100 samples
   do not, and the aim of 0.4 dB is not reached. The nominal offset is now
   most of it.

Attempt 7: five pair devices a side (not committed)
   The second step of the review of attempt 5: five Nx=1 devices a side,
   the load inductor retuned to 370 pH (5.58 ohm, Q 10 at 24 GHz), the shunt
   rppd 2 um by 1.1 um (177 ohm at 27 C) for the collector window at
   slow_cold, the level shift at 200 uA (Design failures) and the tail
   reference 1 % stronger, on the committed tail and replica. Nominal
   quadrature runs at the four corners met every row that the committed
   circuit meets: vce_max 1.396 V (slow_cold, high linearity, +6 dBm, 0 C,
   1.08 V), tails 4.327 to 4.696 mA, tail_drift_pct -0.75 % at worst,
   high-linearity collector swing 0.368 to 0.411 V, lowest tail Vds 0.151 V.
   The gate error at 24 GHz fell to +1.12 degrees at slow_cold in high
   linearity and -1.35 and -1.14 degrees at fast_hot and slow_hot in low
   power; the base amplitude at 0 dBm rose from 0.065 to 0.081 V to 0.086 to
   0.107 V. 30 samples at slow_cold, high linearity, 23.5 GHz: phase mean
   +1.12 degrees, sigma 0.80 degrees, 3 sigma +3.52 degrees. 30 samples of
   the conversion bench at fast_hot, low power: gain imbalance mean
   -0.285 dB, sigma 0.076 dB, 3 sigma -0.512 dB. The model's iip3 read
   +12.52 dBm at slow_hot, the stability rows 89.8 degrees at worst, the
   range-switch rows 18.2 ns and 1.395 V at worst. It broke one met row:
   tail_step_settling at slow_cold gave no figure, because the tails moved
   only 0.8 % for the 5 % ibias step and were still moving at the end of the
   run (Design failures, ibias step at slow_cold with five devices). It was
   therefore not committed.

Attempt 8: tail filter on the five-device circuit (not committed)
   Attempt 7 with an inductor between each common emitter and its tail
   drain (60 pH, 0.3 ohm at DC and a 181 ohm parallel loss for Q 10 at
   48 GHz), the tail loop sensing the tail drain below it (T1), and the
   quadrature bench reading the tail Vds at the tail drain (T2). The
   inductance came from a sweep of 50, 60, 70, 80, 90, 100 and 110 pH over
   slow_cold (0 C, 1.08 V) and fast_hot (70 C, 1.32 V), both ranges, 0 and
   +6 dBm, at 23.5 GHz (nominal quadrature runs on copies of the circuit);
   the worst gate error over those eight states was 0.62, 0.45, 0.59, 0.75,
   0.89, 1.00 and 1.13 degrees. At 60 pH:

   .. list-table:: Attempt 8 at 23.5 GHz, nominal devices
      :header-rows: 1

      * - state
        - gate error (deg)
        - vce_max (V)
        - lowest tail Vds (V)
        - vb (V)
        - forward Vbc (V)
      * - slow_cold, high linearity, +6 dBm
        - +0.06
        - 1.406
        - 0.151
        - 0.168 to 0.199
        - 0.645
      * - slow_cold, high linearity, 0 dBm
        - -0.21
        - 1.317
        - 0.100
        - 0.080 to 0.095
        - 0.371
      * - slow_cold, low power, 0 dBm
        - -0.03
        - 1.272
        - 0.141
        - 0.080 to 0.095
        - 0.402
      * - slow_cold, low power, +6 dBm
        - -0.03
        - 1.317
        - 0.193
        - 0.168 to 0.199
        - 0.638
      * - fast_hot, high linearity, +6 dBm
        - +0.30
        - 1.154
        - 0.509
        - 0.186 to 0.228
        - 0.603
      * - fast_hot, low power, 0 dBm
        - -0.45
        - 1.141
        - 0.485
        - 0.089 to 0.110
        - 0.421

   This is the headroom and vce table of the combination (Z5), read at
   slow_cold and fast_hot in both ranges at both LO levels. 100 samples
   (`signoff sim signoff/mixer.toml quadrature --corner C --samples 100 --at
   flo=23.5e9` with the range, LO level, temperature and supply of the row
   pinned): slow_cold, high linearity, mean +0.04 degrees, sigma 0.77
   degrees, 3 sigma +2.35 degrees; fast_hot, low power, mean -0.48 degrees,
   sigma 0.77 degrees, 3 sigma -2.80 degrees, so |mean| + 3 sigma stays under
   the 3.1 degrees that the issue aims at for both phase rows. The nominal
   quadrature runs at the four corners met every tail, swing and vce row
   that the committed circuit meets (vce_max 1.403 V, tail_drift_pct
   -0.79 %). It was not committed, because it inherits attempt 7's
   tail_step_settling failure at slow_cold (0.86 % of response, drift over
   the last window 33 times the band). A 200 um tail and its 40 um replica
   settled the step (13.0 ns) but ran the fast_hot tails at 4.92 mA, and a
   160 um tail gave 13.7 ns and 4.80 mA, over the 4.725 mA of the tail row
   (Design failures). The low-power gain imbalance of this combination was
   not run on samples.

Attempt 9: attempt 8 with a faster tail reference (committed)
   Attempt 8 with the tail sources' reference branch at 200 uA (xntref and
   xntrefb twice as wide, rtcas half, xptref and xptrefc 45.2 um for a 4.51
   to 1 ratio) and ccas at 35 um instead of 25 um (Design failures, ibias
   step at slow_cold with five pair devices a side). Runs of `signoff sim
   signoff/mixer.toml BENCH` on the working tree of the commit, every bench
   at its rows' corners and the ten sign-off seeds (the conversion and model
   benches with ccas still at 25 um; the whole run of commit e0bdeb3 reads
   the same gain-imbalance figures):

   - quadrature: iq_phase_imbalance_high_linearity 3 sigma +2.89 degrees
     (slow_cold, 23.5 GHz), iq_phase_imbalance_low_power +3.22 degrees
     (slow_cold, 23.5 GHz), the slow_hot rows +3.13 and -3.22 degrees;
     vce_max 1.403 V; tails 4.318 to 4.688 mA; tail_drift_pct -0.87 % at
     slow_cold in high linearity; collector swing 0.366 to 0.404 V in high
     linearity and 0.302 to 0.342 V in low power (collector_swing_low_power
     still misses); isolation 65.3 dB at worst.
   - conversion: iq_gain_imbalance_low_power 3 sigma -0.467 dB (fast_hot),
     high linearity 0.141 dB (slow_cold), the slow_hot low-power row
     -0.643 dB (still missed), conversion gain -6.41 dB (high linearity) and
     -6.59 dB (low power) at worst, power 14.68 mW at tt.
   - step 12.4 ns at slow_cold; range switch 18.18 ns (gates), 7.75 ns
     (tails) and 1.402 V; powerup vce 1.265 V (45 ns runs); turn-on 32.3 ns
     at slow_cold; tail loop phase margin 89.1 degrees at worst.

   100 samples at 23.5 GHz with the row's range, LO level, temperature and
   supply pinned: high linearity at slow_cold, mean +0.04 degrees, sigma
   0.77 degrees, 3 sigma +2.36 degrees; low power at fast_hot, mean -0.48
   degrees, sigma 0.77 degrees, 3 sigma -2.80 degrees. Both meet the aim of
   3.1 degrees. The low-power gain imbalance over 100 samples of the
   conversion bench: fast_hot, mean -0.272 dB, sigma 0.087 dB, 3 sigma
   -0.534 dB; slow_hot, mean -0.405 dB, sigma 0.108 dB, 3 sigma -0.728 dB.
   The sigma is small; the nominal offset of the low-power range at the hot
   corners (-0.278 dB at fast_hot, -0.412 dB at slow_hot, +0.205 dB at
   slow_cold, -0.014 dB at tt, nominal conversion runs) is what misses. It
   follows the base split of the one-stage polyphase at 0 dBm (nominal
   low-power quadrature runs at 24 GHz: +1.72 dB at slow_cold, -1.62 dB at
   slow_hot and fast_hot, +0.12 dB at tt), which the buffers do not limit
   away in low power, with 0.17 to 0.25 dB of gain imbalance per 1.6 dB of
   split; the slow_hot corner, lowest in LO swing, turns the split into the
   most. vce_max over the ten sign-off
   samples at slow_cold (high linearity, +6 dBm, 23.5 GHz) reaches 1.457 V,
   and 1.490 V over the 100 samples, against 1.403 V on nominal devices and
   the 1.45 V that the row judges on nominal devices (X4).

   The same circuit with the trapezoidal decks (whole run of commit a5de456,
   Run time): +2.91 and +3.29 degrees (slow_cold, 23.5 GHz) for the locked
   phase rows, +3.15 and -3.21 degrees for the slow_hot rows, -0.469 dB
   (fast_hot) for the locked low-power gain row and -0.645 dB for its
   slow_hot row, collector swing 0.303 V in low power at slow_hot, vce_max
   1.403 V. Over 100 samples with those decks: high linearity at slow_cold,
   mean +0.055 degrees, sigma 0.775 degrees, 3 sigma +2.38 degrees; low power
   at fast_hot, mean -0.463, sigma 0.777, 3 sigma -2.79 degrees; low-power
   gain at fast_hot, mean -0.275 dB, sigma 0.087 dB, 3 sigma -0.535 dB, and
   at slow_hot, mean -0.408 dB, sigma 0.107 dB, 3 sigma -0.729 dB; vce_max
   at slow_cold 1.456 V over the ten sign-off samples and 1.490 V over the
   100. The budget of the committed circuit (I/Q balance budget) predicts
   these sigmas within 4 %.

Open items
----------

- The LO lines carry a common-mode second harmonic of about 12 % of the
  fundamental. In one hand run at tt with the LO lines driven by ideal
  sources, removing harmonics 2 to 4 raised the conversion gain from -5.93 to
  -5.36 dB, so a trap at twice the LO frequency on the collectors could take
  back about 0.5 dB. It was not tried on the circuit.
- The bias settles in 24 to 33 ns after power-up without LO (turn_on_time),
  and with the LO on the highest Vce creeps up by under 0.5 mV after 36 ns,
  where the powerup runs now end (Run time).
- The buffer input at 0 dBm LO is 0.078 to 0.107 V with five HBTs a side
  (nominal low-power quadrature runs of the whole run of commit a5de456 at
  24 GHz), the weakest at slow_cold, just under the 0.08 V of the plan's
  window.
- At the crossing ff, 1.32 V, 70 C with wcs passives the high-linearity
  collector amplitude is 0.428 V, over the 0.42 V of the window.
- The RF balun ratio is 0.74 at tt in high linearity with the extracted RF
  buses, against the 0.85 of the plan. It was kept: the conversion-gain rows
  keep more than 4 dB of margin and the model's IIP3 4.7 dB at slow_hot.
- vce_max is judged on nominal devices. Over the ten sign-off samples at
  slow_cold (high linearity, +6 dBm, 0 C, 1.08 V, 24 GHz; `signoff sim
  signoff/mixer.toml quadrature --corner slow_cold --samples 10` with those
  pinned) the worst sample read 1.352 V against 1.315 V nominal, and over
  100 samples at 23.5 GHz 1.420 V, under the 1.45 V of the row, on commit
  3b36c42. On the five-device buffer (commit 8595e3c, 23.5 GHz) the ten
  sign-off samples reach 1.457 V and 100 samples 1.490 V against 1.403 V
  nominal: samples stand above the 1.45 V that the row judges on nominal
  devices. What carries the spread (sigma 24 mV over the ten) was not run
  down here.
