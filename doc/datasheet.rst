hohlweg-mixer
=============

hohlweg-mixer is a 24 GHz I/Q passive resistive-ring downconverter for IHP
SG13G2, the receive mixer of a wearable vital-sign Doppler radar. Two
double-balanced rings of sg13_lv_nmos switches carry no DC current, so they
add no flicker noise to the homodyne IF. Their gates are AC-coupled to the LO
and biased near threshold from a replica of the switch. A one-stage RC-CR
polyphase filter splits the LO into quadrature, and two npn13G2 differential
pairs with inductive loads square it up. The ``hl`` pin selects one of two
ranges: high linearity (extra switch devices on, gates 0.1 V higher, +6 dBm
LO) or low power (0 dBm LO).

The IP is not signed off. Only a sign-off run whose last line is SIGNOFF PASS
is signed off, and the run of the mixer ends SIGNOFF OPEN, with the rows under
Pending rows unmet.

Block diagram
-------------

::

   rf ──[rf_balun]── rfp/rfn ──┬──────────────┐
                      ct=vch   │              │
                           [switch_quad I] [switch_quad Q]
                               │  ▲ cip/cin   │  ▲ cqp/cqn
                       ifip/ifin  │  ifqp/ifqn   │
                                  │              │
   lo ──[lo_balun]──[polyphase]─CR─[lo_buffer I] │
            ct=vbb       └──────RC─[lo_buffer Q]─┘
   ibias, hl ──[bias_gen]── vch, vgm, vgx, vbb, vtail

The core (polyphase filter, both rings, their coupling capacitors and gate
resistors) is drawn by layout/core.py. The LO buffers and bias_gen are
schematics, and the baluns and the buffer load inductors are lumped models.

.. image:: plots/core_layout.png

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - rf
     - input
     - RF, single-ended, from a 50 ohm source
   * - lo
     - input
     - LO, single-ended, from a 50 ohm source
   * - ifip, ifin, ifqp, ifqn
     - output
     - I and Q IF, each pair into 2 kohm differential with 200 fF from each
       side to vss
   * - ibias
     - input
     - 100 uA reference current into the pin
   * - hl
     - input
     - range select, vdd for high linearity, vss for low power
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - minimum
     - typical
     - maximum
     - unit
   * - supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - temperature
     - 0
     - 27
     - 70
     - C
   * - reference current into ibias
     -
     - 100
     -
     - uA
   * - LO frequency
     - 23.5
     - 24
     - 24.5
     - GHz
   * - LO available power, high linearity
     -
     - +6
     -
     - dBm
   * - LO available power, low power
     -
     - 0
     -
     - dBm
   * - IF frequency
     -
     - 0.24
     -
     - GHz

The characteristics hold at the four sign-off corners: tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C, wcs passives and HBT), slow_hot (ss, 1.08 V,
70 C, bcs passives, wcs HBT) and fast_hot (ff, 1.32 V, 70 C, bcs).

Electrical characteristics
--------------------------

Every figure below comes from the whole `signoff run signoff/mixer.toml` of
commit a5de456 (2026-12-24), unless the table names another run. It was run
on the working tree with the files of that commit before it was made, and it
simulates every row of the specification with the decks and seeds of the
sign-off (design notes, Run time); the later commits change no deck and no
device. Minimum and maximum are over
the four corners, typical is tt. In rows with mismatch, minimum and maximum are
the lowest mean - 3 sigma and the highest mean + 3 sigma of ten fixed-seed
samples at the corners named, and typical is the nominal tt run. The source
column says which netlist made the figure: "extracted" is the whole circuit on
transistors with the core extracted from layout/core.py (capacitance only) and
the other blocks as schematics, "schematic" is bias_gen and the LO buffers
alone, and "model" is the Verilog-A model fitted at the same corner. The
conditions are those of the specification: RF at 24.24 GHz from 50 ohm, LO at
24 GHz, IF loads of 2 kohm and 200 fF.

.. list-table::
   :header-rows: 1

   * - parameter
     - conditions
     - min
     - typ
     - max
     - unit
     - source, bench
   * - conversion gain, weaker of I and Q
     - high linearity, +6 dBm LO, RF -20 dBm
     - -6.38
     - -5.85
     - -5.22
     - dB
     - extracted, conversion
   * - conversion gain, weaker of I and Q
     - low power, 0 dBm LO, RF -20 dBm
     - -6.51
     - -5.96
     - -5.86
     - dB
     - extracted, conversion
   * - Q IF over I IF, RF above the LO
     - high linearity
     - 90.20
     - 90.21
     - 90.37
     - deg
     - extracted, conversion
   * - I/Q gain imbalance, mismatch (tt, slow_cold, slow_hot, fast_hot)
     - high linearity
     - -0.13
     - +0.009
     - +0.14
     - dB
     - extracted, conversion
   * - I/Q gain imbalance, mismatch (tt, slow_cold, slow_hot, fast_hot)
     - low power
     - -0.65
     - -0.017
     - +0.42
     - dB
     - extracted, conversion (slow_hot misses, see Pending rows)
   * - LO quadrature error at the switch gates, mismatch, 23.5 to 24.5 GHz
     - high linearity
     - -2.47
     - -0.09
     - +3.15
     - deg
     - extracted, quadrature
   * - LO quadrature error at the switch gates, mismatch, 23.5 to 24.5 GHz
     - low power
     - -3.21
     - -0.11
     - +3.29
     - deg
     - extracted, quadrature
   * - LO-to-RF isolation, mean - 3 sigma
     - high linearity, LO at 24 GHz
     - 65.3
     - 94.2
     -
     - dB
     - extracted, quadrature
   * - LO-to-RF isolation, mean - 3 sigma
     - low power, LO at 24 GHz
     - 67.9
     - 88.3
     -
     - dB
     - extracted, quadrature
   * - power, vdd (I(vdd) + I(ibias))
     - high linearity, tt
     -
     - 14.68
     -
     - mW
     - extracted, conversion
   * - IIP3, two tones
     - high linearity, +6 dBm LO
     - +12.62
     - +15.40
     - +17.43
     - dBm
     - model (lowest at slow_hot, highest at slow_cold)
   * - IIP3, two tones
     - low power, 0 dBm LO
     - +7.63
     - +9.87
     - +10.40
     - dBm
     - model, no limit in the specification
   * - input 1 dB compression point
     - high linearity, tt and slow_hot
     - +2.59
     - +4.43
     -
     - dBm
     - extracted, compression, commit 8595e3c (design notes, Linearity guard)
   * - model gain less the transistors' gain
     - high linearity, RF -20 dBm
     - -0.007
     - +0.005
     - +0.021
     - dB
     - model against extracted, model
   * - highest Vce of any npn13G2, both ranges, 0 and +6 dBm LO, 0 and 70 C, 1.08 and 1.32 V
     -
     -
     - 1.345
     - 1.403
     - V
     - extracted, quadrature
   * - LO-buffer tail current
     - both ranges
     - 4.32
     - 4.46 to 4.48
     - 4.68
     - mA
     - extracted, quadrature
   * - LO-buffer collector amplitude
     - high linearity
     - 0.365
     - 0.396
     - 0.404
     - V
     - extracted, quadrature
   * - LO-buffer collector amplitude
     - low power
     - 0.303
     - 0.344
     - 0.344
     - V
     - extracted, quadrature (misses at slow_hot)
   * - tail loop phase margin at the LO-on point
     - both ranges
     - 89.1
     - 89.1
     - 92.5
     - deg
     - schematic, stability
   * - gate-line settling after a change of hl, within 5 mV
     - LO on
     - 2.9
     -
     - 18.2
     - ns
     - extracted, rangeswitch
   * - tail settling after a 5 % step of ibias, within 10 %
     - high linearity
     - 9.0
     - 9.8
     - 12.3
     - ns
     - extracted, step
   * - highest Vce during power-up in 2 ns, 0 C, 1.32 V
     - both ranges
     -
     - 1.214
     - 1.265
     - V
     - extracted, powerup
   * - turn-on time, 2 ns ramp of vdd, ibias and hl, LO off, tails within 1 %
     - both ranges
     - 23.6
     - 27.3
     - 32.3
     - ns
     - extracted, turnon
   * - IF DC offset with the LO alone, mean +- 3 sigma, I and Q pairs
     - high linearity, +6 dBm LO
     - -0.14
     - -0.010 / +0.008
     - +0.17
     - mV
     - extracted, quadrature (no limit)
   * - IF DC offset with the LO alone, mean +- 3 sigma, I and Q pairs
     - low power, 0 dBm LO
     - -0.08
     - -0.010 / +0.006
     - +0.06
     - mV
     - extracted, quadrature (no limit)

The IIP3 rows are the model's because the specification judges IIP3 on the
model, which takes every parameter from block runs on the extracted core at
the same corner and reproduces the transistors' conversion gain within
0.03 dB at every corner. `make two_tone` opens its window 1 ns after the LO
starts, before the gate bias and the tails have settled, so its third-order
bins hold that settling and it gives no intercept of the transistors.

Pending rows
------------

These rows miss in the run above and stand in signoff/pending. The design
notes record the attempts at each.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst figure
   * - iq_gain_imbalance_low_power_slow_hot
     - +-0.5 dB, 3 sigma
     - -0.65 dB
   * - collector_swing_low_power
     - 0.35 to 0.42 V
     - 0.303 V, slow_hot

The low-power gain row at slow_hot misses through its nominal offset
(-0.41 dB): the one-stage polyphase splits the buffer inputs by about 1.6 dB
at the passive corners, and 0 dBm of LO does not limit it away. It also
fails, with the opposite sign, at ss, 1.08 V, 70 C with wcs passives and
HBT, a crossing of the specification's ranges. The locked low-power gain row
meets on the ten sign-off seeds (-0.47 dB at fast_hot) but reads -0.535 dB
over 100 samples (design notes, I/Q balance budget). The low-power
collector swing misses because one fixed tail cannot hold the window in both
ranges over the rppd corners (design notes, Bias).

Plots
-----

The plots are drawn by `make plots` (scripts/plots.py). The sweeps ran with
`make sweep-lo-power` and `make sweep-lo-frequency` at tt on commit be514e9,
whose circuit and decks are those of commit a5de456. The mismatch plot and
the IF waveforms come from the run named above.

.. image:: plots/cg_lo_power.png

.. image:: plots/cg_lo_frequency.png

.. image:: plots/iq_error_lo_frequency.png

.. image:: plots/iq_error_mismatch.png

.. image:: plots/if_waveforms.png

Sign-off
--------

`signoff run signoff/core.toml` holds the drawn core: DRC, LVS, extraction,
the polyphase row at the four corners and a planted layout fault. It ends
SIGNOFF PASS. `signoff run signoff/mixer.toml` holds every row of the
specification. In the run above 35 of 37 spec items met and every miss stands
in signoff/pending, so a whole `signoff run` ends SIGNOFF OPEN. Its planted
circuit faults, the crossed Q buffer inputs (caught by function_typical) and
the halved tank shunts (caught by iip3), are judged in each whole run; the
last one is named in the design notes (Run time). Only SIGNOFF PASS is signed off, so
the mixer is not.

The IP is released under the Apache License 2.0 (LICENSE).
