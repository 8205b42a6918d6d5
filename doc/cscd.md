# CS/CD balun

The block turns the single-ended output of the LNA into the differential drive of the mixer's RF pair at 5.8 GHz. One thin-oxide NMOS (M1) carries the signal current. Its source drives RFOUT1, in phase with RFIN, and its drain drives RFOUT2, inverted. R1 from source to VSS and R2 from drain to VDD are rppd loads. The source capacitance delays RFOUT1, because the gate-source capacitance of M1 otherwise makes the source output lead and the outputs would no longer be 180 deg apart. Most of it is a MOS capacitor (MCS, single fingers of M1's size with the gate on VDD), so that the correction tracks M1's gate capacitance over process, and a cap_cmim (CS) sits beside it. The drain has a cap_cmim (CD), trimmed for equal gains at tt after extraction, and a five-finger MOS capacitor (MCD). Both outputs and the input are AC coupled through cap_cmim capacitors, since the mixer gates carry their own bias.

M1 is biased by a servo. A self-biased PTAT loop sets a reference current. MN1 is diode-connected, MN2 is eight times wider with RS below it, MP1 and MP2 mirror the two branches, and NMOS cascodes (MNC1 and MNC2) hold MN2's drain still, because in weak inversion its current would otherwise follow VDD. In weak inversion the drop across RS is n (kT/q) ln 8, so the current rises with temperature and falls with the rppd sheet resistance. MP3 drives the loop's current into RB, which is N R1 with N = 32, and a two-stage amplifier compares M1's source (through the 10 kOhm XRSENSE) with that reference and drives M1's gate through the gate feed RBIAS. M1's current is then the reference voltage over R1 whatever its drain voltage, so it moves by at most 2.2 percent between 1.08 and 1.32 V at the locked corners. The amplifier (MPA and MPB on a tail MPT, the mirror load MNLA and MNLB, and MZ with its pull-up MPL) is compensated by CC with the nulling resistor RZ. A start-up branch pulls the PMOS gates down while the loop is off. MSP, a long PMOS with its gate on VSS, lifts the gate of the switch MST, and MSN, a copy of MN1, holds that gate near VSS once the loop runs. The choice of the PTAT loop against a resistor-fed replica and a constant-gm loop, and of the servo in place of the replica, is given in doc/bias_study.md.

The supply is decoupled inside the block by four cap_cmim units in series with a 2.3 Ohm rsil resistor. The resistor damps the resonance of the decoupling with the supply wiring. Run by tests/test_supply.py at tt on the schematic of the adopted sizing, the phase difference spans 166.8 to 209.0 deg over 0 to 0.5 nH of wiring with the resistor shorted, 167.9 to 176.0 deg without the decoupling, and 175.7 to 179.9 deg as built.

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

The sizing is designs/cscd.yaml, written by the optimiser stage of `diabalun-sizer size cscd` (`make size-cscd` on commit 6338fd6, candidate 191 of 300, ranked first of three after extraction; doc/size.md) and adopted with `make adopt-cscd`. The servo bias was drawn by hand and the optimiser sized the core, the loop resistor and MP3 around it. The schematic cells/cscd.spice is generated from it by `diabalun-sizer netlist designs/cscd.yaml`, and every MOS device is written one instance per finger, because extraction returns one device per finger and the model adds fringe capacitance for each. Resistances are kit values at tt from a one-resistor operating point (`resistance` in src/diabalun_sizer/passives.py), and capacitances from a one-capacitor ac run at 5.8 GHz and tt.

| Device | Kit cell | Size | Value at tt |
|---|---|---|---|
| M1 | sg13_lv_nmos | 48 fingers of 2 um, L = 0.15 um (96 um) | 1.49 mA |
| R1 | rppd | 8 units of 2 um x 11.6 um in parallel | 191.8 Ohm |
| R2 | rppd | 19 units of 2 um x 11.6 um in parallel | 80.7 Ohm |
| MCS | sg13_lv_nmos | 50 fingers of 2 um / 0.15 um, gate on VDD | |
| CS | cap_cmim | 11.1 um x 11.1 um | 187 fF |
| CD | cap_cmim | 11.5 um x 11.5 um | 200 fF |
| MCD | sg13_lv_nmos | 2 fingers of 2 um / 0.15 um, gate on the drain | |
| CIN | cap_cmim | 38.9 um x 38.9 um | 2.28 pF |
| COUT1, COUT2 | cap_cmim | 31.4 um x 31.4 um each | 1.48 pF each |
| RB | rppd | 4 units in series | 6.14 kOhm (32 R1) |
| RBIAS | rppd | 0.5 um x 5.7 um | 3.03 kOhm |
| MN1, MN2 | sg13_lv_nmos | 2 and 16 fingers of 10 um / 1 um | |
| MNC1, MNC2 | sg13_lv_nmos | 1 and 4 fingers of 10 um / 2 um | |
| RS | rppd | 0.5 um x 9.58 um | 5.00 kOhm |
| MP1, MP2, MP3 | sg13_lv_pmos | 1, 1 and 3 fingers of 19.9 um / 2 um | |
| MSP, MSN, MST | sg13_lv_pmos, sg13_lv_nmos | 0.3 um / 10 um, 1 finger of 10 um / 1 um, 0.5 um / 0.5 um | |
| XRSENSE | rppd | 0.5 um x 20 um | 10.3 kOhm |
| MPT | sg13_lv_pmos | 2.5 um / 2 um | |
| MPA, MPB | sg13_lv_pmos | 2 fingers of 5 um / 1 um each | |
| MNLA, MNLB | sg13_lv_nmos | 2 um / 2 um each | |
| MZ | sg13_lv_nmos | 4 fingers of 2 um / 0.5 um | |
| MPL | sg13_lv_pmos | 2 fingers of 19.9 um / 2 um | |
| CC | cap_cmim | 12 um x 12 um | 218 fF |
| RZ | rppd | 3 pieces of 0.5 um x 20 um in series | 30.9 kOhm |
| CDEC | cap_cmim | 4 units of 40 um x 40 um | 9.6 pF |
| RDAMP | rsil | 10 um x 2 um | 2.3 Ohm |

On the schematic at tt the bias-study bench reads 1.602 mA from VDD, of which M1 carries 1.492 mA and the bias network 0.110 mA, and 0.286 V on the source, which is 1.492 mA times R1 within 1 mV (`python -m diabalun_sizer.bias_study designs/study/servo.yaml`, a module that is now `diabalun_sizer.cscd.study`; doc/bias_study.md).

The drain is less capacitive than in the sizing before. The planted fault r2_plus_40pct, which draws R2 with 14 of its 19 units (1.36 times), raises the gain difference to 1.13, 1.11 and 1.04 dB at tt, ss_hot and ff_cold after extraction, which a resistive drain with omega R2 C of 1.0 would give, so the gain-difference row catches it (sign-off's faults check on commit f57fd41).

## Layout

layout/cscd.py draws the block in KLayout from the sizing with the kit's SG13_dev PCells. M1 sits in the centre, and COUT1 and COUT2 are mirrored on either side of it, so RFOUT1 and RFOUT2 leave on mirrored TopMetal1 stubs at the left and right edges. MCS lies under COUT1 and MCD at the mirror position under COUT2. CS and CD sit over COUT1 and COUT2 as mirror images. RB, R1 and R2 are segments of one rppd array with a shorted dummy at each end. The bias loop takes a row between the array and the supply band, with the PMOS devices in one NWell tapped on three sides, and CC sits over its NMOS side. XRSENSE lies under the array, fed from the R1 strap down the gap between R1 and R2. The amplifier takes a row under the top-left decoupling MIM, with MPA and MPB side by side. The decoupling grid, the damping rsil and the supply rails are placed below, with CIN above M1. A closed, contacted ptap ring on VSS surrounds the block. The block measures 125.10 um x 213.52 um (26,711 um2), over the 20,000 um2 stretch row. The re-sized core is larger than the one before (48 fingers of M1, 8 and 19 rppd units of 11.6 um), and the optimiser does not weigh area. You build it with `make cscd-gds`, which writes build/gds/cscd.gds.

## Sign-off results

Every figure in this section comes from `signoff run signoff/cscd.toml` on the adopted sizing (sha256 257dc755) on commit df10008, 2026-12-25, which ended in SIGNOFF PASS. Lock, rebuilt, DRC, LVS, pex, spec and faults passed. DRC and LVS were clean (no violation on the kit's deck, and Magic and Netgen matched the layout to the schematic uniquely), and every figure is simulated on sign-off's extracted netlist with wiring resistance and capacitance (899.2 fF of wiring). Both planted faults were caught: gmid_without_factor_2 by the prediction check and r2_plus_40pct by the gain-difference row (1.04 to 1.13 dB).

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| gain_difference (dB) | at most 1 | 0.03 | 0.20 | 0.29 | met |
| phase_difference (deg) | 170 to 190 | 183.7 | 186.2 | 182.1 | met |
| gain_rfout1 (dB) | at least -9 | -7.88 | -8.00 | -7.89 | met |
| gain_rfout2 (dB) | at least -9 | -7.86 | -7.80 | -8.18 | met |
| nf_worse_output (dB) | at most 10 | 9.26 | 9.65 | 8.70 | met |
| input_p1db (dBm) | at least -15 | -7.97 | -7.86 | -8.63 | met |
| supply_current (mA) | at most 2.5 | 1.60 | 1.70 | 1.43 | met |
| gain_difference_mc (dB), 40 samples | at most 0.3 (stretch) | 0.09 | | | met |
| area (um2) | at most 20,000 (stretch) | 26,711 | | | missed |
| dynamic_range (dB) | none (stretch) | 67.3 | 66.2 | 68.8 | measured |

The project adds rows of its own for the integration conditions, the bias and the input.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| supply_startup (%) | at most 2 | 0.0002 | 0.0003 | 0.0000 | met |
| supply_startup_state (mA) | at least 1 | 1.60 | 1.70 | 1.43 | met |
| supply_current_mc (mA), 40 samples at ss_hot | at most 2.5 | | 1.75 | | met |
| phase_difference_wiring_low (deg) | at least 170 | 180.0 | 183.1 | 177.5 | met |
| phase_difference_wiring_high (deg) | at most 190 | 183.8 | 186.2 | 182.5 | met |
| gain_difference_wiring (dB) | at most 1 | 0.41 | 0.45 | 0.37 | met |
| supply_sensitivity (%) | -3 to 3 | +1.91 | +2.16 | +1.97 | met |
| input_resistance (Ohm) | at least -25 | 0.9 | 0.6 | 1.0 | met |

The start-up bench ramps the supply from a discharged block in 1 us and in 1 ns, and releases a third copy from the zero-current state (PMOS gates at the supply, the start-up node and the loop's NMOS nodes at 0 V), measured 0.8 to 1 us after release. Without the start-up branch, or without its switch MST alone, that copy is still off then (tests/test_startup.py applies tests/faults/startup_disabled.patch and tests/faults/startup_switch_removed.patch to copies of the project and shows the bench fail).

The schematic-to-extracted shift of each base figure at each locked corner is tabled in the sizer's report for this layout (doc/size.md). On this layout at tt the phase of RFOUT2 moves by -7.4 deg and that of RFOUT1 by -3.2 deg, RFOUT1's gain falls by 0.48 dB and RFOUT2's by 0.74 dB, and the noise figure rises by 0.35 dB on RFOUT2 and 0.57 dB on RFOUT1, mostly through wiring resistance. The drain MIM was trimmed with these shifts, so the gain difference at tt is 0.03 dB after extraction.

The crossings are run on the extracted netlist by `make crossings`, and doc/crossings.md has every row there, with 40 mismatch samples of RFOUT1's gain and the phase difference at ss_cold and of the supply current at ff_hot. They draw at most 2.23 mA (ff, 1.32 V, 85 C, bcs), and 2.30 mA for the greatest of the 40 samples there.

## Open items

At the crossings the block misses the noise figure by 0.01 dB (10.01 dB) at ff, 1.08 V, 85 C, bcs, where the bcs loads lower R2 and the supply leaves the servo little headroom for more current. This stands in signoff/pending under the crossing configuration, with the analysis of doc/bias_study.md and the three attempts on this window. Both outputs lag their ideal phases by 32.6 and 32.1 deg on the schematic at tt, outside the 30 deg windows of the prediction check, and RFOUT1's integrated output noise is 45 percent above its per-node prediction because of the servo's noise below 100 MHz. Those rows are held open in signoff/pending. The block is 26,711 um2, over the 20,000 um2 stretch row.
