# CS/CD balun

The block turns the single-ended output of the LNA into the differential drive of the mixer's RF pair at 5.8 GHz. One thin-oxide NMOS (M1) carries the signal current. Its source drives RFOUT1, in phase with RFIN, and its drain drives RFOUT2, inverted. R1 from source to VSS and R2 from drain to VDD are rppd loads. The source capacitance delays RFOUT1, because the gate-source capacitance of M1 otherwise makes the source output lead and the outputs would no longer be 180 deg apart. Most of it is a MOS capacitor (MCS, single fingers of M1's size with the gate on VDD), so that the correction tracks M1's gate capacitance over process, and a cap_cmim (CS) sits beside it. The drain has a cap_cmim (CD), trimmed for equal gains at tt after extraction, and a five-finger MOS capacitor (MCD). Both outputs and the input are AC coupled through cap_cmim capacitors, since the mixer gates carry their own bias.

M1 is biased by a replica. MB is a 1/32 copy of M1 (one of its 32 fingers) with RB = 32 R1 below it, and its gate voltage reaches the gate of M1 through the gate feed RBIAS. A self-biased PTAT loop sets MB's current. MN1 is diode-connected, MN2 is eight times wider with RS below it, MP1 and MP2 mirror the two branches, and MP3 copies the loop current into MB. In weak inversion the drop across RS is n (kT/q) ln 8, so the current rises with temperature and falls with the rppd sheet resistance, which keeps it closer to constant over the corners than a resistor from VDD would. A start-up branch pulls the PMOS gates down while the loop is off. MSP, a long PMOS with its gate on VSS, lifts the gate of the switch MST, and MSN, a copy of MN1, holds that gate near VSS once the loop runs. The choice of this bias against a resistor-fed replica and a constant-gm loop is given in doc/bias_study.md.

The supply is decoupled inside the block by four cap_cmim units in series with a 2.3 Ohm rsil resistor. The resistor damps the resonance of the decoupling with the supply wiring. Run by tests/test_supply.py at tt on the schematic, the phase difference spans 175.8 to 196.4 deg over 0 to 0.5 nH of wiring with the resistor shorted, 175.8 to 179.3 deg without the decoupling, and 179.2 to 181.6 deg as built. The sizing before spread 8.2 deg as built and 20 deg without the decoupling, because its larger source MOS capacitor returned more of the supply into RFOUT1.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input from the LNA, AC coupled inside the block |
| RFOUT1 | output | non-inverting output from the source, AC coupled |
| RFOUT2 | output | inverting output from the drain, AC coupled |
| VDD | supply | 1.2 V within 10 percent |
| VSS | ground | substrate, guard ring and signal ground |

## Integration conditions

The figures below hold under these conditions, which the benches reproduce.

| Condition | Value |
|---|---|
| RFIN source | 50 Ohm |
| Load on each output | one side of the mixer RF pair (sg13_lv_nmos 20 um / 0.13 um in 10 fingers, 5 kOhm to a 0.65 V gate bias, 2 mA tail, drains at 1.0 V), about 4.83 kOhm in parallel with 32.5 fF at 5.8 GHz |
| Supply wiring | up to 0.5 nH from the tile's supply to VDD; the signed-off benches use 0.3 nH and the supply bench sweeps 0 to 0.5 nH |
| Ground | VSS is the common ground of the LNA, the balun and the mixer, joined on chip |

## Sizing

The sizing is designs/cscd.yaml, written by the optimiser stage of `diabalun-sizer size cscd` (`make size-cscd` on commit 330427e, candidate 296 of 300, ranked first of three after extraction; doc/size.md) and adopted with `make adopt-cscd`. The sizing before it, with 32 fingers of 6 um, is the one that doc/bias_study.md studies. The schematic cells/cscd.spice is generated from it by `diabalun-sizer netlist designs/cscd.yaml`, and every MOS device is written one instance per finger, because extraction returns one device per finger and the model adds fringe capacitance for each. Resistances are kit values at tt from a one-resistor operating point (`bias_study.resistance`), and capacitances from a one-capacitor ac run at 5.8 GHz and tt.

| Device | Kit cell | Size | Value at tt |
|---|---|---|---|
| M1 | sg13_lv_nmos | 32 fingers of 2 um, L = 0.13 um (64 um) | 1.61 mA |
| R1 | rppd | 4 units of 2 um x 5.24 um in parallel | 178.0 Ohm |
| R2 | rppd | 7 units of 2 um x 5.24 um in parallel | 101.7 Ohm |
| MCS | sg13_lv_nmos | 36 fingers of 2 um / 0.13 um, gate on VDD | |
| CS | cap_cmim | 13.4 um x 13.4 um | 271 fF |
| CD | cap_cmim | 13.7 um x 13.7 um | 284 fF |
| MCD | sg13_lv_nmos | 5 fingers of 2 um / 0.13 um, gate on the drain | |
| CIN | cap_cmim | 31.5 um x 31.5 um | 1.49 pF |
| COUT1, COUT2 | cap_cmim | 30.2 um x 30.2 um each | 1.37 pF each |
| MB | sg13_lv_nmos | 1 finger of 2 um | 1/32 of M1 |
| RB | rppd | 8 units in series | 5.70 kOhm (32 R1) |
| RBIAS | rppd | 0.5 um x 5.7 um | 3.03 kOhm |
| MN1, MN2 | sg13_lv_nmos | 2 and 16 fingers of 10 um / 1 um | |
| RS | rppd | 0.5 um x 21.5 um | 11.1 kOhm |
| MP1, MP2, MP3 | sg13_lv_pmos | 1, 1 and 7 fingers of 19.9 um / 2 um | |
| MSP, MSN, MST | sg13_lv_pmos, sg13_lv_nmos | 0.3 um / 10 um, 1 finger of 10 um / 1 um, 0.5 um / 0.5 um | |
| CDEC | cap_cmim | 4 units of 40 um x 40 um | 9.6 pF |
| RDAMP | rsil | 10 um x 2 um | 2.3 Ohm |

On the schematic at tt the bias-study bench reads 1.675 mA from VDD, of which M1 carries 1.610 mA and the bias network 0.065 mA, and 0.287 V on the source, which is 1.610 mA times R1 within 1 mV (the bench of `bias_study.characterise` at tt on the adopted sizing, 2026-12-24).

## Layout

layout/cscd.py draws the block in KLayout from the sizing with the kit's SG13_dev PCells. M1 sits in the centre, and COUT1 and COUT2 are mirrored on either side of it, so RFOUT1 and RFOUT2 leave on mirrored TopMetal1 stubs at the left and right edges. MCS lies under COUT1 and MCD at the mirror position under COUT2. CS and CD sit over COUT1 and COUT2 as mirror images. RB, R1 and R2 are segments of one rppd array with a shorted dummy at each end. The bias loop takes a row between the array and the supply band, with the PMOS devices in one NWell tapped on three sides. The decoupling grid, the damping rsil and the supply rails are placed below, with CIN above M1. A closed, contacted ptap ring on VSS surrounds the block. The block measures 94.78 um x 197.18 um (18,689 um2). You build it with `make cscd-gds`, which writes build/gds/cscd.gds.

## Sign-off results

Every figure in this section comes from `signoff run signoff/cscd.toml` on the adopted sizing (sha256 795e1ae4), on 2026-12-24, run before the adoption was committed. Lock, rebuilt, DRC, LVS, pex and spec passed. Its faults group failed, because the prediction check's held rows in signoff/pending still named the figures of the sizing before, and those rows were mended before the commit. DRC and LVS were clean (no violation on the kit's deck, and Magic and Netgen matched the layout to the schematic uniquely), and every figure is simulated on sign-off's extracted netlist with wiring resistance and capacitance (588.6 fF of wiring).

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| gain_difference (dB) | at most 1 | 0.01 | 0.19 | 0.23 | met |
| phase_difference (deg) | 170 to 190 | 183.8 | 186.7 | 182.1 | met |
| gain_rfout1 (dB) | at least -9 | -7.84 | -8.58 | -7.59 | met |
| gain_rfout2 (dB) | at least -9 | -7.84 | -8.39 | -7.82 | met |
| nf_worse_output (dB) | at most 10 | 8.62 | 9.33 | 7.98 | met |
| input_p1db (dBm) | at least -15 | -7.36 | -7.95 | -7.39 | met |
| supply_current (mA) | at most 2.5 | 1.67 | 1.51 | 1.62 | met |
| gain_difference_mc (dB), 40 samples | at most 0.3 (stretch) | 0.03 | | | met |
| area (um2) | at most 20,000 (stretch) | 18,689 | | | met |
| dynamic_range (dB) | none (stretch) | 67.7 | 66.3 | 69.5 | measured |

The project adds rows of its own for the integration conditions, the bias and the input.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| supply_startup (%) | at most 2 | 0.0003 | 0.0032 | 0.0002 | met |
| supply_startup_state (mA) | at least 1 | 1.67 | 1.51 | 1.62 | met |
| supply_current_mc (mA), 40 samples at tt | at most 2.5 | 1.75 | | | met |
| phase_difference_wiring_low (deg) | at least 170 | 181.7 | 185.0 | 179.4 | met |
| phase_difference_wiring_high (deg) | at most 190 | 183.8 | 186.7 | 182.4 | met |
| gain_difference_wiring (dB) | at most 1 | 0.22 | 0.34 | 0.27 | met |
| input_resistance (Ohm) | at least -25 | 2.0 | 2.0 | 2.0 | met |

The start-up bench ramps the supply from a discharged block in 1 us and in 1 ns, and releases a third copy from the zero-current state (PMOS gates at the supply, the start-up node and the loop's NMOS nodes at 0 V), measured 0.8 to 1 us after release. Without the start-up branch, or without its switch MST alone, that copy is still off then (tests/test_startup.py applies tests/faults/startup_disabled.patch and tests/faults/startup_switch_removed.patch to copies of the project and shows the bench fail).

The schematic-to-extracted shift of each base figure at each locked corner is tabled in the sizer's report for this layout (doc/size.md), and doc/bias_study.md tables it for the sizing before. On this layout at tt the phase difference rises by 2.5 deg, RFOUT1's gain falls by 0.52 dB and RFOUT2's by 0.75 dB, and the noise figure rises by 0.29 dB on RFOUT2 and 0.44 dB on RFOUT1, mostly through wiring resistance. The drain MIM was trimmed with these shifts, so the gain difference at tt is 0.006 dB after extraction.

The crossings are run on the extracted netlist by `make crossings`, and doc/crossings.md has every row there. They draw at most 2.39 mA (ff, 1.32 V, 85 C, bcs). The 40 mismatch samples at that crossing in doc/bias_study.md (2.48 mA at most on the schematic) were run on the sizing before and have not been run on this one.

## Open items

At the crossings the block misses RFOUT1's gain by 0.023 dB (-9.023 dB) at ss, 1.08 V, -40 C, wcs, where the loop gives M1 its least current. This stands in signoff/pending under the crossing configuration. The noise figure and the phase, which the sizing before missed at the crossings (10.09 dB and 190.3 deg), are now met everywhere (9.83 dB and 188.1 deg at worst), so the optimiser search of `make size-cscd` was the second attempt on the noise figure and it closed that row. Both outputs lag their ideal phases by 33.7 and 35.0 deg on the schematic at tt, outside the 30 deg windows of the prediction check, and those two rows are held open in signoff/pending.
