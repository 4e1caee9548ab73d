Design notes
============

Operating point
---------------

The figures below are printed by the quadrature and conversion testbenches with
the core extracted from its layout, nominal devices, high-linearity range at
+6 dBm LO unless the row says otherwise. They come from the runs named under
each table.

@@OPERATING_POINT@@

The peak forward Vbc of the conducting device reaches 0.55 to 0.62 V in high
linearity, above the 0.5 V of the plan. Part of it is a common-mode swing at
twice the LO frequency on the collectors. It was left there because it costs
nothing measurable: at slow_cold in high linearity the base current of one
buffer rises only from 4.08 to 4.75 uA with the LO on (beta 518 to 450), a
vbb raised by 28 mV (more Vbc) changed the conversion gain by at most
0.006 dB at tt and slow_cold, and a vbb lowered instead raised vce_max to
1.53 V at slow_cold. These runs were made on the bias_gen of this commit with
the core as a schematic (quadrature and conversion benches with rbb changed by
hand, not committed).

One conversion run at tt was repeated with reltol 1e-5 instead of 1e-4 on the
first circuit. cg_db moved from -5.1963 dB to -5.1966 dB and
if_quadrature_deg from 89.880 to 89.869 degrees, while the analysis time rose
from 11 s to 30 s.

Bias
----

Each LO buffer has its own tail replica loop. An npn13G2 replica at vbb, with
its emitter held at the low-pass-filtered common emitter of its own pair by a
level-shift diode, sits over an nMOS a tenth of a tail, and the loop forces
the replica to carry 0.45 mA. The I and Q common emitters differ by up to
16 mV with the LO on, which one shared gate line turned into a 6 % tail
split. The tail sources are cascoded pMOS fed from a reference branch of
their own, and the pMOS source gate is bypassed to vdd so that the gate-line
step at the LO start does not couple into it.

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
   step (a_v in high linearity over low power) measures 1.13 to 1.19 against
   1.06 in the plan, because 0 dBm of LO does not switch the pair fully, and
   it takes most of the window. These ratios were taken from nominal
   quadrature runs at the four corners on the bias_gen of this commit with
   the core as a schematic.

The switch-replica ladder runs at 1 mA. It is the only source that charges
the extra gates, about 1.5 pC through their coupling capacitors, when hl rises
and vgx moves from vss to the upper tap.

Testbenches
-----------

Every deck starts from an operating point without LO and feeds the LO and RF
through 50 ohm sources from t = 0. The conversion and quadrature windows start
1 ns after the LO, because the tails settle within 1 % in 0.21 to 0.67 ns
(worst at slow_cold in high linearity). Starting at 1 ns instead of 1.5 ns
moved cg_db by 0.0002 dB, gain_imbalance_db by 0.001 dB and the IF
quadrature by 0.02 degrees at slow_cold (conversion and quadrature benches,
`--at tstart`). The quadrature bench prints tail_drift_pct, the change of
each tail current from the first to the last quarter of its window, and the
rows tail_settled_high_linearity and tail_settled_low_power hold it within
1 %, so a run read before the loop has settled fails.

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
23.5 ns with 100 ps edges and the LO running, and measures the settling of
vgm and vgx within 5 mV and the highest Vce over the run. The powerup bench
ramps vdd, ibias and hl in 2 ns with the LO on and runs 30 ns.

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
filter on the west. The filter is drawn mirror-symmetric about the channel
axis, not point-symmetric as the plan says. Every pair has the same centroid
in both forms, and the mirror also cancels a gradient along x.

The extracted core holds 168 devices (128 nMOS fingers, 20 cap_cmim, 20 rppd)
and 367 wiring capacitors, on 146.8 um by 86.5 um. signoff/core.toml passes
DRC with zero errors and LVS with 76 devices on each side after merging.

.. list-table:: Extracted wiring capacitance, each net to everything
   :header-rows: 1

   * - nets
     - fF
   * - cip, cin, cqp, cqn
     - 26.46, 26.49, 26.65, 26.44
   * - coupling cip to cin, cqp to cqn
     - 3.733, 3.722
   * - rfp, rfn
     - 58.31, 58.32
   * - ifip, ifin, ifqp, ifqn
     - 27.12, 27.12, 27.05, 27.05

The numbers are sums over build/extracted/core.spice as `signoff extract
signoff/core.toml core` wrote it for this commit.

![drawn core](plots/core_layout.png)

Crossings
---------

`make crossings` runs the conversion, quadrature and stability benches once,
nominal, in both ranges at three corners that the specification's ranges
allow beside the sign-off corners.

@@CROSSINGS@@

Linearity guard
---------------

The input 1 dB compression point of the conversion (high linearity, +6 dBm
LO, RF swept from -20 to +8 dBm, `signoff sim design/blocks.toml compression
--corner C`) guards IIP3 until the model exists.

@@COMPRESSION@@

Run time
--------

@@RUNTIME@@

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

Quadrature window past the end of the run
   The deck wrote the window end with six digits, which at 23.5 GHz lies 3 fs
   past the last time point, and the measurement refused the run. The deck
   writes the number of LO periods, and the window end is computed from it.

Missed limits and attempts
--------------------------

@@ATTEMPTS@@

Open items
----------

@@OPEN@@
