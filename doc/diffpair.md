# Differential balun

The block is the second balun of the receiver, drawn so that the tool can be proved on a circuit other than the CS/CD balun. M1 and M2 form an NMOS pair on a common source, and the tail M3 sinks their current. RFIN drives M1's gate through the cap_cmim CIN, and CG holds M2's gate at AC ground. M1's drain gives RFOUT2, inverted, and M2's drain gives RFOUT1, in phase with RFIN as in the CS/CD block. Both drains have rppd loads from VDD (RL1 on M2, RL2 on M1) and are AC coupled into the mixer RF pair by COUT1 and COUT2.

At 5.8 GHz the common source is not an AC ground. The tail's drain and the pair's source junctions put some 100 fF on it, so part of M1's signal current returns through that capacitance instead of through M2. RFOUT1 therefore falls behind RFOUT2 in gain and phase, and the two sides get their own loads and trims. RL1 is several times RL2, M2 has fewer fingers than M1, the shunt cap_cmim C1 and C2 load the two drains, and the small CF from M1's gate to its drain trims RFOUT2's phase.

The tail current is a mirror of the self-biased PTAT loop of the CS/CD block (the same devices, written by the shared loop writer). MP3 drives the loop's current into the ladder RB above the diode M4, which has M3's finger. The pair's gates are biased from the top of the ladder through the gate feeds RG1 and RG2, so the tail's VDS is M4's VGS plus the drop across RB less the pair's VGS. RTG and CTG filter the tail's gate, because the reference's noise reaches both outputs alike through the tail. No ideal source is part of the cell.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input from the LNA, AC coupled inside the block |
| RFOUT1 | output | non-inverting output from M2's drain, AC coupled |
| RFOUT2 | output | inverting output from M1's drain, AC coupled |
| VDD | supply | 1.2 V within 10 percent |
| VSS | ground | substrate and signal ground |

The integration conditions are those of the CS/CD block (doc/cscd.md): a 50 Ohm source, one side of the mixer RF pair on each output, and 0.3 nH of supply wiring in the benches.

## Sizing the block

You size the block with

    .venv/bin/diabalun-sizer size diffpair --vdd 1.2 --f0 5.8e9 --idd-max 2.5m

which takes the options of `size cscd` (doc/size.md) and writes build/diffpair/ in the same form: sizing.yaml, diffpair.spice, predictions.yaml, report.md, candidates.csv and the plot of the best score. `make size-diffpair` runs it on the full tables with 300 candidates on every core, and `make adopt-diffpair` copies the result over designs/diffpair.yaml and writes cells/diffpair.spice from it.

The hand stage splits VDD into three parts. The tail sits at Vov, and the load drop and the pair's VDS share the rest equally, so each of the three is at least Vov once VDD reaches 3 Vov. Below that the sizer stops and names the three Vov. The tail current is what the supply limit leaves after a 0.1 mA margin and the bias network, and each pair device carries half of it. With gm/ID = 2/Vov from the square law, each output's gain is about gm R/2. R is the largest load that the drop allows at that current, because the gain grows with it. The output capacitance is then the largest whose pole with R stays at twice f0. The dynamic range of the differential balun paper (Dynamic range of a differential active balun in 90nm CMOS, section Dynamic Range Analysis, Eq. 4 and 9) is VDD^2/8 over the output noise power of each side. The copy of Eq. 4 is garbled. The sizer reads it as kT/C (1 + gamma gm R), with C the output node's capacitance, which is the form that the text around it describes (more R raises the noise, more C lowers it). At a given bandwidth a larger C and a smaller R both raise the dynamic range. The noise bench prints the same figure as dr_db.

The table stage reads the pair's VGS and current per finger from the tables at the hand operating point (6 um fingers, L = 0.13 um), sizes the tail at the same overdrive on 1 um fingers, and sets RB, the loop's RS and MP3's finger count for the reference current. It leaves the balance to the optimiser, with equal loads and no trims.

The optimiser stage is the shared search of doc/size.md with the same conditions and margins as the CS/CD block: op, ac and noise at the eight conditions, three mismatch sigmas from 40 samples of the reference at each row's worst condition, the gain difference at tt within 0.15 dB and the supply current within its limit as hard constraints. It varies the pair's fingers and finger width, M2's share of M1's fingers, the tail's length and ratio, the tail current (through RS and MP3), both loads, both shunts, CF, RB and CIN. The table stage and the committed sizing are its first two candidates. The block has no layout, so the reference's shifts are zero, no spread is charged, and the finals are ranked on the schematic.

## Predictions

The small-signal model (src/diabalun_sizer/diffpair/model.py) solves the nodal equations of the pair, the tail and the passives at f0. M1 and M2 each have their own operating point, because the unequal loads give them unequal drain voltages, and the sizer finds the common source at which their currents add up to the tail's. The tail's output conductance and its drain capacitance load the common source, which is the loss that makes RFOUT1 fall behind RFOUT2. The integrated output noise of each output is the sum of the channel noise of M1, M2 and M3 and the thermal noise of the loads, the gate feeds and the mixer's gate resistors, integrated from 1 MHz to 1 THz as the noise bench does. tests/test_diffpair.py holds the gains against an ngspice run of the same small-signal circuit within 0.01 dB and 0.1 deg, and the spot and integrated noise within 1 and 2 percent.

`diabalun-sizer check build/diffpair` holds the predictions against ngspice at tt with the windows of the CS/CD block: gm of M1, the source, both drains and the gates, both gains and phases, the integrated noise of both outputs, and the hand device's gm/ID.

## Sizing

The sizing is designs/diffpair.yaml, written by the optimiser stage of `diabalun-sizer size diffpair` (`make size-diffpair` on commit 696fdec with the shunt trim added uncommitted, final 1, candidate 294 of 300) and adopted with `make adopt-diffpair`, because its least margin over the eight conditions (-1.20 steps, the noise figure at ss_hot) beat that of the sizing that started the search (-1.31 steps, the supply current at ff_hot). That start was written by hand from scratch probes on the schematic and is recorded in the commit history. The schematic cells/diffpair.spice is generated from it by `diabalun-sizer netlist designs/diffpair.yaml`, one instance per finger. Resistances are kit values at tt from a one-resistor operating point, and capacitances from a one-capacitor ac run at 5.8 GHz and tt.

| Device | Kit cell | Size | Value at tt |
|---|---|---|---|
| M1 | sg13_lv_nmos | 34 fingers of 4 um, L = 0.13 um | |
| M2 | sg13_lv_nmos | 37 fingers of 4 um, L = 0.13 um | |
| M3, M4 | sg13_lv_nmos | 28 and 1 fingers of 1 um, L = 0.64 um | |
| RL1, RL2 | rppd | 2 um x 7.83 um, 2 um x 1.93 um | 1046.8 Ohm, 284.5 Ohm |
| C1, C2 | cap_cmim | 8.07 um and 11.29 um square | 99.0 fF, 193.0 fF |
| CIN, CG | cap_cmim | 57.38 um and 95.6 um square | 4.95 pF, 13.7 pF |
| COUT1, COUT2 | cap_cmim | 20.8 um square | 652 fF |
| RB | rppd | 2 um x 16.9 um | 2218.9 Ohm |
| RG1, RG2, RTG | rppd | 1 um x 19.13 um | 4984.8 Ohm |
| CTG | cap_cmim | 36.46 um square | 2.00 pF |
| loop | as the CS/CD block's, PMOS 30 um / 2 um, MP3 4 fingers | RS 0.5 um x 9.5 um | 4964.3 Ohm |

The search left CF out. CG is 13.7 pF because the table stage sizes it at 2 Ohm at f0 and the search does not vary it, so a layout would take it smaller first.

The run took 17 min 21 s on 8 workers and 9,313 ngspice runs. Its hand and table stages and its optimiser gave these figures (build/diffpair/report.md of that run).

| Stage | Figures |
|---|---|
| hand | tail 2.257 mA, source 0.200 V, drains 0.700 V, gates 0.850 V, R = 443.0 Ohm, gain gm R/2 = 2.50, C = 31.0 fF, dynamic range 53.5 dB |
| table | pair VGS 0.612 V at gm/ID 10 /V, 8 fingers of 6 um for each side (fT 22.5 GHz), tail 162 fingers of 1 um for 2.203 mA, R1 = R2 = 454.0 Ohm, no shunt, loop 13.6 uA, RS = 5296 Ohm, RB = 7687 Ohm |
| optimiser | 300 candidates, 248 feasible (first at candidate 5), best schematic score -1.20 at candidate 294, TPE without a local stage |

The three mismatch sigmas charged on the candidates were measured on the start sizing: 0.386 dB of gain difference, 1.375 deg of phase difference, 0.668 and 0.291 dB of the two gains, 0.229 dB of noise figure and 0.148 mA of supply current. The finals ranked on the schematic are below, with their least margin in steps of 0.5 dB, 3 deg and 0.1 mA.

| Final | Candidate | Least margin | Input P1dB worst (dBm) | Gain difference over 40 samples at tt (dB) | RFOUT1 gain over 40 samples at ss_cold (dB) | Supply current over 40 samples at ff_hot (mA) |
|---|---|---|---|---|---|---|
| start | committed before | -1.31 (supply current at ff_hot) | -13.84 | not run | not run | not run |
| 1 | 294 | -1.20 (noise figure at ss_hot) | -13.70 | greatest 0.106 | least -9.307 | greatest 2.400 |
| 2 | 259 | -1.25 (noise figure at ss_hot) | -13.67 | greatest 0.077 | least -9.239 | greatest 2.352 |

A run of the same budget without the shunt trim (on the working tree later committed as 696fdec) ranked three finals that all met the balance at tt by giving up noise figure, with least margins of -3.34 to -3.77 steps, so the trim was added.

## Results at the corners

Sign-off holds every binding row on the schematic at the three locked corners (`signoff run signoff/diffpair.toml` on the working tree committed as fe1920c, sizing sha256 9c51abd8).

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| gain difference (dB) | at most 1 | 0.005 | 0.687 | 0.192 | met |
| phase difference (deg) | 170 to 190 | 179.9 | 182.3 | 180.0 | met |
| gain RFOUT1 (dB) | at least -9 | -6.45 | -8.18 | -6.32 | met |
| gain RFOUT2 (dB) | at least -9 | -6.45 | -7.50 | -6.13 | met |
| noise figure, worse output (dB) | at most 10 | 9.13 | 10.37 | 8.91 | missed at ss_hot |
| input P1dB (dBm) | at least -15 | -13.53 | -13.61 | -13.70 | met |
| supply current (mA) | at most 2.5 | 1.611 | 1.434 | 1.426 | met |
| dynamic range (dB, stretch) | none | 64.56 | 64.35 | 65.60 | measured |

The source sits at 0.370, 0.403 and 0.282 V, M1's drain at 0.939, 0.818 and 1.124 V and M2's at 0.569, 0.496 and 0.769 V at tt, ss_hot and ff_cold. The gain difference of 40 mismatch samples at tt is at most 0.106 dB (stretch row, at most 0.3 dB). The area row is not measured, because the block has no layout.

The crossings are in doc/diffpair_crossings.md (`make crossings`, the op, ac and noise benches on the schematic). There the gain difference reaches 1.20 dB at ff_hot_low and the noise figure 10.26 dB at ss_hot_bcs, while the supply current runs from 1.02 mA at ss_cold to 2.31 mA at ff_hot.

## Prediction check

`make diffpair-check` (commit 58f29ce) checks the committed sizing on the short tables, then sizes a short form (60 candidates, one final, 3 min 48 s for both on 8 workers) and checks it. On the committed sizing at tt the check gives:

| Row | Predicted | Simulated | Error | Window |
|---|---|---|---|---|
| gm of M1 (S) | 0.0128 | 0.0130 | -1 percent | 20 percent |
| source (V) | 0.378 | 0.370 | +8 mV | 60 mV |
| M1's drain (V) | 0.944 | 0.939 | +5 mV | 60 mV |
| M2's drain (V) | 0.579 | 0.569 | +10 mV | 60 mV |
| gates (V) | 0.909 | 0.900 | +8 mV | 60 mV |
| gain RFOUT1 (dB) | -6.51 | -6.45 | -0.1 dB | 3 dB |
| phase RFOUT1 (deg) | -85.1 | -87.5 | +2.4 deg | 30 deg |
| gain RFOUT2 (dB) | -6.67 | -6.45 | -0.2 dB | 3 dB |
| phase RFOUT2 (deg) | 94.3 | 92.6 | +1.7 deg | 30 deg |
| output noise RFOUT1 (V rms) | 0.000235 | 0.000251 | -6 percent | 35 percent |
| output noise RFOUT2 (V rms) | 0.000174 | 0.000186 | -7 percent | 35 percent |
| hand gm/ID (1/V) | 10.0 | 8.62 | +16 percent | 25 percent |

The short form's final is its second candidate, the committed sizing's knobs, and its check gives the same rows within 0.1 dB, 0.1 deg and 1 mV, with the hand device at 9.02 /V.

Both outputs lag their ideal phases by about 87 deg while their difference stays at 179.9 deg, so the two ideal-phase rows miss and are held open in signoff/pending, as for the CS/CD block.

## Open items

The noise figure of RFOUT1 misses 10 dB at ss_hot (10.37 dB) and at the crossing ss_hot_bcs (10.26 dB), and the gain difference misses 1 dB at the crossing ff_hot_low (1.20 dB). This is attempt 1 of 3 on these rows, and each stands in signoff/pending with its figure. RFOUT1's noise is set by M2's channel noise, about 4.5 times the source's at ss_hot in a noise breakdown of a scratch probe, and it falls only with more pair current. The tail mirrors the PTAT loop, whose current follows 1/RS. In the scratch probes ss_hot needed about 2.0 to 2.1 mA for 10 dB, and the rppd corner (a factor of about 1.22), process (1.08) and supply (1.04) then put ff_hot near 2.75 mA, above the 2.5 mA that the optimiser holds at all eight conditions. A loop in strong inversion, whose current goes as 1/(mu RS^2), spread more in the same probes. The next attempt needs a tail reference that does not follow the rppd corner, or less noise from M2 at a given current.

On the schematic the input P1dB also misses -15 dBm at the slow and cold crossing (ss, -40 C, wcs, at 1.08 V and at 1.32 V), where RFOUT1 compresses first: -15.46 and -15.09 dBm. The phase difference passes 190 deg on the schematic at ff, 1.08 V, 85 C with wcs passives, a crossing that doc/diffpair_crossings.md does not run: 190.63 deg, with a gain difference of 0.98 dB. Both figures come from the project's p1db and ac benches, run unchanged by `signoff sim` on commit 242c3a4 with a scratch configuration that includes signoff/diffpair.toml and adds these crossings. Both rows stand in signoff/pending, and neither has had an attempt yet.

Each row of the specification also stays open as diffpair:spec:ROW, because the block has no layout yet and a row is met only after extraction.
