# CS/CD balun

The block turns the single-ended output of the LNA into the differential drive of the mixer's RF pair at 5.8 GHz. One thin-oxide NMOS (M1) carries the signal current. Its source drives RFOUT1, in phase with RFIN, and its drain drives RFOUT2, inverted. R1 from source to VSS and R2 from drain to VDD are rppd loads. The source capacitor CS delays RFOUT1, because the gate-source capacitance of M1 otherwise makes the source output lead and the outputs would no longer be 180 deg apart. Both outputs and the input are AC coupled through cap_cmim capacitors, since the mixer gates carry their own bias.

M1 is biased by a replica. MB is a 1/8 copy of M1 (3 of its 24 fingers) with RB = 8 R1 below it, fed from VDD through RFEED, and its gate voltage reaches the gate of M1 through RBIAS. The replica current is set by the drop across RFEED, so the core current follows the supply and the process. The choice of bias is still open (see Open items).

The supply is decoupled inside the block by four cap_cmim units in series with a 3 Ohm rsil resistor. The resistor damps the resonance of the decoupling with the supply wiring, which without it falls at 5.8 GHz for about 70 to 80 pH. With the resistor shorted, tests/test_supply.py prints a phase difference of 158.1 to 230.4 deg over 0 to 0.5 nH of wiring at tt on the schematic.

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

The sizing is designs/cscd.yaml. The schematic cells/cscd.spice is generated from it by `diabalun-sizer netlist designs/cscd.yaml`, and M1 and MB are written one instance per finger, because extraction returns one device per finger and the model adds fringe capacitance for each.

| Device | Kit cell | Size | Value at tt |
|---|---|---|---|
| M1 | sg13_lv_nmos | 24 fingers of 6 um, L = 0.13 um (144 um) | 1.52 mA |
| R1 | rppd | 4 units of 2 um x 2.8 um in parallel | 99.2 Ohm |
| R2 | rppd | 7 units of 2 um x 2.8 um in parallel | 56.7 Ohm |
| CS | cap_cmim | 14.5 um x 14.5 um | 318 fF |
| CIN | cap_cmim | 36 um x 36 um | 1.95 pF |
| COUT1, COUT2 | cap_cmim | 26 um x 26 um each | 1.02 pF |
| MB | sg13_lv_nmos | 3 fingers of 6 um | 1/8 of M1 |
| RB | rppd | 2 units in series | 794 Ohm (8 R1) |
| RFEED | rppd | 0.5 um x 5.8 um | 3.09 kOhm |
| RBIAS | rppd | 0.5 um x 11 um | 5.73 kOhm |
| CDEC | cap_cmim | 4 units of 40 um x 40 um | 9.6 pF |
| RDAMP | rsil | 10 um x 3 um | 3.0 Ohm |

The unit rppd value agrees with a hand estimate from the kit's sheet resistance of 260 Ohm/sq and 17.5 Ohm per head (398 Ohm). On the schematic at tt the op bench reads 1.707 mA from VDD and 0.152 V on the source. One ninth of the current runs in the replica, so M1 carries 1.52 mA and I R1 = 0.150 V, which matches the source voltage within 2 mV.

## Layout

layout/cscd.py draws the block in KLayout from the sizing with the kit's SG13_dev PCells. M1 sits in the centre, and COUT1 and COUT2 are mirrored on either side of it, so RFOUT1 and RFOUT2 leave on mirrored TopMetal1 stubs at the left and right edges. R1, R2 and RB are segments of one rppd array with a shorted dummy at each end. The decoupling grid, the damping rsil and the supply rails are placed below the array, with CIN and CS above M1. A closed, contacted ptap ring on VSS surrounds the block. The block measures 91.0 um x 171.8 um (15,635 um2). You build it with `make cscd-gds`, which writes build/gds/cscd.gds.

## Sign-off results

Every figure in this section comes from the `make check` run through `.ci/run` on commit 6e3808a (sizing sha256 dd432ae2), on 2026-12-24, which ended in SIGNOFF OPEN. DRC and LVS were clean (no violation on the kit's deck, 51 devices and 5 ports matched by Magic and Netgen), and every figure is simulated on sign-off's extracted netlist with wiring resistance and capacitance (381.8 fF and 503 resistors of wiring).

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| gain_difference (dB) | at most 1 | 0.05 | 1.10 | 1.07 | missed |
| phase_difference (deg) | 170 to 190 | 178.8 | 179.7 | 179.7 | met |
| gain_rfout1 (dB) | at least -9 | -7.42 | -8.55 | -6.54 | met |
| gain_rfout2 (dB) | at least -9 | -7.47 | -7.45 | -7.61 | met |
| nf_worse_output (dB) | at most 10 | 10.18 | 11.10 | 9.00 | missed |
| input_p1db (dBm) | at least -15 | -6.07 | -7.61 | -4.77 | met |
| supply_current (mA) | at most 2.5 | 1.71 | 1.28 | 2.21 | met |
| gain_difference_mc (dB), 40 samples | at most 0.3 (stretch) | 0.10 | | | met |
| area (um2) | at most 20,000 (stretch) | 15,635 | | | met |
| dynamic_range (dB) | none (stretch) | 65.8 | 64.3 | 67.6 | measured |

The project adds rows of its own for the integration conditions and the bias.

| Row | Limit | tt | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|
| supply_startup (%) | at most 2 | 0.0003 | 0.0001 | 0.0001 | met |
| supply_current_mc (mA), 40 samples at ff_cold | at most 2.5 | | | 2.24 | met |
| phase_difference_wiring_low (deg) | at least 170 | 173.9 | 175.9 | 173.4 | met |
| phase_difference_wiring_high (deg) | at most 190 | 179.3 | 180.5 | 180.0 | met |
| gain_difference_wiring (dB) | at most 1 | 0.73 | 1.15 | 1.74 | missed |

Extraction moves the figures at tt as follows. The schematic figures come from `signoff sim signoff/cscd.toml BENCH --corner CORNER --schematic` on the same design files (commit b8054ad, whose sizing and layout are those of 6e3808a).

| Figure at tt | Schematic | Extracted |
|---|---|---|
| phase_difference (deg) | 181.1 | 178.8 |
| gain_rfout1 (dB) | -6.84 | -7.42 |
| gain_rfout2 (dB) | -7.85 | -7.47 |
| gain_difference (dB) | 1.01 | 0.05 |
| nf_worse_output (dB) | 10.35 | 10.18 |

The phase moves by 2.3 deg, which is inside the 3 deg kept for wiring, because M1 is simulated finger by finger on both sides. The gains move by more than the 0.5 dB kept for wiring. Most of that shift is wiring capacitance and the remaining resistance of the supply and ground paths, and the sizing was trimmed against the extracted netlist to hold the gain difference at tt near zero.

The p1db sweep also runs on the schematic for comparison: -5.05, -6.72 and -3.67 dBm at tt, ss_hot and ff_cold.

## Open items

The noise figure at tt and ss_hot and the gain difference at ss_hot and ff_cold are missed. Both come from the resistor-fed replica, whose current follows the supply and the process (1.28 mA at ss_hot against 2.21 mA at ff_cold and 2.39 mA at the ff, 85 C crossing on the schematic). The noise figure needs about 2.2 mA in M1 at ss_hot, and the source output's gain follows gm while the drain output's does not. Both rows are listed in signoff/pending until the bias study chooses a bias with less spread. The gain difference also moves by up to 0.7 dB with the supply wiring at ff_cold, so the same study must look at the supply impedance.
