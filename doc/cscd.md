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

layout/cscd.py draws the block in KLayout from the sizing with the kit's SG13_dev PCells. M1 sits in the centre, and COUT1 and COUT2 are mirrored on either side of it, so RFOUT1 and RFOUT2 leave on mirrored TopMetal1 stubs at the left and right edges. MCS lies under COUT1 and MCD at the mirror position under COUT2. CS and CD sit over COUT1 and COUT2 as mirror images. RB, R1 and R2 are segments of one rppd array with a shorted dummy at each end. The bias loop takes a row between the array and the supply band, with the PMOS devices in one NWell tapped on three sides, and CC sits over its NMOS side. XRSENSE lies under the array, fed from the R1 strap down the gap between R1 and R2. The amplifier takes a row under the top-left decoupling MIM, with MPA and MPB side by side. The decoupling grid, the damping rsil and the supply rails are placed below, with CIN above M1. A closed, contacted ptap ring on VSS surrounds the block, and M1 has a ring of its own. Each row's NMOS groups have a tap strip below and another 1 um above them, which their VSS source strips reach. A tap strip also runs between M1's ring and the outer ring on each side, just under MCS and MCD, so every part of an N+ area lies within 20 um of a tie (LU.b). The block measures 125.10 um x 213.52 um (26,711 um2), over the 20,000 um2 stretch row. The re-sized core is larger than the one before (48 fingers of M1, 8 and 19 rppd units of 11.6 um), and the optimiser does not weigh area. You build it with `make cscd-gds`, which writes build/gds/cscd.gds.

The shapes that every layout of the project needs are in layout/sg13g2.py: the kit's layer numbers, PCell placement, via stacks, the guard ring, mirrored shapes and pins. layout/cscd.py draws only the block's own floor plan with them. The script refuses a sizing that it cannot place, with a message that names the part, rather than write a GDS that breaks a rule. It draws fingers up to 10 um wide (a ring tie of 10 um or more is slotted across for M1.f), output MIMs down to 10 um square (Metal5 fillers join the MOS capacitor's sheet to its output plate where the gap would be a notch), loop resistors up to 165 um (the rail drops beside the damping resistor start 0.3 um higher) and MOS capacitors of one finger. These are the edges of the sizer's space (doc/size.md).

### Layout checks

`make layout-checks` runs three KLayout scripts of layout/checks/ on every GDS in build/gds/, beside the kit's deck that sign-off runs.

| Check | Rule |
|---|---|
| guard_ring.py | every device lies inside a closed ring of contacted ptap on VSS, and every part of the ring is within 6 um of a contact (LU.d1) |
| lu_b.py | every part of an N+ active area outside an NWell lies within 20 um of a contacted ptap (LU.b) |
| wide_metal_spacing.py | 0.22 um on Metal1 beside a line wider than 0.3 um and 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, each over a run above 1 um, 0.6 um where width and run both pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um |

Each script prints every violation with its place and exits non-zero on one, and exits with status 2 when it cannot read the GDS or the kit's layer map. A miss is let through only while signoff/pending holds it as own:CHECK/BLOCK/ITEM, and a pending row that no longer misses fails the check. All three pass on the committed block (`make layout-checks` on commit 724915d), and signoff/pending holds none of their items. The kit's deck flags an N+ area only when no part of it lies within 20 um of a tie, so it passes layouts that lu_b.py fails. tests/test_layout_checks.py also lays out the committed sizing with R2 larger, as the optimiser does for its planted-fault run, and the sizing at the edges of the sizer's space, and checks LU.b on both. At the edges of the space the wide-metal check finds Metal5 0.5 um from a line wider than 10 um over runs of about 12.5 um (M5.f) between CIN and each of CS and CD, which the deck passes. That case is a listed miss of the tests, and the optimiser's own layout step runs only sign-off's DRC and LVS. The tests of tests/test_layout_checks.py draw small layouts at test time from tests/cases/layout_check_cases.py, with a case just inside and just past each limit.

### Planted layout faults

Two faults of signoff/cscd.toml change the layout script in a copy of the project and rebuild the GDS. rfout1_contact_open leaves out the Via1 cuts between R1's top ends and their strap on the source net that feeds RFOUT1, and LVS must fail. resistor_spacing_cut narrows the gap between the rppd array's segments from 0.9 to 0.6 um, below the kit's pSD, EXTBlock and SalBlock spacing, and DRC must fail.

## Sign-off results

Every figure in this section comes from `signoff run signoff/cscd.toml` on the adopted sizing (sha256 257dc755) on commit df10008, 2026-12-25, which ended in SIGNOFF PASS. Lock, rebuilt, DRC, LVS, pex, spec and faults passed. DRC and LVS were clean (no violation on the kit's deck, and Magic and Netgen matched the layout to the schematic uniquely), and every figure is simulated on sign-off's extracted netlist with wiring resistance and capacitance (899.2 fF of wiring). The run of `make check` in CI on a clean clone of commit 6792e53 (2026-12-25) ended in SIGNOFF PASS with the same figures to the digits of these tables, and with the LEF and the two planted layout faults added: all four planted faults were caught, rfout1_contact_open by LVS (the source net split from R1's ends), resistor_spacing_cut by DRC (96 pSD.b spaces), r2_plus_40pct by the gain-difference row (1.04 to 1.13 dB) and gmid_without_factor_2 by the prediction check. Its phase_difference_mc row, 40 samples at tt, runs from 183.3 to 184.5 deg (limit 170 to 190 deg). The same run in CI on a clean clone of commit bbcab59 (2026-12-26) ended in SIGNOFF PASS with the same figures to the digits of these tables and the same four faults caught, and doc/cscd_datasheet.md tables that run.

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

input_p1db is measured 1.7 to 3.4 ns into a tone, before the bias servo responds. Under a continuous tone the servo lowers M1's gate, and the block compresses 1 dB at a lower input power than this figure. On the schematic at tt, a copy of benches/p1db.sp whose window is moved to cycles 1150 to 1160 (198 to 200 ns into the tone) gives -9.12 dBm, with RFOUT1 compressing first, against -7.89 dBm for the bench as committed (`signoff sim signoff/cscd.toml p1db --corner tt --schematic` on commit 242c3a4, whose run deck the copy was made from; ngspice runs of the copy at -30 and -12 to -8 dBm, not committed; the copy's settling after 200 ns was not checked).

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

The tables above predate the tap strips of the Layout section. A local `signoff run signoff/cscd.toml` on commit 724915d, which adds them, ended in SIGNOFF PASS with spec 17 of 17 and faults 4 of 4, and each row's worst figure lies within 0.01 of its unit of the datasheet's (doc/cscd_datasheet.md, from the CI run of bbcab59): gain difference 0.29 dB, phase difference 186.2 deg, RFOUT1 -8.00 dB, RFOUT2 -8.18 dB, noise figure 9.65 dB, input_p1db -8.62 dBm and supply current 1.70 mA.

## Second extraction

A second extractor shows that the post-layout figures are not an artefact of Magic. `make kpex` installs klayout-pex 0.6.12 into its own virtual environment, ~/.cache/diabalun-sizer/kpex-venv (outside build/, which sign-off copies for every fault), made from the system's Python 3.13.5, because the tool needs Python 3.12 or newer. It then extracts build/gds/cscd.gds with the kit's SG13G2 technology and the 2.5D engine in capacitance-only mode (`--pdk ihp-sg13g2 --2.5D --mode CC`). Two inputs are prepared first, because the kit's LVS deck inside klayout-pex does not read the project's files as they are:

- The GDS is flattened and each layer merged (build/kpex/cscd_flat.gds). The kit's KLayout LVS deck skips a MIM whose Metal5 bottom plate is more than one polygon, which the hierarchical GDS gives where a Metal5 route meets the PCell's plate. On the hierarchical file it found 4 of the 10 MIM capacitors (COUT1, COUT2 and the four decoupling units were missing).
- The schematic is rewritten with the kit's devices as M, R and C elements (build/kpex/cscd_lvs.spice). The deck drops X calls of the kit's models, which left the schematic side of its LVS without a device.

LVS then pairs every net of the layout with one of the schematic. The two shorted dummy segments of the rppd array are the only devices without a partner, and anything else unpaired stops the step. klayout-pex runs twice. With `--blackbox true` the MIM capacitors stay devices, and this netlist, renamed to the schematic's nets and ports, is build/kpex/cscd.spice. Without it each MIM becomes a capacitor between its plates (build/kpex/cscd_wiring.spice). The two runs take about 50 s together.

`make kpex-compare` holds the wiring capacitance of each RF net in build/kpex/cscd.spice against sign-off's Magic netlist (build/signoff/cscd/netlists/cscd.spice, whose pieces NET__* count for NET). Each net must agree within 20 percent of sign-off's figure or 5 fF, whichever is larger. The figures below come from the commands of `make kpex` and `make kpex-compare`, run into a scratch folder on commit ac12361 with this step uncommitted (build/gds/cscd.gds sha256 704a9689, designs/cscd.yaml sha256 257dc755), against `signoff run signoff/cscd.toml --only pex` on the same GDS.

| Net | Magic (fF) | klayout-pex (fF) | Difference (fF) | Limit (fF) | Result |
|---|---|---|---|---|---|
| gate | 55.78 | 46.95 | 8.84 | 11.16 | met |
| source | 96.72 | 73.92 | 22.80 | 19.34 | missed |
| drain | 94.82 | 72.43 | 22.40 | 18.96 | missed |
| RFIN | 19.76 | 19.50 | 0.25 | 5.00 | met |
| RFOUT1 | 10.33 | 9.83 | 0.50 | 5.00 | met |
| RFOUT2 | 10.24 | 9.71 | 0.54 | 5.00 | met |
| VDD | 264.97 | 229.70 | 35.27 | 52.99 | met |

The source and drain miss, and both stand in signoff/pending. Most of the difference is the coupling between source and drain inside M1's finger array (19.39 fF on klayout-pex against 36.09 fF on Magic), where the two extractors treat the sidewalls of the interleaved Metal1 strips differently. Magic also gives the source 3.6 fF and the drain 6.7 fF towards small floating pieces (its net_* nodes) that have no net in klayout-pex's netlist. Every other neighbour of the two nets agrees within 2 fF.

Device capacitance is kept out of the comparison, and the step checks this on every net with a MIM plate. What the wiring run adds to the net must equal the kit's capacitance of its MIM devices (1.5 fF/um2 of plate and 0.04 fF/um of perimeter, the typical cap_cmim model) within 10 percent. For CIN, whose plates are RFIN and gate, the hand calculation is 38.9 um x 38.9 um = 1513.2 um2 at 1.5 fF/um2, 2269.8 fF, plus 155.6 um at 0.04 fF/um, 6.2 fF, so 2276.0 fF. The wiring run adds 2275.8 fF on RFIN. The other nets agree within 0.4 percent (9627.6 against 9625.6 fF on VDD).

`make kpex-signoff` runs the spec group of signoff/cscd-kpex.toml, which includes signoff/cscd.toml and sets `extracted` to build/kpex/cscd.spice. Sign-off's LVS matched that netlist to the schematic uniquely. The table compares `signoff run signoff/cscd-kpex.toml --only spec -j 2`, with `kpex` set to that netlist, and `signoff run signoff/cscd.toml --only spec -j 2` on the same GDS and tree. build/kpex/rows.md gives every figure of a run, with sign-off's own status of each row on klayout-pex's netlist, read from that run's table.md, on the line of the corner where its worst figure lies; the project does not judge these rows itself, and a row that sign-off missed stands in signoff/pending as own:kpex/ROW/CORNER. Each figure is the worst of the corner.

| Row | Limit | tt, Magic | tt, klayout-pex | ss_hot, Magic | ss_hot, klayout-pex | ff_cold, Magic | ff_cold, klayout-pex |
|---|---|---|---|---|---|---|---|
| gain_difference (dB) | at most 1 | 0.03 | 0.35 | 0.20 | 0.26 | 0.29 | 0.63 |
| phase_difference (deg) | 170 to 190 | 183.7 | 188.7 | 186.2 | 191.6 (missed) | 182.1 | 186.7 |
| gain_rfout1 (dB) | at least -9 | -7.88 | -7.81 | -8.00 | -7.85 | -7.89 | -7.87 |
| gain_rfout2 (dB) | at least -9 | -7.86 | -8.16 | -7.80 | -8.11 | -8.18 | -8.50 |
| nf_worse_output (dB) | at most 10 | 9.26 | 9.38 | 9.65 | 9.79 | 8.70 | 8.81 |
| input_p1db (dBm) | at least -15 | -7.97 | -7.58 | -7.86 | -7.42 | -8.63 | -8.24 |
| supply_current (mA) | at most 2.5 | 1.60 | 1.60 | 1.70 | 1.70 | 1.43 | 1.43 |
| supply_startup (%) | at most 2 | 0.0002 | 0.0001 | 0.0003 | 0.0002 | 0.0000 | 0.0002 |
| supply_startup_state (mA) | at least 1 | 1.60 | 1.60 | 1.70 | 1.70 | 1.43 | 1.43 |
| supply_current_mc (mA), 40 samples | at most 2.5 | | | 1.75 | 1.76 | | |
| phase_difference_mc (deg), 40 samples | 170 to 190 | 184.5 | 189.2 | | | | |
| phase_difference_wiring_low (deg) | at least 170 | 180.0 | 184.6 | 183.1 | 188.1 | 177.5 | 181.8 |
| phase_difference_wiring_high (deg) | at most 190 | 183.8 | 189.3 | 186.2 | 191.7 (missed) | 182.5 | 188.6 |
| gain_difference_wiring (dB) | at most 1 | 0.41 | 0.41 | 0.45 | 0.33 | 0.37 | 0.66 |
| supply_sensitivity (%) | -3 to 3 | +1.91 | +1.90 | +2.16 | +2.13 | +1.97 | +1.96 |
| input_resistance (Ohm) | at least -25 | 0.9 | -3.1 | 0.6 | -1.1 | 1.0 | -4.4 |

input_p1db is measured 1.7 to 3.4 ns into a tone, before the bias servo responds. Under a continuous tone the servo lowers M1's gate, and the block compresses 1 dB at a lower input power than this figure.

On klayout-pex's netlist the phase difference is about 5 deg larger at every corner, and it passes 190 deg at ss_hot (191.6 deg, and 191.7 deg with supply wiring). The shift follows the capacitance, not the wiring resistance that the capacitance-only netlist leaves out: Magic's netlist with its wiring resistors shorted gives 181.8, 184.5 and 179.9 deg at tt, ss_hot and ff_cold (`signoff sim` of the ac bench on it). The drain MIM was trimmed on Magic's extraction, so the gain difference at tt is 0.35 dB on klayout-pex's netlist against 0.03 dB. Both phase misses stand in signoff/pending under own:kpex/ROW/CORNER with their figures, and as cscd-kpex:spec:ROW for the verdict of the variant run, which ends OPEN. The variant's spec group took 260 s with `-j 2` on a shared machine, against 939 s for Magic's resistive netlist.

klayout-pex's RC mode was tried on the same GDS and had not finished after 10 minutes, so it was stopped and the second extraction carries no wiring resistance. Its FasterCap and Magic engines were not run. Every report names its extractor: build/kpex/compare.md and build/kpex/rows.md name both netlists and the command that made them, and the netlist's title names the klayout-pex version and mode. tests/test_extraction.py holds the comparison on small netlists in tests/cases/extraction/: a difference just inside and just past each limit, the worst net and the worst sample in both orders, a net missing from either netlist, an empty netlist and a garbled line, a MIM at twice and at half the kit's capacitance, and a pending row that no longer misses.

## Verilog-A model

veriloga/cscd.va models the block's small-signal behaviour at tt for system simulation. Each output takes V(RFIN) through a transfer function with four zeros and five poles and drives a current into its own output admittance. The current is scaled so that the mixer RF-pair load gives the fitted response at 5.8 GHz. Four poles and the zeros are fitted to the extracted netlist from 1 to 10 GHz, and the fifth pole is fixed at 30 GHz, so the response and its noise roll off above the band. Each output has a voltage noise at the input of its transfer function and a current noise at its node. Both are fitted to the noise bench's noise figure, to 0.001 dB at 5.8 GHz and as near as they can come in dB elsewhere. RFIN sees a conductance in parallel with a capacitance, both taken from the input impedance at 5.8 GHz, and VDD draws the operating point's supply current.

| Part | Value at tt |
|---|---|
| RFOUT1 poles (GHz) | -1.79 ± 0.89j, -6.37, -30, -90.5 |
| RFOUT2 poles (GHz) | -0.79 ± 2.76j, -3.03, -9.67, -30 |
| input | 10.4 kOhm in parallel with 0.172 pF |
| output admittance, RFOUT1 and RFOUT2 | 10.2 mS with 0.477 pF, and 7.0 mS with 0.352 pF |
| noise | 1.38 nV/rtHz on RFOUT1, and 1.68 nV/rtHz with 9.6 pA/rtHz on RFOUT2 |
| supply current | 1.605 mA |

veriloga/cscd.spice wraps the module as the subcircuit cscd with the block's ports, so a bench can include the model in place of the block. `make veriloga` compiles the model with OpenVAF into build/veriloga/cscd.osdi. In your own ngspice deck, you load that file with `pre_osdi` (or an `osdi` line in .spiceinit) and include veriloga/cscd.spice. signoff/cscd-veriloga.toml runs the benches on it through `signoff sim`, with the compiled file in `[spice] osdi`.

The model is linear and holds at tt only. The outputs are not AC coupled as the block's are. Their output conductance holds them at 0 V DC, so a load that is biased through its own resistors, such as the mixer's gates, needs a coupling capacitor at each output in your deck. The two outputs' noise is uncorrelated, and nothing compresses. The input impedance is right at 5.8 GHz only, because at 1 GHz the extracted block's real part is 110 Ohm against the model's 10.4 kOhm. The noise integrated from 1 MHz to 1 THz is 127 and 134 uV against 183 and 178 uV on the extracted netlist, so the noise bench's dr_db reads 70.0 dB against 67.3 dB.

`make veriloga-check` runs the ac and noise benches on the model and on sign-off's extraction at tt, from 1 to 10 GHz, and fails when either output differs at 5.8 GHz by more than 0.5 dB in gain, 3 deg in phase or 0.5 dB in noise figure. The table below comes from `make veriloga-check` on commit ac12361, with the model's files not yet committed. At 5.8 GHz the model differs by +0.016 and +0.010 dB in gain, +0.08 and +0.24 deg in phase and +0.001 and -0.001 dB in noise figure on RFOUT1 and RFOUT2. Away from 5.8 GHz nothing is held, and RFOUT2's noise figure is 0.58 dB high at 1 GHz.

| Frequency (GHz) | Output | Gain, extracted (dB) | Gain, model (dB) | Phase, extracted (deg) | Phase, model (deg) | NF, extracted (dB) | NF, model (dB) |
|---|---|---|---|---|---|---|---|
| 1 | RFOUT1 | -4.60 | -4.64 | -7.0 | -7.0 | 5.43 | 5.44 |
| 1 | RFOUT2 | -10.75 | -10.81 | -171.9 | -172.5 | 14.18 | 14.76 |
| 2 | RFOUT1 | -4.96 | -4.90 | -16.2 | -16.4 | 5.30 | 5.45 |
| 2 | RFOUT2 | -8.89 | -8.90 | -175.3 | -175.5 | 12.35 | 12.42 |
| 3 | RFOUT1 | -5.69 | -5.62 | -24.0 | -23.9 | 5.50 | 5.51 |
| 3 | RFOUT2 | -7.40 | -7.38 | 169.8 | 170.4 | 10.94 | 10.57 |
| 4 | RFOUT1 | -6.47 | -6.43 | -29.1 | -29.3 | 5.58 | 5.58 |
| 4 | RFOUT2 | -7.60 | -7.54 | 157.5 | 157.6 | 10.17 | 9.98 |
| 5 | RFOUT1 | -7.25 | -7.23 | -33.2 | -33.3 | 5.67 | 5.67 |
| 5 | RFOUT2 | -7.70 | -7.69 | 147.9 | 148.0 | 9.59 | 9.52 |
| 5.8 | RFOUT1 | -7.88 | -7.87 | -35.8 | -35.7 | 5.75 | 5.75 |
| 5.8 | RFOUT2 | -7.86 | -7.85 | 140.5 | 140.7 | 9.26 | 9.26 |
| 6 | RFOUT1 | -8.04 | -8.02 | -36.3 | -36.2 | 5.77 | 5.78 |
| 6 | RFOUT2 | -7.91 | -7.90 | 138.7 | 139.0 | 9.20 | 9.21 |
| 7 | RFOUT1 | -8.80 | -8.78 | -38.5 | -38.3 | 5.89 | 5.89 |
| 7 | RFOUT2 | -8.23 | -8.19 | 130.4 | 130.5 | 8.94 | 9.04 |
| 8 | RFOUT1 | -9.51 | -9.51 | -40.0 | -39.7 | 6.00 | 6.02 |
| 8 | RFOUT2 | -8.61 | -8.54 | 122.9 | 122.6 | 8.78 | 8.96 |
| 9 | RFOUT1 | -10.17 | -10.18 | -40.9 | -40.5 | 6.12 | 6.16 |
| 9 | RFOUT2 | -9.01 | -8.93 | 116.1 | 115.2 | 8.69 | 8.96 |
| 10 | RFOUT1 | -10.77 | -10.80 | -41.3 | -40.8 | 6.24 | 6.30 |
| 10 | RFOUT2 | -9.42 | -9.34 | 110.1 | 108.4 | 8.65 | 9.00 |

Every frequency of this table is also a point of the fit, so the table shows how closely the model follows the points that it was fitted to. It is not a test between those points. When the layout or the sizing changes, `make veriloga-fit` sweeps the extracted netlist from 1 to 10 GHz in 0.5 GHz steps, refits the model and writes veriloga/cscd.va, veriloga/cscd.spice and the test reference tests/cases/veriloga_extracted_tt.txt. The check in CI fails until that is done, because the committed model then no longer agrees. tests/test_veriloga.py holds the comparison to each limit from both sides. It also holds the model to its own parameters in ngspice, and its ports and supply current to the extracted netlist. Two planted faults in copies of the model must fail against the extracted run: tests/faults/veriloga_outputs_swapped.patch (176 deg off on both outputs) and tests/faults/veriloga_gain_doubled.patch (+6.0 dB).

## LEF, symbol and datasheet

You place the block from lef/cscd.lef, which layout/lef.py writes from the built GDS (`make lef`). The LEF keeps the GDS's own coordinates. Its ORIGIN and its FOREIGN offset both name the lower-left corner of the GDS, so KLayout's LEF/DEF reader puts the GDS exactly over the abstract at a DEF placement. Each port is a PIN on the metal that layout/cscd.py labels (RFIN and VSS on Metal5, RFOUT1, RFOUT2 and VDD on TopMetal1), and every other piece of Metal1 to TopMetal1 is an obstruction. TopMetal2 is not used by the block and is left free for routing over it. Sign-off's lef check holds the size, the pins and the cover, and a [[rebuilt]] item holds the committed file equal to the one built in CI.

symbols/cscd.sym is the xschem symbol, written by `diabalun-sizer symbol cscd` from the block's ports, with RFIN on the left, the outputs on the right, VDD on top and VSS below. It is a primitive, so xschem writes only the instance line and you include the block's netlist yourself. The unit tests netlist a testbench that wires the symbol as the ac bench wires the block, with xschem and no display, and run that netlist in ngspice on cells/cscd.spice at tt. Its gains are -7.4079 dB at RFOUT1 and -7.1167 dB at RFOUT2, the same as those of the ac bench and of `signoff sim signoff/cscd.toml ac --corner tt --schematic` (commit ac12361 with the views added). A copy of the symbol with the outputs exchanged fails the same test.

The CS/CD balun datasheet is written by `make datasheet` after `signoff run` in CI, into build/doc/, with the verify plots beside it. It takes every figure from the run's report.json, values.csv and table.md and refuses any figure that was simulated on the schematic. doc/cscd_datasheet.md, with its plots in doc/cscd_datasheet/, was written on a clean clone of commit bbcab59 after that clone's CI run (`bash .ci/run`, SIGNOFF PASS), from its build/signoff/cscd and build/verify-cscd-ci, and from `signoff run signoff/crossings.toml --only spec` run afterwards in the same clone (534 s, OPEN: nf_worse_output 10.01 dB at ff_hot_low, the row held in signoff/pending), by `diabalun-sizer datasheet build/signoff/cscd --config signoff/cscd.toml --lef lef/cscd.lef --verify build/verify-cscd-ci --crossings build/signoff/cscd-crossings --crossings-command "signoff run signoff/crossings.toml --only spec" -o doc/cscd_datasheet.md`. The sheet's first line, written by the generator of bbcab59, leaves out --crossings-command; the generator now names every argument given. Against the page written from the same kind of runs on commit 6792e53, some figures moved in their fourth or fifth digit, for example input_resistance at tt from 0.8889 to 0.8871 Ohm. Between the two commits the sizing, the layout script, the benches and the sign-off configurations did not change (the Makefile gave each layout run its own temporary folder), and the cause was not looked into.

## Open items

At the crossings the block misses the noise figure by 0.01 dB (10.01 dB) at ff, 1.08 V, 85 C, bcs, where the bcs loads lower R2 and the supply leaves the servo little headroom for more current. This stands in signoff/pending under the crossing configuration, with the analysis of doc/bias_study.md and the three attempts on this window. Both outputs lag their ideal phases by 32.6 and 32.1 deg on the schematic at tt, outside the 30 deg windows of the prediction check, and RFOUT1's integrated output noise is 45 percent above its per-node prediction because of the servo's noise below 100 MHz. Those rows are held open in signoff/pending. The block is 26,711 um2, over the 20,000 um2 stretch row. On klayout-pex's extraction the source and drain carry 23 percent less wiring capacitance than on Magic's, and the phase difference at ss_hot is 191.6 deg. Those misses are held open as well (see Second extraction). At the edges of the sizer's space, which no committed sizing reaches, the layout breaks M5.f between CIN and each of CS and CD, a listed miss of tests/test_layout_checks.py (see Layout checks).
