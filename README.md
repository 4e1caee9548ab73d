# hohlweg-mixer

hohlweg-mixer is a 24 GHz I/Q passive resistive-ring downconverter for IHP SG13G2, the receive mixer of a wearable vital-sign Doppler radar. Two double-balanced rings of sg13_lv_nmos switches carry no DC current, so they add no flicker noise to the homodyne IF. Their gates are AC-coupled to the LO and biased near threshold from a replica of the switch. The LO is split into quadrature by a one-stage RC-CR polyphase filter of rppd and cap_cmim and squared up by two npn13G2 differential pairs with inductive loads. A replica bias generator sets two ranges from the `hl` pin: high linearity (extra switch fingers on, gates 0.1 V higher, +6 dBm LO) and low power (0 dBm LO).

```
 rf ──[rf_balun]── rfp/rfn ──┬──────────────┐
                    ct=vch   │              │
                         [switch_quad I] [switch_quad Q]
                             │  ▲ cip/cin   │  ▲ cqp/cqn
                     ifip/ifin  │  ifqp/ifqn   │
                                │              │
 lo ──[lo_balun]──[polyphase]─CR─[lo_buffer I] │
          ct=vbb       └──────RC─[lo_buffer Q]─┘
 ibias, hl ──[bias_gen]── vch, vgm, vgx, vbb, vtail
```

The core (cells/core.spice) holds the polyphase filter and both rings with their coupling capacitors and gate resistors. It is drawn by layout/core.py from the kit's PCells, and every sign-off row that includes the core simulates the netlist extracted from that drawing. The LO buffers and bias_gen are not drawn and stay schematics with estimated wire loads. The baluns and the buffer load inductors are lumped models outside the core, and they are the only blocks with ideal inductors and resistors. Every other device is a kit transistor, rppd or cap_cmim.

![drawn core](doc/plots/core_layout.png)

## Results

Every figure below comes from the whole `signoff run signoff/mixer.toml` of commit a5de456, run on the working tree with the files of that commit before it was made (design notes, Run time); the later commits change no deck and no device. 35 of 37 spec items met. The last whole `.ci/run` on a clean clone is named in the design notes (Run time) with its verdict and CPU time. In every row that includes the core, the core is simulated from the netlist extracted from layout/core.py (capacitance only) and the LO buffers, bias_gen and the baluns are schematics; the stability rows hold bias_gen and the LO buffers alone, as schematics. The IIP3 and model rows come from the Verilog-A model, fitted at each corner to block runs on the extracted core. Mismatch rows give mean ± 3 sigma of 10 fixed-seed samples, the sign that lies further from zero. "Met" means met at every corner that the row names.

| row | limit | netlist | tt | worst, where | status |
|---|---|---|---|---|---|
| function_typical: Q IF over I IF | 80 to 100° | extracted core | 90.21° | tt only | met |
| function_corners | 80 to 100° | extracted core | 90.21° | 90.36°, fast_hot | met |
| cg_high_linearity, +6 dBm LO | ≥ −11 dB | extracted core | −5.85 dB | −6.38 dB, slow_cold | met |
| cg_low_power, 0 dBm LO | ≥ −13 dB | extracted core | −5.96 dB | −6.51 dB, slow_hot | met |
| iq_gain_imbalance_high_linearity | ±0.5 dB | extracted core | 0.13 dB | 0.14 dB, slow_cold | met |
| iq_gain_imbalance_low_power | ±0.5 dB | extracted core | −0.22 dB | −0.47 dB, fast_hot | met |
| iq_phase_imbalance_high_linearity | ±4° | extracted core | 2.61° | 2.91°, slow_cold, 23.5 GHz | met |
| iq_phase_imbalance_low_power | ±4° | extracted core | 2.89° | 3.29°, slow_cold, 23.5 GHz | met |
| lo_rf_isolation_high_linearity | ≥ 35 dB | extracted core | 65.7 dB | 65.3 dB, fast_hot | met |
| lo_rf_isolation_low_power | ≥ 35 dB | extracted core | 68.1 dB | 67.9 dB, fast_hot | met |
| power, high linearity | ≤ 20 mW | extracted core | 14.68 mW | tt only | met |
| vce_max, both ranges, 0 and +6 dBm, 0 and 70 °C, 1.08 and 1.32 V | ≤ 1.45 V | extracted core | 1.345 V | 1.403 V, slow_cold, 1.08 V, 0 °C | met |
| tail_loop_stability, high linearity, LO-on operating point | ≥ 45° | schematic | 89.1° | 89.1°, tt | met |
| iip3, high linearity, +6 dBm LO | ≥ +8 dBm | model | +15.40 dBm | +12.62 dBm, slow_hot | met |
| iip3_stretch | ≥ +12 dBm | model | +15.40 dBm | +12.62 dBm, slow_hot | met (stretch, gates nothing) |
| model_agreement: model gain less the transistors' | ±1 dB | model, extracted core | +0.005 dB | +0.021 dB, slow_cold | met |

Over 100 samples outside the sign-off (design notes, I/Q balance budget), the phase rows read 3 sigma +2.38° (slow_cold, high linearity, 23.5 GHz) and −2.79° (fast_hot, low power), and the low-power gain row −0.535 dB at fast_hot, over its limit: the ten sign-off seeds meet it, 100 samples do not. The budget per mechanism predicts each of these sigmas within 4 %. The highest Vce over the ten sign-off samples at slow_cold reaches 1.456 V (1.490 V over 100 samples), above the 1.45 V that the row judges on nominal devices.

`make two_tone` opens its window 1 ns after the LO starts, before the gate bias and the tails have settled, so its third-order bins hold that settling and it gives no intercept of the transistors.

Rows of the project's own:

| row | limit | netlist | tt | worst, where | status |
|---|---|---|---|---|---|
| tail_loop_stability_low_power | ≥ 45° | schematic | 89.2° | 89.2°, tt | met |
| vce_max_powerup, ramp at 0 °C and 1.32 V | ≤ 1.45 V | extracted core | 1.214 V | 1.265 V, slow_cold | met |
| turn_on_time, LO off, 2 ns ramp | ≤ 1000 ns | extracted core | 27.4 ns | 32.3 ns, slow_cold | met |
| tail_current_high_linearity | 4.275 to 4.725 mA | extracted core | 4.48 mA | 4.368 mA, slow_hot; 4.684 mA, fast_hot | met |
| tail_current_low_power | 4.275 to 4.725 mA | extracted core | 4.46 mA | 4.318 mA, slow_cold | met |
| tail_settled_high_linearity / low_power | ±1 % | extracted core | −0.03 % | −0.87 %, slow_cold | met |
| tail_step_settling, 5 % step of ibias | ≤ 15 ns | extracted core | 9.8 ns | 12.3 ns, slow_cold | met |
| collector_swing_high_linearity | 0.35 to 0.42 V | extracted core | 0.396 V | 0.365 V, slow_hot | met |
| collector_swing_low_power | 0.35 to 0.42 V | extracted core | 0.344 V | 0.303 V, slow_hot | missed |
| range_switch_settling, from either range | ≤ 20 ns | extracted core | 16.9 ns | 18.2 ns, slow_cold | met |
| range_switch_tail_settling, from either range | ≤ 20 ns | extracted core | 7.2 ns | 7.8 ns, fast_hot | met |
| vce_max_range_switch, from either range | ≤ 1.45 V | extracted core | 1.240 V | 1.404 V, slow_cold | met |
| I/Q gain imbalance at slow_hot, high linearity / low power | ±0.5 dB | extracted core | | −0.12 dB / −0.65 dB | met / missed |
| I/Q phase imbalance at slow_hot, high linearity / low power | ±4° | extracted core | | 3.15° / −3.21°, 23.5 GHz | met |
| LO-to-RF isolation at slow_hot, high linearity / low power | ≥ 35 dB | extracted core | | 66.2 dB / 69.3 dB | met |

The drawn core alone (signoff/core.toml) passes DRC with no errors and LVS, and its row polyphase_quadrature (I over Q phase at the buffer inputs, ±1.5°) reads −0.42° at worst (slow_hot, 23.5 GHz, low power) in the whole `.ci/run` of commit d8e9326 on a clean clone (design notes, Run time), where `signoff run signoff/core.toml` ended SIGNOFF PASS. Its planted layout fault (two LO tongues that short cip to cin) is caught by LVS. The mixer's two planted circuit faults are caught as well: the Q buffer inputs crossed by function_typical, and tank shunt resistors of half their value in lo_buffer by iip3.

Every missed row stands in signoff/pending with its figure and reason, and doc/design_notes.rst records the attempts. The plots in doc/plots are drawn by `make plots` from that run and the datasheet sweeps of commit be514e9 (the circuit and decks of a5de456); doc/datasheet.rst shows them.

![IF waveforms at tt](doc/plots/if_waveforms.png)

## Ports

| port | direction | description |
|---|---|---|
| rf | input | RF, single-ended, 50 Ω source |
| lo | input | LO, single-ended, 50 Ω source, 0 dBm (low power) or +6 dBm (high linearity) available |
| ifip, ifin, ifqp, ifqn | output | I and Q IF, each pair into 2 kΩ differential with 200 fF from each side to vss |
| ibias | input | 100 µA bench current into the pin |
| hl | input | range select: vdd selects high linearity, vss selects low power |
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 70 °C |

## Testbenches

| bench | deck | what it runs | figures |
|---|---|---|---|
| conversion | benches/conversion.sp | whole circuit, RF −20 dBm at 24.24 GHz, LO at 24 GHz, 1 ns settling, then one DFT over 4.1667 ns (100 LO and 101 RF periods) | cg_db, gain_imbalance_db, if_quadrature_deg, if_phase_error_deg, power_mw, balun_ratio |
| quadrature | benches/quadrature.sp | whole circuit, RF source terminated, LO at flo, 1 ns settling, then 24 LO periods | phase_error_deg, lo_rf_isolation_db, vce_max_v, and a_v, a_g_v, vb_min_v, vb_max_v, vbc_max_v, tail_vds_min_v, tail_ma, tail_drift_pct |
| stability | benches/stability.sp | bias_gen with the LO buffers at their LO-on operating point (DC offset on the bases), I tail gate line opened by a 1 kH inductor, AC through 1 F, 1 kHz to 100 GHz | phase_margin_deg, unity_gain_hz |
| step | benches/step.sp | whole circuit, +6 dBm LO, ibias steps from 100 to 105 µA 1.5 ns after the LO starts | settling_ns |
| rangeswitch | benches/rangeswitch.sp | whole circuit, LO on, hl toggled at 1.5 ns and 23.5 ns | gate_settle_ns, vce_max_v |
| powerup | benches/powerup.sp | whole circuit, vdd, ibias and hl ramped in 2 ns with +6 dBm LO on | vce_max_v |
| polyphase | benches/polyphase.sp | extracted core alone, from the LO balun into both LO buffers with servoed tails (signoff/core.toml) | phase_error_deg, split_db |
| compression | benches/compression.sp | conversion with RF swept from −20 to +8 dBm (design/blocks.toml, not in CI) | p1db_in_dbm |
| model | benches/model.py with the decks in benches/model/ | block runs on the extracted core (gate harmonics, switch curve, node capacitances), a four-level compression sweep and the conversion bench on transistors, then the Verilog-A rings fitted to them, in both ranges | iip3_dbm, iip3_low_power_dbm, cg_error_db, and the model's and transistors' gains, imbalances and balun ratios |
| two_tone | benches/two_tone.sp | whole circuit, two tones at 24.24 and 24.28 GHz, one level a run (design/two_tone.toml, `make two_tone`, not in CI) | fundamental and third-order product of I and Q, iip3_dbm |

Each deck writes its waveforms to a table, and benches/measure.py computes the figures (a DFT that is exact for piecewise-linear waveforms, window means and maxima, settling times, the compression point and the loop's phase margin). benches/model.py holds the model's fits (switch curve, RF to IF capacitance, complex cubic) and the two-tone intercept. Their tests are in tests/.

## Sign-off

The project needs `signoff`, the sign-off tool of the machine image, together with ngspice 45, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/mixer.toml` runs every bench at the corners of signoff/mixer.limits.toml (a copy of the locked limits) with fixed-seed mismatch where the rows ask for it, with the core extracted from build/gds/core.gds. `signoff run signoff/core.toml` checks the drawn core alone: DRC, LVS, extraction, the polyphase row at the four corners and the planted layout fault. The last line of each run is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending with its reason. The mixer is not signed off: its run ends SIGNOFF OPEN, with the rows listed in signoff/pending.

## Use

On a fresh machine of this kind, from a clone, as root:

```
apt-get update && apt-get install -y make python3-numpy && make conversion
apt-get update && apt-get install -y make python3-numpy python3-pytest python3-matplotlib && make test PYTHON=/usr/bin/python3
```

The first draws the core and runs the conversion bench at tt in both ranges with the extracted core, and prints its figures. The second runs the tests of the measurement code. `make` draws build/gds/core.gds and compiles model/hohlweg_mixer.va with OpenVAF into build/model/hohlweg_mixer.osdi, which the model bench loads. `make layout-plot` redraws doc/plots/core_layout.png from the drawing, `make signoff` runs the whole sign-off of the mixer and `make quadrature` the quadrature bench at tt. `make sweep-lo-power` and `make sweep-lo-frequency` run the datasheet sweeps at tt, `make two_tone` the full two-tone run on the extracted core beside the model, and `make plots` redraws every plot in doc/plots whose runs exist (the last sign-off run and the sweeps; it needs python3-matplotlib). `make crossings` runs the crossing corners, `make attribution` the I/Q phase spread by device group and `make budget` the I/Q balance budget by device instance at tt, slow_cold and fast_hot in both ranges. None of these sweeps is part of the sign-off. `.ci/run` installs what it uses, draws the core, runs `signoff run` on every configuration in signoff/, prints signoff/pending and runs the tests.

## Documents

- doc/datasheet.rst: the reference manual, with ports, operating conditions, the electrical characteristics over the corners and the plots.
- doc/design_notes.rst: operating point, bias, testbench choices, the drawn core, crossings, the model and the two-tone run, run times, design failures with their causes and fixes, and the attempts at missed limits.
- doc/design_review.rst: the findings of the plan's reviews, each with its failing case, fix and covering test or run.
- doc/plots: conversion gain against LO power and frequency, I/Q errors against LO frequency and over the mismatch samples, IF and LO waveforms at tt, and the drawn core.
- LICENSE: the Apache License 2.0, under which the IP is released.
