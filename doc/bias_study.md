# Bias study of the CS/CD balun

The balun's noise figure and gain balance both follow the current in M1, while the supply current must stay under 2.5 mA wherever it peaks, bias network included. The first signed-off block fed its replica from VDD through a resistor, and its current spread from 1.28 mA at ss_hot to 2.21 mA at ff_cold, so the noise figure missed at ss_hot and the gain difference missed at ss_hot and ff_cold. This study compares three bias schemes, re-sizes the core around each, and chooses the PTAT loop. A second step then removed the PTAT loop's dependence on the supply by replacing its replica with a servo amplifier, and designs/cscd.yaml now carries that servo bias (section The servo bias).

## The current window

The noise figure binds at ss_hot, where the loads are at their wcs value and the junction is at 85 C. The supply current peaks at a crossing: every candidate below draws the most at ff, 1.32 V, 85 C with bcs passives (ff_hot). The useful figure of a bias is therefore the ratio of its supply current at ff_hot to its supply current at ss_hot.

| Scheme | Current law | Ratio ff_hot to ss_hot (schematic) |
|---|---|---|
| resistor-fed replica | (VDD - VGS - I RB) / RFEED, so it follows the supply, the process and the rppd corner | 1.86 |
| constant-gm loop, strong inversion | about 1 / (mu Cox (W/L) R^2) | 1.55 |
| PTAT loop, weak inversion | about n (kT/q) ln K / R | 1.48 |

Any current set by an rppd resistor moves by the sheet-resistance corners alone, 286 against 234 Ohm/sq, which is 1.22 between ss_hot and the hot bcs crossings. A loop in weak inversion comes closest to that floor, because its current does not depend on mobility. The remaining 1.48 / 1.22 comes from the PMOS mirror of the loop and from M1 itself. In probe runs of the loop alone (no block around it), an ideal PMOS mirror took the supply dependence out and cut the ff-to-ss difference at 85 C from 8 percent to 4 percent, so the mirror's unequal drain voltages set most of it. M1's own output conductance adds about 2.4 percent between 1.08 and 1.32 V. A cascoded mirror would narrow the window further, but a cascode in MP3's path needs a second saturated device where MP3 has only 0.28 V at ss_hot, so it was not pursued.

The gain balance follows the passive corners as much as the current. With a cap_cmim source capacitor the source gain follows 1/C while the drain gain follows R2, and the two move in opposite directions at the wcs and bcs corners (probe runs at tt of an early core with the passives alone moved to wcs and to bcs changed the gain difference by about 1 dB each way, while temperature, process and supply alone moved it by 0.1 to 0.2 dB). In every re-sized core most of the source capacitance is therefore MOS capacitance (single-finger sg13_lv_nmos of M1's size with the gate on VDD), which tracks M1's gate capacitance, the cause of the phase lead that the capacitor corrects. A small cap_cmim at the drain (CD) joins the one at the source.

The input resistance bounds how much source capacitance is allowed. A source follower with a capacitive source shows negative input resistance, deepest near 2.3 GHz here, and the first re-sized cores reached -40 Ohm. A shorter gate feed resistor damps it where it is deepest at little cost at 5.8 GHz: in a probe run of one core, 5.7 kOhm gave -24.9 Ohm and 3.1 kOhm -15.6 Ohm, for 0.05 dB more noise figure at ss_hot. The sizing check now allows a gate feed down to 7 squares (about 2 kOhm) instead of 19.

## How each candidate was sized

Each candidate was re-sized by a differential-evolution search (scipy, fixed seed) over M1's finger count, R1, the R2 segment count, CS, CD, the source and drain MOS capacitors, CIN, the gate feed resistor and the bias devices (RFEED for the resistor-fed replica, RS and the PMOS width for the loops). Each candidate of the search was simulated on the schematic at tt, ss_hot, ff_cold, ff_hot, ss_hot_bcs, ff_cold_wcs and ss_cold, and the search minimised the largest of these normalised violations: noise figure at ss_hot above 9.3 dB, at any crossing above 9.9 dB, gain difference beyond 0.6 dB at a locked corner or 0.9 dB at a crossing, gain difference at tt beyond 0.2 dB, phase more than 6 deg from 182 deg, a gain below -8 dB, a supply current above 2.4 mA, less than 80 mV of saturation margin on MP3, and an input resistance below -21 Ohm at the locked corners or -25 Ohm at ff_cold_wcs. The searches ran from working scripts that are not part of the tool. The final search of the PTAT loop evaluated 1,472 candidates, started from the best of four earlier searches with other objectives and condition sets (1,936 candidates together), and the two other searches 832 candidates each, started from the PTAT loop's core. The chosen design was then laid out and trimmed on sign-off's extracted netlist (see below). The other two candidates were not laid out.

| Candidate | Sizing | Search score (lower is better) | Bias devices |
|---|---|---|---|
| resistor-fed replica | designs/study/resistor_feed.yaml | 1.12 | RFEED 0.5 um x 16.6 um, MB 1 finger |
| constant-gm loop | designs/study/constant_gm.yaml | 1.05 | MN1 1 finger 2 um / 2 um, MN2 4 fingers, RS 0.5 um x 29.3 um, PMOS 28.1 um / 2 um |
| PTAT loop (chosen) | designs/study/ptat_loop.yaml | 0.65 before the trim | MN1 2 fingers 10 um / 1 um, MN2 16 fingers, RS 0.5 um x 19.8 um, PMOS 19.9 um / 2 um |

The two loops share one topology. MN1 is diode-connected, MN2 is K times wider with RS below it, MP1 and MP2 mirror the branch currents and MP3 copies them into the replica MB, whose gate voltage reaches M1 through the gate feed resistor. A start-up branch (MSP, a long PMOS pulled on by VSS, MSN, a copy of MN1, and the switch MST) pulls the PMOS gates down while the loop is off and is held off by MSN once it runs.

## Results on the schematic

The tables below were printed by `make bias-study` on commit 352b39f, which runs `python -m diabalun_sizer.bias_study designs/study/constant_gm.yaml designs/study/ptat_loop.yaml designs/study/resistor_feed.yaml -o build/study --samples 40 --budget` and then the same command with `--report`. The sizings have SHA-256 prefixes 763fd2827c771570 (constant_gm), 167a30feadd2882a (ptat_loop, equal to designs/cscd.yaml but for its comment lines) and cac5ef379ac686d6 (resistor_feed). Every figure is on the schematic. M1's current is read through a 0 V source that the study puts in series with its drain. The gain difference is given with its sign, RFOUT1 less RFOUT2. The headroom table gives, at each 1.08 V condition, the drop across each device between VDD and M1's gate and its saturation voltage (vdss of PSP). The drop from VDD to the bias node is the whole headroom of MP3 for the loops and of RFEED for the replica. The mismatch spreads use fixed seeds 1 to 40. The noise budget silences one part at a time: a resistor is replaced by a noiseless one of its value at the corner, the gate feed and its source by a noiseless resistor from a source at the bias voltage, and the load by its noiseless shunt equivalent at 5.8 GHz. M1, the MOS capacitors and every part not listed form the remainder.

### Candidate constant_gm

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| M1 current (mA) | 1.542 | 1.526 | 1.494 | 0.924 | 2.138 | 2.372 | 2.017 | 1.146 |
| supply current (mA) | 1.603 | 1.588 | 1.552 | 0.961 | 2.225 | 2.466 | 2.100 | 1.190 |
| bias network current (mA) | 0.061 | 0.062 | 0.058 | 0.037 | 0.087 | 0.094 | 0.083 | 0.044 |
| noise figure RFOUT1 (dB) | 5.18 | 5.74 | 4.49 | 5.01 | 5.35 | 5.20 | 5.38 | 4.74 |
| noise figure RFOUT2 (dB) | 9.44 | 9.89 | 8.81 | 8.79 | 10.24 | 9.96 | 10.09 | 8.58 |
| gain RFOUT1 (dB) | -7.04 | -7.18 | -6.99 | -7.97 | -6.63 | -6.34 | -6.69 | -7.43 |
| gain RFOUT2 (dB) | -7.35 | -6.81 | -8.07 | -7.54 | -7.87 | -7.40 | -7.67 | -7.15 |
| phase difference (deg) | 182.8 | 183.9 | 183.1 | 189.8 | 182.5 | 178.8 | 180.4 | 186.5 |
| source voltage (V) | 0.223 | 0.243 | 0.195 | 0.145 | 0.282 | 0.312 | 0.266 | 0.180 |
| gate voltage (V) | 0.724 | 0.775 | 0.671 | 0.704 | 0.734 | 0.764 | 0.824 | 0.638 |
| gain RFOUT1 less RFOUT2 (dB) | +0.31 | -0.38 | +1.08 | -0.43 | +1.24 | +1.06 | +0.98 | -0.29 |

Peak supply current 2.466 mA at ff_hot, 1.55 times its value at ss_hot.

| Device at 1.08 V | ss_hot | ss_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|
| m1 drop / saturation / margin (V) | 0.740 / 0.154 / 0.586 | 0.877 / 0.109 / 0.768 | 0.686 / 0.174 / 0.511 | 0.708 / 0.162 / 0.546 |
| mn2 drop / saturation / margin (V) | 0.420 / 0.171 / 0.249 | 0.458 / 0.105 / 0.353 | 0.475 / 0.181 / 0.294 | 0.379 / 0.183 / 0.196 |
| mp1 drop / saturation / margin (V) | 0.597 / 0.170 / 0.427 | 0.633 / 0.109 / 0.524 | 0.638 / 0.181 / 0.457 | 0.554 / 0.183 / 0.372 |
| mp3 drop / saturation / margin (V) | 0.305 / 0.170 / 0.135 | 0.376 / 0.109 / 0.267 | 0.346 / 0.181 / 0.165 | 0.256 / 0.183 / 0.073 |
| drop from VDD to the bias node (V) | 0.305 | 0.376 | 0.346 | 0.256 |

40 mismatch samples at ff_hot, supply current (mA): least 2.343, mean 2.453, greatest 2.544.

40 mismatch samples at ss_hot, worse noise figure (dB): least 9.828, mean 9.888, greatest 9.953.

Noise of RFOUT2 at ss_hot by contributor (9.89 dB, 437 Ohm of equivalent noise resistance at 290 K):

| Contributor | Ohm | Share |
|---|---|---|
| R2 | 216.0 | 49 % |
| M1, MOS capacitors and the rest | 137.3 | 31 % |
| R1 | 29.8 | 7 % |
| supply decoupling | 26.2 | 6 % |
| load | 24.5 | 6 % |
| bias network | 3.4 | 1 % |

### Candidate ptat_loop

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| M1 current (mA) | 1.609 | 1.556 | 1.553 | 1.019 | 2.091 | 2.307 | 1.910 | 1.266 |
| supply current (mA) | 1.673 | 1.620 | 1.614 | 1.060 | 2.176 | 2.399 | 1.988 | 1.316 |
| bias network current (mA) | 0.064 | 0.064 | 0.061 | 0.041 | 0.085 | 0.091 | 0.078 | 0.050 |
| noise figure RFOUT1 (dB) | 5.00 | 5.55 | 4.36 | 4.69 | 5.32 | 5.18 | 5.42 | 4.46 |
| noise figure RFOUT2 (dB) | 8.84 | 9.27 | 8.29 | 8.17 | 9.70 | 9.41 | 9.65 | 7.91 |
| gain RFOUT1 (dB) | -7.82 | -8.11 | -7.72 | -8.75 | -7.45 | -7.15 | -7.63 | -8.19 |
| gain RFOUT2 (dB) | -7.80 | -7.48 | -8.45 | -8.16 | -8.26 | -7.76 | -8.19 | -7.65 |
| phase difference (deg) | 179.9 | 183.1 | 178.6 | 187.3 | 178.5 | 175.2 | 177.6 | 183.9 |
| source voltage (V) | 0.244 | 0.261 | 0.213 | 0.168 | 0.290 | 0.320 | 0.265 | 0.209 |
| gate voltage (V) | 0.751 | 0.796 | 0.694 | 0.736 | 0.740 | 0.769 | 0.817 | 0.677 |
| gain RFOUT1 less RFOUT2 (dB) | -0.02 | -0.63 | +0.72 | -0.59 | +0.81 | +0.60 | +0.57 | -0.55 |

Peak supply current 2.399 mA at ff_hot, 1.48 times its value at ss_hot.

| Device at 1.08 V | ss_hot | ss_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|
| m1 drop / saturation / margin (V) | 0.732 / 0.155 / 0.578 | 0.856 / 0.111 / 0.744 | 0.694 / 0.173 / 0.520 | 0.727 / 0.160 / 0.567 |
| mn2 drop / saturation / margin (V) | 0.481 / 0.128 / 0.353 | 0.501 / 0.085 / 0.416 | 0.547 / 0.130 / 0.417 | 0.459 / 0.129 / 0.330 |
| mp1 drop / saturation / margin (V) | 0.846 / 0.184 / 0.662 | 0.776 / 0.120 / 0.656 | 0.914 / 0.194 / 0.720 | 0.836 / 0.195 / 0.641 |
| mp3 drop / saturation / margin (V) | 0.284 / 0.184 / 0.100 | 0.344 / 0.120 / 0.225 | 0.340 / 0.194 / 0.145 | 0.263 / 0.195 / 0.068 |
| drop from VDD to the bias node (V) | 0.284 | 0.344 | 0.340 | 0.263 |

40 mismatch samples at ff_hot, supply current (mA): least 2.322, mean 2.402, greatest 2.479.

40 mismatch samples at ss_hot, worse noise figure (dB): least 9.190, mean 9.255, greatest 9.333.

Noise of RFOUT2 at ss_hot by contributor (9.27 dB, 372 Ohm of equivalent noise resistance at 290 K):

| Contributor | Ohm | Share |
|---|---|---|
| R2 | 182.2 | 49 % |
| M1, MOS capacitors and the rest | 126.3 | 34 % |
| supply decoupling | 24.0 | 6 % |
| load | 18.9 | 5 % |
| R1 | 17.5 | 5 % |
| bias network | 3.4 | 1 % |

### Candidate resistor_feed

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| M1 current (mA) | 1.736 | 1.297 | 2.243 | 1.159 | 1.814 | 2.416 | 1.539 | 1.881 |
| supply current (mA) | 1.787 | 1.335 | 2.310 | 1.194 | 1.868 | 2.487 | 1.585 | 1.937 |
| bias network current (mA) | 0.051 | 0.038 | 0.067 | 0.035 | 0.053 | 0.071 | 0.045 | 0.056 |
| noise figure RFOUT1 (dB) | 5.06 | 6.12 | 3.85 | 4.63 | 5.85 | 5.31 | 6.14 | 3.92 |
| noise figure RFOUT2 (dB) | 9.13 | 9.91 | 8.12 | 8.19 | 10.39 | 9.88 | 10.43 | 7.62 |
| gain RFOUT1 (dB) | -7.24 | -8.23 | -6.44 | -7.85 | -7.57 | -6.80 | -7.94 | -6.64 |
| gain RFOUT2 (dB) | -7.35 | -7.41 | -7.50 | -7.28 | -8.31 | -7.58 | -8.35 | -6.41 |
| phase difference (deg) | 185.8 | 191.2 | 181.9 | 190.8 | 188.4 | 182.8 | 188.3 | 184.4 |
| source voltage (V) | 0.246 | 0.202 | 0.286 | 0.179 | 0.234 | 0.312 | 0.199 | 0.290 |
| gate voltage (V) | 0.760 | 0.716 | 0.807 | 0.756 | 0.664 | 0.766 | 0.725 | 0.798 |
| gain RFOUT1 less RFOUT2 (dB) | +0.11 | -0.83 | +1.07 | -0.57 | +0.74 | +0.79 | +0.41 | -0.23 |

Peak supply current 2.487 mA at ff_hot, 1.86 times its value at ss_hot.

| Device at 1.08 V | ss_hot | ss_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|
| m1 drop / saturation / margin (V) | 0.788 / 0.150 / 0.637 | 0.822 / 0.114 / 0.708 | 0.742 / 0.169 / 0.573 | 0.793 / 0.154 / 0.639 |
| drop from VDD to the bias node (V) | 0.364 | 0.324 | 0.416 | 0.355 |

40 mismatch samples at ff_hot, supply current (mA): least 2.424, mean 2.480, greatest 2.520.

40 mismatch samples at ss_hot, worse noise figure (dB): least 9.871, mean 9.905, greatest 9.945.

Noise of RFOUT2 at ss_hot by contributor (9.91 dB, 439 Ohm of equivalent noise resistance at 290 K):

| Contributor | Ohm | Share |
|---|---|---|
| R2 | 216.1 | 49 % |
| M1, MOS capacitors and the rest | 156.6 | 36 % |
| R1 | 25.8 | 6 % |
| load | 22.9 | 5 % |
| supply decoupling | 21.1 | 5 % |
| bias network | -3.1 | -1 % |


## Choice

| Candidate | Noise figure at ss_hot (dB) | Supply current at ff_hot, nominal and greatest of 40 samples (mA) | Gain difference spread (dB) | Least MP3 or RFEED headroom at 1.08 V |
|---|---|---|---|---|
| resistor-fed replica | 9.91 | 2.487, 2.520 | -0.83 to +1.07 | 0.32 V across RFEED |
| constant-gm loop | 9.89 | 2.466, 2.544 | -0.43 to +1.24 | 73 mV of margin on MP3 |
| PTAT loop | 9.27 | 2.399, 2.479 | -0.63 to +0.81 | 68 mV of margin on MP3 |

The PTAT loop is chosen. Its current stays nearest the resistor floor, so it gives M1 the most current at ss_hot inside the window (1.56 mA against 1.30 mA for the replica at a similar peak), and it is the only candidate whose 40 mismatch samples stay under 2.5 mA at ff_hot. Its weakest point is MP3, which keeps 68 mV of saturation margin at ss_hot_bcs. The resistor-fed replica needs no start-up but misses the current window at ff_hot under mismatch, and the constant-gm loop's current depends on mobility, which widens its window.

Among the locked corners the PTAT loop draws the most at tt (1.67 mA against 1.62 mA at ss_hot and 1.61 mA at ff_cold), so the project row supply_current_mc holds its 40 samples at tt.

The noise budget of the chosen design at ss_hot is given in its table above: R2 sets about half of the drain output's noise, M1 with the MOS capacitors a third, and the supply decoupling's damping resistor, the load and R1 about 5 percent each.

## Trim on the extracted netlist

The chosen core was laid out (layout/cscd.py) and judged on sign-off's extracted netlist, which `make cscd-gds` and `signoff extract signoff/cscd.toml` give in seconds. Extraction added 0.4 dB to the noise figure, 3 deg to the phase and about 0.4 dB of loss to each gain at the core found by the search, so CS was raised from 8.5 to 10.5 um, CD from 8.2 to 10.5 um, the source MOS capacitor from 28 to 31 fingers and R2 from 11 to 12 segments, RS was shortened from 20.2 to 19.8 um and the damping resistor from 3 to 2 Ohm. The trim centred the gain difference over 0 to 0.5 nH of supply wiring, whose spread sets the row gain_difference_wiring: with the supply wiring swept, the signed gain difference spans -0.91 to -0.15 dB at ss_hot and -0.29 to +0.93 dB at ff_cold after extraction. RS was lengthened from 19.6 um to 19.8 um in the last step, because 40 mismatch samples at ff_hot then reached 2.502 mA.

The shift of each row from the schematic to the extracted netlist of the committed design, from the project's benches run on build/cells/cscd.spice and on build/extracted/cscd.spice (commit 71c46e0 sizing, sha256 06a137b4):

| Row | tt schematic | tt extracted | ss_hot schematic | ss_hot extracted | ff_cold schematic | ff_cold extracted |
|---|---|---|---|---|---|---|
| gain_difference (dB) | 0.02 | 0.12 (+0.10) | 0.63 | 0.47 (-0.16) | 0.72 | 0.75 (+0.03) |
| phase_difference (deg) | 179.9 | 182.9 (+3.0) | 183.1 | 185.7 (+2.7) | 178.6 | 181.9 (+3.3) |
| gain_rfout1 (dB) | -7.82 | -8.13 (-0.31) | -8.11 | -8.49 (-0.38) | -7.72 | -7.99 (-0.27) |
| gain_rfout2 (dB) | -7.80 | -8.25 (-0.45) | -7.48 | -8.02 (-0.55) | -8.45 | -8.75 (-0.30) |
| nf_worse_output (dB) | 8.84 | 9.22 (+0.39) | 9.27 | 9.68 (+0.42) | 8.29 | 8.62 (+0.33) |
| input_p1db (dBm) | -8.90 | -9.11 (-0.21) | -9.03 | -9.31 (-0.28) | -9.02 | -9.22 (-0.20) |
| supply_current (mA) | 1.673 | 1.672 (-0.001) | 1.620 | 1.619 (-0.001) | 1.614 | 1.613 (-0.000) |
| dynamic_range (dB) | 69.0 | 68.4 (-0.6) | 67.7 | 66.9 (-0.8) | 70.7 | 70.2 (-0.5) |
| phase_difference_wiring_low (deg) | 172.3 | 175.6 (+3.3) | 176.4 | 179.5 (+3.1) | 169.3 | 173.0 (+3.7) |
| phase_difference_wiring_high (deg) | 180.5 | 182.9 (+2.4) | 183.1 | 185.7 (+2.7) | 181.2 | 182.4 (+1.2) |
| gain_difference_wiring (dB) | 0.99 | 0.56 (-0.43) | 1.24 | 0.91 (-0.32) | 0.97 | 0.93 (-0.05) |
| input_resistance (Ohm) | -23.8 | -12.5 (+11.3) | -24.0 | -13.1 (+10.9) | -24.5 | -12.2 (+12.2) |

The supply start-up error stays below 0.001 percent on both netlists.

The phase shift is larger than on the first block (2.3 deg) and the noise figure moves the wrong way, mostly through wiring resistance: with every extracted wiring resistor made noiseless the noise figure at ss_hot fell by 0.23 dB, spread over VSS, the gate, VDD, the drain and the damping path.

## The servo bias

The PTAT loop with its replica made M1's current follow the supply. On the core adopted with it (designs/study/ptat_loop_adopted.yaml), M1's current rises by 11 to 25 percent from 1.08 to 1.32 V, depending on the condition (table below). Three effects add up, each shown by a probe run on the schematic at the eight conditions (scratch decks, not part of the tool):

| Cause | Supply sensitivity on its own | Probe |
|---|---|---|
| MN2 in weak inversion sees its drain follow VDD, and its current moves about 13 percent for 0.2 V of drain voltage at L = 1 um | 7 to 9 percent | the loop alone driving a resistor, with ideal devices elsewhere |
| MP3 runs out of headroom, because the replica's gate sits at 0.93 to 0.98 V | MP3 margin down to -73 mV at 1.08 V | the headroom table below |
| M1's drain follows VDD while the diode-connected replica's drain sits at its gate | 2.3 to 3.3 percent | an ideal current into the replica |

Longer loop devices do not cure the first effect. At L = 4 um and 8 um an NMOS at 0.23 V of VGS still moves 7 and 6 percent between 0.5 and 0.7 V of drain voltage, because the kit's devices keep a strong drain dependence in weak inversion. The servo bias therefore removes each cause at its root.

- NMOS cascodes hold MN2's drain. MNC1 (one 10 um / 2 um finger) is diode-connected above MN1 and sets the gate of MNC2 (four fingers) above MN2, so MN2's drain sits near MN1's whatever VDD does. The loop alone then moves 1.5 to 2.2 percent, most of it through the PMOS mirror.
- The replica is gone. MP3 drives the loop current into RB, which is N R1 with N = 32, so the reference node sits at IREF RB, the source voltage that M1 must have.
- A two-stage amplifier holds M1's source at the reference. XRSENSE (0.5 um x 20 um rppd) takes M1's source to the gate of MPA, MPB takes the reference, MNLA and MNLB load the pair, and MZ with its pull-up MPL drives the gate feed RBIAS. M1's current is then the reference voltage over R1, whatever its drain voltage, and MP3's drain sits near 0.3 V with more than 0.48 V of margin. CC (12 um MIM) with RZ (three 20 um rppd pieces in series) compensates the loop.

| Device | Kit cell | Size | Role |
|---|---|---|---|
| MN1, MN2 | sg13_lv_nmos | 2 and 16 fingers of 10 um / 1 um | PTAT pair |
| MNC1, MNC2 | sg13_lv_nmos | 1 and 4 fingers of 10 um / 2 um | cascodes |
| MP1, MP2, MP3 | sg13_lv_pmos | 1 and 1 finger of 19.9 um / 2 um, MP3 as the sizer sets it | mirror and reference output |
| RS | rppd | 0.5 um wide | sets the loop current |
| RB | rppd | reference_segments units of R1's unit in series | reference, N R1 |
| XRSENSE | rppd | 0.5 um x 20 um | isolates M1's source from the amplifier at 5.8 GHz |
| MPT | sg13_lv_pmos | 2.5 um / 2 um | tail, about 1/8 of the loop current |
| MPA, MPB | sg13_lv_pmos | 2 fingers of 5 um / 1 um each | input pair |
| MNLA, MNLB | sg13_lv_nmos | 2 um / 2 um | mirror load |
| MZ | sg13_lv_nmos | 4 fingers of 2 um / 0.5 um | output stage |
| MPL | sg13_lv_pmos | 2 fingers of 19.9 um / 2 um | output pull-up |
| CC, RZ | cap_cmim, rppd | 12 um x 12 um, three pieces of 0.5 um x 20 um | Miller capacitor with nulling resistor |
| MSP, MSN, MST | as before | as before | start-up, with MST now from ny to nc |

The loop current and MP3's finger count are set by the sizer. The adopted sizing has RS of 9.58 um, 3 output fingers and RB of 4 units (N = 32 with 8 R1 units). The rest of the bias is fixed in designs/cscd.yaml. The supply sensitivity is a project row, supply_sensitivity in signoff/cscd.toml, whose bench benches/line.sp runs the operating point at 1.08 V and at 1.32 V in one deck at the corner's process, temperature and passives and prints the change of M1's source voltage, which is M1's current times R1. The row is at most 3 percent either way, and the optimiser holds every candidate to it at all eight conditions.

### Results on the schematic

The tables below were printed by `python -m diabalun_sizer.bias_study SIZINGS -o build/study --samples 40 --budget` and then the same command with `--report`. The PTAT-loop candidate ran on commit f39e356 and the two servo candidates on commit 6ec3767, with their sizing files as committed in 29beec6 and 23cc572. The sizings have SHA-256 prefixes 1e86fe09b55420ff (ptat_loop_adopted, the core adopted before this step with its PTAT loop), 54dcf6c7dd4214fa (servo_same_core, the same core with the servo and RS set for the same M1 current at tt) and b87555c2830895a2 (servo, equal to designs/cscd.yaml but for its comment lines, the core re-sized with the servo by `make size-cscd` on commit 6338fd6). Every figure is on the schematic. The start-up error is the start-up bench's figure, the largest of the slow ramp, the fast ramp and the release from the zero-current state. The headroom rows give each device's drop, PSP's saturation voltage and their difference at every 1.08 V condition.

#### Candidate ptat_loop_adopted

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| M1 current (mA) | 1.610 | 1.458 | 1.560 | 1.025 | 2.012 | 2.304 | 1.716 | 1.272 |
| supply current (mA) | 1.675 | 1.519 | 1.622 | 1.067 | 2.096 | 2.397 | 1.789 | 1.323 |
| bias network current (mA) | 0.065 | 0.061 | 0.062 | 0.042 | 0.083 | 0.093 | 0.073 | 0.051 |
| noise figure RFOUT1 (dB) | 5.18 | 6.05 | 4.44 | 5.01 | 5.56 | 5.29 | 5.99 | 4.66 |
| noise figure RFOUT2 (dB) | 8.34 | 9.02 | 7.71 | 7.70 | 9.31 | 8.98 | 9.54 | 7.35 |
| gain RFOUT1 (dB) | -7.32 | -7.99 | -7.11 | -8.42 | -7.04 | -6.64 | -7.45 | -7.82 |
| gain RFOUT2 (dB) | -7.09 | -7.56 | -7.14 | -7.95 | -7.22 | -6.70 | -7.46 | -7.36 |
| phase difference (deg) | 181.3 | 184.5 | 179.3 | 185.7 | 179.9 | 178.2 | 180.2 | 184.2 |
| source voltage (V) | 0.287 | 0.287 | 0.250 | 0.199 | 0.327 | 0.374 | 0.279 | 0.246 |
| gate voltage (V) | 0.929 | 0.954 | 0.854 | 0.875 | 0.923 | 0.982 | 0.963 | 0.830 |
| M1 current change from 1.08 to 1.32 V (%) | +12.87 | +19.90 | +11.56 | +13.77 | +14.48 | +14.48 | +25.10 | +11.33 |
| start-up error (%) | 0.000 | 0.003 | 0.000 | 0.002 | 0.000 | 0.000 | 0.001 | 0.000 |
| gain RFOUT1 less RFOUT2 (dB) | -0.23 | -0.43 | +0.03 | -0.47 | +0.18 | +0.07 | +0.01 | -0.46 |

Peak supply current 2.397 mA at ff_hot, 1.58 times its value at ss_hot. M1's current runs from 1.025 mA at ss_cold to 2.304 mA at ff_hot, a ratio of 2.25.

| Device at 1.08 V | ss_hot | ss_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|
| m1 drop / saturation / margin (V) | 0.630 / 0.198 / 0.431 | 0.768 / 0.152 / 0.616 | 0.567 / 0.227 / 0.340 | 0.642 / 0.207 / 0.435 |
| mn2 drop / saturation / margin (V) | 0.490 / 0.128 / 0.362 | 0.507 / 0.085 / 0.421 | 0.556 / 0.130 / 0.426 | 0.468 / 0.128 / 0.340 |
| mp1 drop / saturation / margin (V) | 0.851 / 0.180 / 0.671 | 0.778 / 0.117 / 0.661 | 0.919 / 0.190 / 0.729 | 0.840 / 0.190 / 0.650 |
| mp3 drop / saturation / margin (V) | 0.126 / 0.180 / -0.054 | 0.205 / 0.117 / 0.088 | 0.157 / 0.190 / -0.033 | 0.117 / 0.190 / -0.073 |
| drop from VDD to the bias node (V) | 0.126 | 0.205 | 0.157 | 0.117 |

40 mismatch samples at ff_hot, supply current (mA): least 2.335, mean 2.402, greatest 2.475.

40 mismatch samples at ss_hot, worse noise figure (dB): least 8.954, mean 9.010, greatest 9.053.

Noise of RFOUT2 at ss_hot by contributor (9.02 dB, 349 Ohm of equivalent noise resistance at 290 K):

| Contributor | Ohm | Share |
|---|---|---|
| R2 | 166.2 | 48 % |
| M1, MOS capacitors and the rest | 122.4 | 35 % |
| R1 | 26.2 | 8 % |
| load | 21.9 | 6 % |
| supply decoupling | 9.5 | 3 % |
| bias network | 2.4 | 1 % |

#### Candidate servo_same_core

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| M1 current (mA) | 1.634 | 1.715 | 1.469 | 1.124 | 2.192 | 2.227 | 2.137 | 1.180 |
| supply current (mA) | 1.716 | 1.793 | 1.543 | 1.180 | 2.298 | 2.338 | 2.227 | 1.240 |
| bias network current (mA) | 0.081 | 0.078 | 0.074 | 0.056 | 0.106 | 0.111 | 0.090 | 0.060 |
| noise figure RFOUT1 (dB) | 5.16 | 5.63 | 4.62 | 4.79 | 5.37 | 5.41 | 5.46 | 4.89 |
| noise figure RFOUT2 (dB) | 8.30 | 8.65 | 7.85 | 7.46 | 9.16 | 9.04 | 9.15 | 7.55 |
| gain RFOUT1 (dB) | -7.31 | -7.48 | -7.34 | -8.11 | -6.85 | -6.76 | -6.90 | -8.13 |
| gain RFOUT2 (dB) | -7.05 | -7.12 | -7.31 | -7.63 | -7.05 | -6.77 | -7.01 | -7.62 |
| phase difference (deg) | 181.4 | 183.5 | 180.1 | 185.0 | 179.8 | 178.7 | 179.3 | 185.2 |
| source voltage (V) | 0.291 | 0.337 | 0.235 | 0.218 | 0.356 | 0.362 | 0.347 | 0.229 |
| gate voltage (V) | 0.935 | 1.033 | 0.831 | 0.905 | 0.969 | 0.962 | 1.072 | 0.803 |
| M1 current change from 1.08 to 1.32 V (%) | +1.75 | +2.07 | +1.89 | +2.20 | +1.60 | +1.60 | +2.92 | +1.86 |
| start-up error (%) | 0.009 | 0.408 | 0.002 | 0.171 | 0.031 | 0.003 | 0.414 | 0.006 |
| gain RFOUT1 less RFOUT2 (dB) | -0.26 | -0.36 | -0.03 | -0.48 | +0.20 | +0.00 | +0.11 | -0.51 |

Peak supply current 2.338 mA at ff_hot, 1.30 times its value at ss_hot. M1's current runs from 1.124 mA at ss_cold to 2.227 mA at ff_hot, a ratio of 1.98.

| Device at 1.08 V | ss_hot | ss_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|
| m1 drop / saturation / margin (V) | 0.550 / 0.210 / 0.340 | 0.738 / 0.157 / 0.581 | 0.521 / 0.234 / 0.287 | 0.535 / 0.224 / 0.311 |
| mn1 drop / saturation / margin (V) | 0.230 / 0.138 / 0.092 | 0.302 / 0.090 / 0.212 | 0.161 / 0.143 / 0.018 | 0.242 / 0.141 / 0.101 |
| mn2 drop / saturation / margin (V) | 0.225 / 0.128 / 0.096 | 0.293 / 0.086 / 0.207 | 0.162 / 0.130 / 0.032 | 0.237 / 0.129 / 0.108 |
| mnc1 drop / saturation / margin (V) | 0.315 / 0.164 / 0.151 | 0.359 / 0.103 / 0.256 | 0.249 / 0.172 / 0.077 | 0.333 / 0.171 / 0.161 |
| mnc2 drop / saturation / margin (V) | 0.271 / 0.138 / 0.133 | 0.217 / 0.090 / 0.127 | 0.407 / 0.140 / 0.267 | 0.235 / 0.141 / 0.094 |
| mnla drop / saturation / margin (V) | 0.258 / 0.143 / 0.115 | 0.323 / 0.093 / 0.231 | 0.190 / 0.147 / 0.043 | 0.272 / 0.147 / 0.125 |
| mnlb drop / saturation / margin (V) | 0.282 / 0.143 / 0.139 | 0.386 / 0.093 / 0.293 | 0.228 / 0.147 / 0.080 | 0.215 / 0.147 / 0.068 |
| mp1 drop / saturation / margin (V) | 0.535 / 0.182 / 0.353 | 0.419 / 0.118 / 0.301 | 0.670 / 0.190 / 0.481 | 0.505 / 0.193 / 0.313 |
| mp2 drop / saturation / margin (V) | 0.504 / 0.182 / 0.322 | 0.519 / 0.118 / 0.401 | 0.427 / 0.190 / 0.237 | 0.526 / 0.193 / 0.333 |
| mp3 drop / saturation / margin (V) | 0.744 / 0.182 / 0.562 | 0.864 / 0.118 / 0.745 | 0.725 / 0.190 / 0.536 | 0.731 / 0.193 / 0.539 |
| mpa drop / saturation / margin (V) | 0.478 / 0.129 / 0.349 | 0.369 / 0.085 / 0.285 | 0.488 / 0.131 / 0.357 | 0.482 / 0.131 / 0.351 |
| mpb drop / saturation / margin (V) | 0.453 / 0.129 / 0.324 | 0.307 / 0.085 / 0.222 | 0.451 / 0.131 / 0.319 | 0.539 / 0.130 / 0.408 |
| mpl drop / saturation / margin (V) | 0.047 / 0.182 / -0.135 | 0.175 / 0.118 / 0.056 | 0.111 / 0.190 / -0.079 | 0.008 / 0.193 / -0.185 |
| mpt drop / saturation / margin (V) | 0.344 / 0.188 / 0.157 | 0.387 / 0.124 / 0.263 | 0.402 / 0.197 / 0.205 | 0.327 / 0.199 / 0.128 |
| mz drop / saturation / margin (V) | 1.033 / 0.135 / 0.898 | 0.905 / 0.094 / 0.811 | 0.969 / 0.147 / 0.823 | 1.072 / 0.129 / 0.943 |
| drop from VDD to the bias node (V) | 0.047 | 0.175 | 0.111 | 0.008 |

40 mismatch samples at ff_hot, supply current (mA): least 2.264, mean 2.334, greatest 2.401.

40 mismatch samples at ss_hot, worse noise figure (dB): least 8.590, mean 8.653, greatest 8.724.

Noise of RFOUT2 at ss_hot by contributor (8.65 dB, 317 Ohm of equivalent noise resistance at 290 K):

| Contributor | Ohm | Share |
|---|---|---|
| R2 | 148.0 | 47 % |
| M1, MOS capacitors and the rest | 110.5 | 35 % |
| R1 | 27.0 | 9 % |
| load | 20.4 | 6 % |
| supply decoupling | 8.6 | 3 % |
| bias network | 2.3 | 1 % |

#### Candidate servo

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| M1 current (mA) | 1.492 | 1.585 | 1.327 | 1.008 | 2.038 | 2.073 | 2.010 | 1.053 |
| supply current (mA) | 1.602 | 1.696 | 1.426 | 1.082 | 2.186 | 2.227 | 2.140 | 1.132 |
| bias network current (mA) | 0.110 | 0.110 | 0.099 | 0.074 | 0.148 | 0.154 | 0.131 | 0.079 |
| noise figure RFOUT1 (dB) | 5.19 | 5.59 | 4.61 | 4.76 | 5.32 | 5.42 | 5.33 | 4.88 |
| noise figure RFOUT2 (dB) | 8.91 | 9.28 | 8.37 | 8.07 | 9.68 | 9.58 | 9.62 | 8.15 |
| gain RFOUT1 (dB) | -7.41 | -7.49 | -7.43 | -8.12 | -6.88 | -6.87 | -6.86 | -8.16 |
| gain RFOUT2 (dB) | -7.12 | -7.00 | -7.54 | -7.47 | -7.29 | -6.99 | -7.23 | -7.39 |
| phase difference (deg) | 179.5 | 182.5 | 177.5 | 184.4 | 177.3 | 175.8 | 176.5 | 184.2 |
| source voltage (V) | 0.286 | 0.337 | 0.228 | 0.211 | 0.356 | 0.362 | 0.351 | 0.220 |
| gate voltage (V) | 0.858 | 0.959 | 0.755 | 0.834 | 0.892 | 0.886 | 1.001 | 0.727 |
| M1 current change from 1.08 to 1.32 V (%) | +1.90 | +2.13 | +1.96 | +2.39 | +1.70 | +1.70 | +2.86 | +1.92 |
| start-up error (%) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| gain RFOUT1 less RFOUT2 (dB) | -0.29 | -0.49 | +0.11 | -0.65 | +0.41 | +0.13 | +0.37 | -0.77 |

Peak supply current 2.227 mA at ff_hot, 1.31 times its value at ss_hot. M1's current runs from 1.008 mA at ss_cold to 2.073 mA at ff_hot, a ratio of 2.06.

| Device at 1.08 V | ss_hot | ss_cold | ff_hot_low | ss_hot_bcs |
|---|---|---|---|---|
| m1 drop / saturation / margin (V) | 0.601 / 0.185 / 0.416 | 0.781 / 0.131 / 0.650 | 0.574 / 0.205 / 0.369 | 0.581 / 0.198 / 0.383 |
| mn1 drop / saturation / margin (V) | 0.271 / 0.149 / 0.122 | 0.326 / 0.096 / 0.231 | 0.204 / 0.156 / 0.049 | 0.286 / 0.154 / 0.132 |
| mn2 drop / saturation / margin (V) | 0.267 / 0.130 / 0.136 | 0.318 / 0.086 / 0.232 | 0.209 / 0.132 / 0.077 | 0.276 / 0.131 / 0.145 |
| mnc1 drop / saturation / margin (V) | 0.381 / 0.194 / 0.188 | 0.396 / 0.118 / 0.278 | 0.321 / 0.206 / 0.115 | 0.406 / 0.206 / 0.200 |
| mnc2 drop / saturation / margin (V) | 0.137 / 0.151 / -0.014 | 0.136 / 0.097 / 0.039 | 0.259 / 0.154 / 0.105 | 0.092 / 0.161 / -0.068 |
| mnla drop / saturation / margin (V) | 0.301 / 0.157 / 0.145 | 0.349 / 0.100 / 0.249 | 0.237 / 0.164 / 0.073 | 0.318 / 0.163 / 0.155 |
| mnlb drop / saturation / margin (V) | 0.364 / 0.157 / 0.207 | 0.421 / 0.100 / 0.321 | 0.297 / 0.164 / 0.133 | 0.354 / 0.163 / 0.191 |
| mp1 drop / saturation / margin (V) | 0.427 / 0.225 / 0.202 | 0.358 / 0.145 / 0.212 | 0.555 / 0.239 / 0.316 | 0.388 / 0.244 / 0.144 |
| mp2 drop / saturation / margin (V) | 0.586 / 0.225 / 0.360 | 0.570 / 0.145 / 0.424 | 0.516 / 0.239 / 0.277 | 0.617 / 0.244 / 0.373 |
| mp3 drop / saturation / margin (V) | 0.745 / 0.225 / 0.520 | 0.871 / 0.145 / 0.726 | 0.726 / 0.239 / 0.487 | 0.730 / 0.244 / 0.486 |
| mpa drop / saturation / margin (V) | 0.463 / 0.135 / 0.328 | 0.356 / 0.089 / 0.267 | 0.473 / 0.139 / 0.334 | 0.469 / 0.138 / 0.331 |
| mpb drop / saturation / margin (V) | 0.401 / 0.136 / 0.265 | 0.284 / 0.089 / 0.194 | 0.412 / 0.139 / 0.273 | 0.433 / 0.139 / 0.294 |
| mpl drop / saturation / margin (V) | 0.121 / 0.225 / -0.105 | 0.246 / 0.145 / 0.101 | 0.188 / 0.239 / -0.051 | 0.079 / 0.244 / -0.165 |
| mpt drop / saturation / margin (V) | 0.315 / 0.232 / 0.083 | 0.375 / 0.152 / 0.223 | 0.370 / 0.247 / 0.123 | 0.293 / 0.251 / 0.042 |
| mz drop / saturation / margin (V) | 0.959 / 0.156 / 0.803 | 0.834 / 0.105 / 0.730 | 0.892 / 0.171 / 0.722 | 1.001 / 0.153 / 0.849 |
| drop from VDD to the bias node (V) | 0.121 | 0.246 | 0.188 | 0.079 |

40 mismatch samples at ff_hot, supply current (mA): least 2.148, mean 2.230, greatest 2.302.

40 mismatch samples at ss_hot, worse noise figure (dB): least 9.213, mean 9.278, greatest 9.369.

Noise of RFOUT2 at ss_hot by contributor (9.28 dB, 374 Ohm of equivalent noise resistance at 290 K):

| Contributor | Ohm | Share |
|---|---|---|
| R2 | 180.9 | 48 % |
| M1, MOS capacitors and the rest | 134.6 | 36 % |
| load | 21.9 | 6 % |
| R1 | 19.0 | 5 % |
| supply decoupling | 14.8 | 4 % |
| bias network | 2.7 | 1 % |

### Headroom

The servo keeps every device of the loop and the amplifier saturated at 1.08 V with two exceptions. MPL, the output stage's pull-up, sits in triode wherever the gate must rise near VDD, which it may, because it is only the load of MZ and the servo loop sets the gate. Its drop is the servo's headroom, 79 mV at ss_hot_bcs on the adopted sizing, and there the loop gain falls to 29 dB. MNC2 of the adopted sizing has 14 mV too little drop at ss_hot and 68 mV at ss_hot_bcs, because the re-sized loop current raises MP2's VSG to 0.62 V. The cascode still holds MN2 with part of its gain there, and the supply sensitivity stays at 2.1 and 2.9 percent. M1's gate must stay about 0.1 V below VDD at 1.08 V, so the current that the noise figure wants at the hot, low-supply conditions is bounded by this headroom as well as by the current limit at ff_hot.

### Loop stability and start-up

The servo's loop gain is measured by benches/loop_gain.sp on a schematic whose sense resistor ends on a separate node, closed for DC by a large inductor and driven through a large capacitor (`loop_gain` in src/diabalun_sizer/cscd/study.py, held against a two-pole loop by hand in tests/test_loop_gain.py). On the adopted sizing it gives, at each condition:

| Condition | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ff_hot | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| DC loop gain (dB) | 55.6 | 35.2 | 57.3 | 56.6 | 42.3 | 55.2 | 29.1 | 57.5 |
| unity-gain frequency (MHz) | 9.52 | 5.04 | 11.93 | 7.98 | 9.66 | 11.66 | 5.49 | 8.48 |
| phase margin (deg) | 64.4 | 84.7 | 62.7 | 65.8 | 74.0 | 62.1 | 90.4 | 65.6 |

tests/test_loop_gain.py holds the phase margin of the committed sizing at 45 deg or more at all eight conditions. The start-up bench settles within 0.001 percent at every condition on the adopted sizing (the tables above), and both start-up fault patches still leave the held copy off (tests/test_startup.py).

### What the servo costs

The servo adds 0.016 mA of bias current on the same core and a few small devices, which the layout places under the decoupling MIMs, so the block grew by 1.1 percent on the same core. It also adds noise at RFOUT1 between about 3 and 100 MHz, inside and just above its loop bandwidth, because the amplifier and the loop's PMOS mirror (through MPL) drive M1's source there. On the same core at tt, RFOUT1's output noise integrated from 1 MHz to 1 THz rose from 120.6 to 144.2 uV and the dynamic range fell from 68.93 to 68.55 dB, while the spot noise figure at 5.8 GHz stayed at 8.3 dB (noise bench on the schematic, commit 23cc572). On the adopted sizing the integrated noise is 164.1 uV, which puts the prediction check's RFOUT1 noise row 45 percent off its per-node prediction, and that row is held open in signoff/pending. Lower tail currents or a bypass at the gate feed lowered the noise in probe runs but broke the start-up window at ss_cold or the phase margin, so the amplifier was kept as it is.

### Choice and re-sizing

The servo was adopted. On the same core it brings the supply sensitivity from 11 to 25 percent down to 1.6 to 2.9 percent, the ratio of M1's greatest to least current over the eight conditions from 2.25 to 1.98, and ff_hot now draws what ff_hot_low draws. `make size-cscd` then re-sized the core around it (commit 6338fd6, doc/size.md). After extraction the adopted final meets every binding row at the three corners and every crossing but one, and over 40 samples at ss_cold and ff_hot. The noise figure at ff_hot_low is 10.01 dB against its 10 dB row (doc/crossings.md), and it is the listed miss in signoff/pending. Small trims of the adopted sizing on the schematic show the window. Two percent more current lowers that noise figure by 0.04 dB but raises the supply sensitivity at ss_hot_bcs by 0.18 percent, where it is 2.94 percent after extraction. A source MIM 0.6 um smaller raised that noise figure by 0.15 dB and RFOUT1's gain at ss_cold by 0.17 dB, so a larger one buys noise figure with RFOUT1's gain, whose least sample of 40 at ss_cold is -8.961 dB against -9 dB. These trims were schematic runs of the noise, line and ac benches in a scratch folder, not part of the tool.

## Sign-off of the PTAT loop

`signoff run signoff/cscd.toml` (through `make check` on commit 71c46e0) ended in SIGNOFF PASS, with DRC and LVS clean and every row met on the extracted netlist.

## Open points of the PTAT loop

- At the crossings the chosen design misses the phase (190.3 deg) and RFOUT1's gain (-9.22 dB) at ss_cold, where the PTAT loop gives M1 only 1.02 mA, and the noise figure at ff_hot_low (10.09 dB) and ss_hot_bcs (10.05 dB), where the bcs loads are 18 percent lower (doc/crossings.md). These stand in signoff/pending under the crossing configuration.
- MP3's saturation margin of 68 mV at ss_hot_bcs leaves little room for a lower supply or a higher gate voltage.
- The probe runs quoted in the first sections were single runs of scratch decks on the schematic at the corners named, not part of the tool.
