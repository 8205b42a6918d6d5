# Sizing the CS/CD balun

`diabalun-sizer size cscd` sizes the common-source/drain balun from the supply, the carrier frequency, the supply-current limit and the load, using the gm/ID tables of `diabalun-sizer lut` (doc/lut.md). It runs in stages. The hand stage applies the equal-load headroom equations of "Design of Common-Source/Drain Active Balun Using 90nm CMOS Technology" (Eq. 1 to 18) at any VDD. The table stage replaces the square law by the tables at the hand operating point and writes a complete sizing. The optimiser over the ngspice loop, which balances gain and phase and closes the corners, is not built yet, so the sizing written today is a starting point and not a design that meets the specification.

## Running the sizer

Build the tables first (`make lut`), then run

    .venv/bin/diabalun-sizer size cscd --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml

| Option | Default | Meaning |
|---|---|---|
| `--vdd` | 1.2 | supply voltage in V |
| `--f0` | 5.8e9 | carrier frequency in Hz (SI suffixes such as 5.8G are accepted) |
| `--idd-max` | 2.5m | supply-current limit in A |
| `--load` | loads/mixer_rf_pair.yaml | load description with its equivalent shunt R and C at f0 |
| `--lut` | build/lut | folder of the tables |
| `--vov` | 0.2 | overdrive of the hand stage in V |
| `--no-budget` | off | leaves out the ss_hot noise budget, which takes six noise runs |
| `-o` | build/cscd | output folder |

The sizer prints each stage as it runs. The output folder receives these files together, only after every stage has succeeded, so a failed run leaves an earlier result untouched. The sizer's own ngspice runs (resistor and capacitor values, the noise budget) go into a folder beside it (build/cscd_runs).

| File | Contents |
|---|---|
| sizing.yaml | the sizing in the schema of designs/cscd.yaml |
| cscd.spice | the schematic netlist, with M1 and every MOS device written one instance per finger |
| predictions.yaml | the figures that the prediction check holds against ngspice |
| report.md | both stages, the predictions at tt and the ss_hot noise budget |

Note that `make cscd-gds` and `make netlist` lay out build/cscd/sizing.yaml whenever it exists. Delete build/cscd before you sign off the committed design.

## Hand stage

With equal loads the source sits at V1 and the drain at V2 = VDD - V1. M1 stays saturated while V2 - V1 is at least Vov, and the outputs swing about the middle of their ranges when V1 = (VDD - Vov)/4 and V2 = (3 VDD + Vov)/4. The input bias is VIN = V1 + Vt + Vov, the loads are R1 = R2 = V1/IDS, and the square law gives gm/ID = 2/Vov. At 1 V with Vt = 0.4 V and Vov = 0.2 V this is the paper's design (V1 = 0.2 V, V2 = 0.8 V, VIN = 0.8 V, gm/ID = 10 per volt), which tests/test_size.py recovers.

Vt is read from the table at the hand operating point (VDS = V2 - V1, VSB = V1). The drain current is the current limit less a 0.1 mA wiring margin, divided by the supply share of the bias network of designs/cscd.yaml (replica and PTAT loop). The stage stops with a message if V2 - V1 falls below Vov, if VIN would exceed VDD (VDD below Vt + Vov plus the source swing V1), or if the current is zero or negative.

## Table stage

The table stage looks up the VGS at which gm/ID equals 2/Vov at the hand operating point in the table of the chosen finger width (6 um), and the current of one finger there. The finger count is the largest multiple of the R1 segment count whose current stays within the hand stage's current, because the replica resistor RB must be a whole number of R1 units. R1 and R2 are equal and are built from four rppd units each, with the unit length taken from the kit's resistance at tt. The coupling capacitors are sized for 10 Ohm at f0 on the input and for twenty times the load capacitance on each output. The bias scheme of designs/cscd.yaml is kept, and the PTAT loop resistor RS is sized from the 10 um NMOS table so that the loop supplies the replica current. The source and drain capacitors are left out, because the phase balance belongs to the optimiser.

The stage stops with a message when f0 is above a third of the fT of M1 at its bias, where the tables' quasi-static capacitances no longer describe the device, when the operating point falls outside the tables, and when the current limit does not cover the fewest fingers.

## Predictions and the prediction check

The predictions are made for the sizing as written. The loop current follows from RS and the 10 um NMOS table, the mirrors and the replica are taken as ideal, and V1, V2 and VIN follow from the M1 current and the kit's resistor values. gm, gmb, gds, the gate and junction capacitances and gamma come from the 6 um table, and the gains at f0 and the integrated output noise come from the small-signal model in src/diabalun_sizer/predict.py. The report prints the paper's kT/C noise expression beside the per-node form with degeneration, and the check uses the per-node form.

`diabalun-sizer check BUILD` simulates the written netlist at tt and holds each prediction to its window.

| Row | Window |
|---|---|
| gm of M1 | 20 percent |
| V1, V2, VIN | 60 mV each |
| gain of each output | 3 dB |
| phase of each output against its prediction | 30 deg |
| RFOUT1 phase against 0 deg, RFOUT2 phase against 180 deg | 30 deg |
| integrated output noise of each output | 35 percent |
| hand stage's gm/ID = 2/Vov against the simulated gm/ID of the hand device | 25 percent |

The hand row simulates one finger at VGS = Vt + Vov and the hand stage's VDS and VSB. It runs only at a Vov of at least 0.2 V, because below about 0.175 V a correct 2/Vov already misses the window and no longer differs from 1/Vov by enough. The planted fault gmid_without_factor_2 (tests/faults/) drops the 2 from 2/Vov, and every `signoff run` shows the check catching it. A row can be held open only by a `brief:prediction-check/NAME/ROW` entry in signoff/pending (the locked pending list admits only brief rows and rows of sign-off's own checks), and the check fails if such a row passes or names no row.

`make prediction-check`, which CI runs, writes the predictions of designs/cscd.yaml on the short tables into build/size-check-committed/ and checks them, then sizes a short form into build/size-check/ and checks that. The committed sizing goes first, because a fault in the hand stage can stop the short-form size before its check (with gm/ID = 1/Vov no multiple of four fingers fits the current limit). It runs one table sweep process, 21 ngspice runs of the sizer (2 for the MIM capacitance, 4 for the resistor lengths, 5 for the passives of the predictions and 10 for the noise budget), 7 for the predictions of designs/cscd.yaml and 5 check runs for each build, and the sizer prints its count.

## Results at 1.2 V

The figures below were printed by `diabalun-sizer size cscd --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml` on the default tables of mos_tt and `diabalun-sizer check build/cscd`, both run on 2026-12-24 at commit da6d965.

| Stage | Figure | Value |
|---|---|---|
| hand | V1, V2, VIN | 0.250, 0.950, 0.904 V |
| hand | Vt at the hand bias | 0.454 V |
| hand | IDS, R1 = R2 | 2.304 mA, 108.5 Ohm |
| table | VGS at gm/ID = 10 per volt | 0.601 V |
| table | fingers of 6 um, IDS | 16, 2.110 mA |
| table | R1 = R2 | 118.5 Ohm (4 units of 2 um x 3.40 um) |
| table | loop current, RS | 21.98 uA, 4151 Ohm |

| Row | Predicted | Simulated | Error |
|---|---|---|---|
| gm of M1 | 21.1 mS | 20.9 mS | +1 percent |
| V1 | 0.250 V | 0.246 V | +4 mV |
| V2 | 0.950 V | 0.954 V | -4 mV |
| VIN | 0.851 V | 0.844 V | +7 mV |
| gain RFOUT1 | -4.83 dB at 1.7 deg | -4.91 dB at 1.7 deg | +0.1 dB |
| gain RFOUT2 | -5.39 dB at 136.3 deg | -4.94 dB at 133.5 deg | -0.5 dB |
| integrated noise RFOUT1 | 166 uV | 227 uV | -27 percent |
| integrated noise RFOUT2 | 255 uV | 290 uV | -12 percent |
| hand gm/ID | 10.0 per volt | 8.49 per volt | +18 percent |

Every prediction is inside its window. The RFOUT2 phase is 46.5 deg from 180 deg, which fails the ideal-phase row, because the table stage sets no source capacitance. This row is held open in signoff/pending until the optimiser balances the phase. The same run put the RFOUT2 noise figure at ss_hot at 11.45 dB, with R2 giving 53 percent and R1 29 percent of the equivalent input noise resistance, so the table-stage design does not meet the 10 dB row either.

The check of the committed sizing (designs/cscd.yaml, `make prediction-check`) passes every prediction row. Both of its outputs lag their ideal phases by 31.5 deg at tt, so both ideal-phase rows miss by 1.5 deg. The phase difference of 179.95 deg meets the specification, and these two rows are held open in signoff/pending.
