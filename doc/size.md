# Sizing the CS/CD balun

`diabalun-sizer size cscd` sizes the common-source/drain balun from the supply, the carrier frequency, the supply-current limit and the load, using the gm/ID tables of `diabalun-sizer lut` (doc/lut.md). It runs in three stages. The hand stage applies the equal-load headroom equations of "Design of Common-Source/Drain Active Balun Using 90nm CMOS Technology" (Eq. 1 to 18) at any VDD. The table stage replaces the square law by the tables at the hand operating point and writes a complete sizing. The optimiser stage then searches width, current, loads and capacitors over the ngspice loop at the corners and crossings, lays out the best few candidates and ranks them on sign-off's extracted netlist.

The sizer is shared by every block. Each block is a package under src/diabalun_sizer/ (cscd/ and diffpair/) that gives its netlist writer, its hand and table stages, its small-signal model and predictions, and its search space. The search loop, the finals and their ranking, the prediction check, the tables and the kit's passives are shared and name no block's devices. `diabalun-sizer size BLOCK` takes the block's package by name, and an unknown name lists the blocks that exist. The differential balun's sizer is described in doc/diffpair.md.

## Running the sizer

Build the tables first (`make lut`), then run

    .venv/bin/diabalun-sizer size cscd --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml

| Option | Default | Meaning |
|---|---|---|
| `--spec` | signoff/cscd.limits.toml | limits file that the sizer judges, with the three flags below applied |
| `--vdd` | 1.2 | nominal supply in V; every condition keeps its share of the limits file's nominal |
| `--f0` | 5.8e9 | carrier frequency in Hz of every ac, noise and p1db run (SI suffixes such as 5.8G are accepted) |
| `--idd-max` | 2.5m | limit in A of every supply-current row |
| `--load` | loads/mixer_rf_pair.yaml | load description, whose equivalent shunt R and C must lie within 1 percent of f0 |
| `--lut` | build/lut | folder of the tables |
| `--vov` | 0.2 | overdrive of the hand stage in V |
| `--no-budget` | off | leaves out the ss_hot noise budget, which takes six noise runs |
| `--candidates` | 300 | the optimiser's budget, a count of candidates; 0 stops after the table stage |
| `--seed` | 1 | seed of the optimiser's sampler |
| `--sampler` | tpe | optuna's TPE sampler, or `random` for random search |
| `--batch` | 8 | candidates asked of the sampler at once; the search depends on it and not on the workers |
| `--workers` | 2 | ngspice runs at once, each on one thread in its own folder (`make` passes the core count) |
| `--finals` | 3 | best candidates that are laid out, extracted and ranked, all at once |
| `--samples` | 40 | mismatch samples of each bench and condition, for the reference's sigmas and for each final |
| `--no-p1db` | off | leaves the p1db bench out of the reference and the finals |
| `--reference` | designs/cscd.yaml | sizing whose layout gives the schematic-to-extracted shifts and the mismatch sigmas |
| `--spread` | designs/cscd_shifts.yaml | the last run's shifts, whose spread between layouts is charged on the schematic stage; it must carry the digest of the judged specification, and `none` charges no spread |
| `--no-local` | off | keeps TPE to the end of the budget even when it stalls |
| `-o` | build/cscd | output folder |

The sizer prints each stage as it runs. The output folder receives these files together, only after every stage has succeeded, so a failed run leaves an earlier result untouched. The sizer's own ngspice runs (resistor and capacitor values, the noise budget) go into a folder beside it (build/cscd_runs).

| File | Contents |
|---|---|
| sizing.yaml | the sizing in the schema of designs/cscd.yaml |
| cscd.spice | the schematic netlist, with M1 and every MOS device written one instance per finger |
| predictions.yaml | the figures that the prediction check holds against ngspice |
| report.md | every stage, the predictions at tt, the ss_hot noise budget, the shifts and the finals after extraction |
| candidates.csv | every candidate of the optimiser with its sampler, knobs, state, score and least row, failed ones included |
| shifts.yaml | the shifts of the reference and of every final's layouts, the record that the next run reads with `--spread` |
| best_score.png | the best feasible score against the candidate count, with the local stage marked |

Note that `make cscd-gds` and `make netlist` lay out build/cscd/sizing.yaml whenever it exists and was sized for the locked specification, and stop when it was sized for another. Delete build/cscd before you sign off the committed design.

## The specification that the sizer judges

The sizer judges the limits file of `--spec` with the flags applied, never the locked file alone. `--f0` sets the frequency of every ac, noise and p1db run. `--vdd` sets the nominal supply, and each condition keeps its supply's share of the limits file's nominal, so the extreme corners and the crossings stay at 0.9 and 1.1 times it and the supply-sensitivity bench runs between those two. `--idd-max` replaces the limit of every supply-current row, the mismatch rows included. report.md begins with the judged table, with the source of each row and condition, and sizing.yaml ends with a `specification` block that records the limits file and its SHA-256, f0, the supply, the current limit, the load and its SHA-256, each condition's supply and the digest of the whole.

The digest is a SHA-256 of the judged table: the limits file, each condition with its supply, every row with its limits, f0 and the load. Flags equal to the locked values give the locked digest. The flags enter through what they change. The reference sizing does not enter, although the plan names it, because the shift record is written to be read by the next run, whose reference is the sizing adopted from this one.

The benches take f0 as a parameter (`.param f0 = 5.8e9` with `.csparam f0`), so sign-off's runs do not change, and each prints the f0 that it ran as `f0_hz`. The sizer writes its run parameters after the bench body, as sign-off does, because ngspice keeps the last `.param` of a name without a warning. A run that prints another f0 than the one asked for, or none, is void.

A load description holds its equivalent at one frequency. The sizer refuses one that lies more than 1 percent from f0 and prints the command that writes one at f0:

    python3 loads/make_load.py loads/mixer_rf_pair.yaml --equivalent-at 2.4e9 --describe build/loads/mixer_rf_pair_2.4GHz.yaml

The generator runs one side of the load under balanced drive at tt and f0 and writes the description again with that equivalent.

Every record that a run reuses is tied to the specification. shifts.yaml carries the digest, and a run at another digest refuses a record unless it is given one of its own specification or `--spread none`. The stored studies of the plan are not built, so no study is keyed yet. `make cscd-gds`, `make netlist` and `make adopt-cscd` take build/cscd/sizing.yaml only when its recorded digest is the locked one (`diabalun-sizer recorded SIZING --locked`), and stop otherwise with the specification that it names. `diabalun-sizer check` reads f0 and the supply from predictions.yaml and runs tt at that supply with the ac and noise benches at that f0.

### A run at another specification

This short run sizes for 2.4 GHz and a 2 mA current limit, with a load written at 2.4 GHz and no spread, because the committed shift record belongs to the locked specification:

    python3 loads/make_load.py loads/mixer_rf_pair.yaml --equivalent-at 2.4e9 --describe build/loads/mixer_rf_pair_2.4GHz.yaml
    PYTHONPATH=src .venv/bin/python -m diabalun_sizer.cli size cscd --f0 2.4e9 --load build/loads/mixer_rf_pair_2.4GHz.yaml \
        --idd-max 2m --spread none --lut build/lut --candidates 40 --finals 1 --workers 8 --no-p1db -o build/cscd-2g4

The load at 2.4 GHz is 4970 Ohm in parallel with 32.48 fF, against 4831 Ohm and 32.47 fF at 5.8 GHz from the same generator. The run took 5 minutes on 8 cores on commit 2eb28fb (1965 ngspice runs), with its specification digest 7476cbd2a93154b6 against the locked 0289f59435c75ceb. Its report begins with the judged table, in which supply_current reads "at most 2 mA" with the source `--idd-max 2m`.

| Figure | Value |
|---|---|
| reference at 2.4 GHz after extraction | least margin -5.33 steps, gain difference 2.87 dB at tt, 2.19 to 2.23 mA at three conditions against 2 mA |
| candidates | 40, 4 feasible, 36 breaking a hard constraint, TPE stalled after 24 |
| final 1 after extraction | least margin -7.88 steps (nf_worse_output at ss_hot, which puts the noise figure about 3.9 dB over the row), 19,913 um2 |
| final 1 over 40 samples | gain difference at tt 0.068 dB at most, RFOUT1 at ss_cold -5.39 dB at least, 1.73 mA at most at ff_hot |
| final 1 with R2 1.33 times larger | 1.93, 1.60 and 2.20 dB of gain difference at tt, ss_hot and ff_cold |

Every feasible candidate and the final stay within 2 mA, and the sizing that was written records the 2.4 GHz specification, so `diabalun-sizer recorded build/cscd-2g4/sizing.yaml --locked` refuses it and the Makefile would not lay it out in build/cscd. The committed core was made for 5.8 GHz, and 40 candidates do not find a sizing that meets the noise figure at 2.4 GHz. tests/test_size.py runs the same kind of size with 4 candidates and one final on the short tables in CI.

## Hand stage

With equal loads the source sits at V1 and the drain at V2 = VDD - V1. M1 stays saturated while V2 - V1 is at least Vov, and the outputs swing about the middle of their ranges when V1 = (VDD - Vov)/4 and V2 = (3 VDD + Vov)/4. The input bias is VIN = V1 + Vt + Vov, the loads are R1 = R2 = V1/IDS, and the square law gives gm/ID = 2/Vov. At 1 V with Vt = 0.4 V and Vov = 0.2 V this is the paper's design (V1 = 0.2 V, V2 = 0.8 V, VIN = 0.8 V, gm/ID = 10 per volt), which tests/test_size.py recovers.

Vt is read from the table at the hand operating point (VDS = V2 - V1, VSB = V1). The drain current is the current limit less a 0.1 mA wiring margin, divided by the supply share of the bias network of designs/cscd.yaml (replica and PTAT loop). The stage stops with a message if V2 - V1 falls below Vov, if VIN would exceed VDD (VDD below Vt + Vov plus the source swing V1), or if the current is zero or negative.

## Table stage

The table stage looks up the VGS at which gm/ID equals 2/Vov at the hand operating point in the table of the chosen finger width (6 um), and the current of one finger there. The finger count is the largest multiple of the R1 segment count whose current stays within the hand stage's current, because the replica resistor RB must be a whole number of R1 units. R1 and R2 are equal and are built from four rppd units each, with the unit length taken from the kit's resistance at tt. The coupling capacitors are sized for 10 Ohm at f0 on the input and for twenty times the load capacitance on each output. The bias scheme of designs/cscd.yaml is kept, and the PTAT loop resistor RS is sized from the 10 um NMOS table so that the loop supplies the replica current. The source and drain capacitors are left out, because the phase balance belongs to the optimiser.

The stage stops with a message when f0 is above a third of the fT of M1 at its bias, where the tables' quasi-static capacitances no longer describe the device, when the operating point falls outside the tables, and when the current limit does not cover the fewest fingers.

## Optimiser stage

The stage starts from the table stage's sizing and keeps its bias scheme (the PTAT loop with the replica) and every part that it does not vary. It varies these knobs:

| Knob | Range |
|---|---|
| M1 finger width | the tables' widths from 2 to 10 um |
| M1 length | 0.13, 0.15 or 0.18 um |
| M1 fingers | 8 to 48, rounded to a multiple of the R1 segments |
| R1 segments | 2, 4 or 8 |
| R2 segments per R1 segment | 0.5 to 4 |
| rppd unit length (R1 and R2) | 1 to 12 um |
| source MIM CS | none below 4 um, up to 20 um square |
| source and drain MOS capacitors per M1 finger | 0 to 1.5 and 0 to 0.25 |
| input and output coupling MIMs | 20 to 45 um and 10 to 40 um square |
| M1 current at tt | 1.0 to 1.8 mA, set through the loop resistor RS from the 10 um table |
| loop output fingers | 2 to 12 |

The drain MIM CD is not a knob. Each candidate is first trimmed by a regula falsi search on the area of CD (at most 40 um square, up to six ac runs at tt) until the two outputs' corrected gains at tt agree within 0.03 dB. CD can only lower RFOUT2, so a candidate whose RFOUT2 is already the lower output keeps no CD.

Three limits of the layout script bound the space, because past them the script refuses the sizing or writes a GDS that fails DRC or LVS. Fingers of 12 um break M5.b beside the source plate and leave the source MOS capacitor off its net, so the widest finger is 10 um. An output MIM of 8 um beside 10 um fingers also leaves that capacitor off its net, so the output MIM is raised to 10 um, the least side of the space. A loop resistor of 170 um no longer fits the amplifier under the decoupling, so RS is clipped to 165 um. A MOS capacitor may have one finger. These edges were found by laying out the committed sizing with 10 um fingers, a 10 um output MIM and one-finger MOS capacitors at each edge and just past it, and tests/test_layout_limits.py keeps a case at and past each edge. Every final is still run through sign-off's DRC and LVS, but not through the project's own layout checks. At the edges of the space lu_b.py passes and the wide-metal check finds an M5.f miss that the kit's deck passes (doc/cscd.md, Layout checks).

### Judging a candidate

Each candidate runs the op, ac and noise benches at all eight conditions on the schematic, that is the locked corners tt, ss_hot and ff_cold and the five crossings of signoff/crossings.toml. A candidate whose run fails at any condition is counted against the budget, reported in the log and in candidates.csv with the bench, the condition and the error, and told to optuna as failed. It is never given a score.

Before the search, the reference sizing is laid out, extracted with `signoff extract` and run on both netlists at every condition. The difference of each base figure (supply current, each output's gain and phase, each output's noise figure) is added to every candidate's schematic figures. The gain difference, the phase difference and the worse noise figure are worked out again from the moved figures, because a shift of the gain difference itself would be wrong where the two gains cross.

A margin is the slack to a binding row, less two allowances, divided by a scale step of the row's unit (0.5 dB, 3 deg or 0.1 mA). The steps only make rows of different units comparable. The score of a candidate is its least margin over every row and condition.

| Allowance | Charged on | Measured from |
|---|---|---|
| mismatch | every candidate and every final | three sigmas of the row's figure, from `--samples` mismatch samples on the reference's extraction |
| shift spread | the schematic stage only | the largest change of the row's shift from the reference's layout to a final's own layout in the last run (`--spread`) |

The sigma of a row is sampled at the row's worst condition on the reference's extraction, and each bench is sampled once at each such condition. Where a bench was sampled at several conditions, the row takes the largest sigma of its figure over them. The finals are judged on their own extraction, so no spread is charged on them, and they keep the reference's three sigmas. The first sizer charged a fixed wiring allowance of 0.5 dB, 3 deg and 0.1 mA on top of the measured shifts, which counted extraction twice (finding 18 of the third review).

Two targets are hard constraints. The gain difference at tt must be at most 0.15 dB, and the supply current with its spread and three sigmas must stay at most 2.5 mA at every condition. A candidate that breaks one is never feasible, and its score is lowered by 10, and by 10 more for each scale step of excess, so that the sampler learns from it.

### Search

The search uses optuna's TPE sampler with a fixed seed, starting from the table stage's sizing. The budget is exactly the number of candidates. They are asked for in batches of `--batch`, run on `--workers` threads and told back in order, so the same seed and batch size repeat the run on any number of cores. An earlier sizer asked one batch per worker, and the same 300-candidate budget then reached -1.05 with 2 workers and -1.57 with 8 (in its old units).

TPE stalls in this space. When its best feasible score has not risen by 0.01 over the last fifth of the budget, once half of the budget and its random start have run, the rest of the budget goes to optuna's CMA-ES sampler. CMA-ES starts from the best feasible candidate with its finger width, length and R1 segment count held, a step of a tenth of each knob's range, and up to one batch of the best feasible candidates with those held knobs told to it as already run. best_score.png plots the best feasible score against the candidate count. `--no-local` keeps TPE to the end.

### Finals

The best three distinct candidates, those that break no hard constraint first, are then run at once, with the workers shared among them. Each final goes through these steps:

1. It is laid out with `make cscd-gds`, checked with `signoff run --only drc,lvs`, extracted with `signoff extract` and run on both netlists at all eight conditions.
2. Its drain MIM is trimmed again with the shifts of its own layout, and the trimmed sizing is laid out, checked, extracted and run again. The p1db bench runs at the three locked corners on the extraction.
3. The trimmed layout runs `--samples` mismatch samples of the ac bench at tt and ss_cold and of the op bench at ff_hot (seeds 1 to 40). The worst sample of each row is held to the row as a margin, and every op sample is held to the supply limit.
4. The trimmed sizing is laid out once more with R2 about 40 percent larger, made by the smaller count of parallel R2 units whose ratio lies nearest 1.4 (7 to 5 on the committed sizing, 8 to 6 for 1.33 times), and the ac bench runs at the locked corners on that extraction. Its gain difference must exceed the 1 dB row at one locked corner at least, so that the planted fault r2_plus_40pct would be caught. A final that lets it pass, or whose R2 run fails, breaks a constraint and is reported with the reason.

The finals are ranked on their extracted figures over the locked corners, the crossings and their own samples, and the first is written as sizing.yaml. The ideal-phase window of the prediction check is reported for each final, but it is not a constraint of the search.

`make size-cscd` runs the full tables with the default budget on every core and copies build/cscd/shifts.yaml over designs/cscd_shifts.yaml, so the next run charges the spread that this one measured, whether or not its sizing is adopted. To adopt a result, read build/cscd/report.md and run `make adopt-cscd`. It copies build/cscd/sizing.yaml over designs/cscd.yaml, writes cells/cscd.spice from it, moves build/cscd to build/cscd-adopted so that the views are built from designs/, and builds the views again. Then run `make signoff`.

## Predictions and the prediction check

The predictions are made for the sizing as written. The loop current follows from RS and the 10 um NMOS table, the mirrors and the replica are taken as ideal, and V1, V2 and VIN follow from the M1 current and the kit's resistor values. gm, gmb, gds, the gate and junction capacitances and gamma come from the 6 um table, and the gains at f0 and the integrated output noise come from the small-signal model in src/diabalun_sizer/cscd/model.py. The report prints the paper's kT/C noise expression beside the per-node form with degeneration, and the check uses the per-node form.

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

The hand row simulates one finger at VGS = Vt + Vov and the hand stage's VDS and VSB. It runs only at a Vov of at least 0.2 V, because below about 0.175 V a correct 2/Vov already misses the window and no longer differs from 1/Vov by enough. The planted fault gmid_without_factor_2 (tests/faults/) drops the 2 from 2/Vov, and every `signoff run` shows the check catching it. A row that misses can be held open only by an `own:prediction-check/NAME/ROW` entry in signoff/pending. The prediction check is one of the project's own checks and is built, so its misses are listed under own rather than brief. The check fails if such a row passes or names no row.

`make prediction-check`, which CI runs, writes the predictions of designs/cscd.yaml on the short tables into build/size-check-committed/ and checks them, then sizes a short form into build/size-check/ and checks that. The committed sizing goes first, because a fault in the hand stage can stop the short-form size before its check (with gm/ID = 1/Vov no multiple of four fingers fits the current limit). The short form runs the optimiser stage with 60 candidates in batches of 8, seed 1, one worker per core and one final without the p1db bench, on the short tables, whose 2, 4, 6 and 10 um fingers are the widths inside the layout limits, as on the full tables. The short form's result moves with the widths it may search. With the 4 um tables added for the differential balun the phase of RFOUT2 lay 29.9 deg from its ideal (CI on commit 2a20b1b, against 32.6 deg before), and with 10 um fingers inside the layout limits the final has 4 um fingers and RFOUT2 lies 39.3 deg from its ideal, with RFOUT1 34.8 deg from its own (make prediction-check on commit ac12361 with the wider space uncommitted). Both outputs lag alike, so the phase difference of 175.5 deg is met. It reads the committed shift record, so its result follows the last full run. `make prediction-check` took 8 minutes on 8 cores (2026-12-25, after commit f57fd41, 2782 ngspice runs in the short form), twice its time before the servo, because every candidate and the final now run the line bench and the R2 run too. The planted fault gmid_without_factor_2 runs `make prediction-check-committed`, the first half alone, which takes about 4 seconds.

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

Every prediction is inside its window. The RFOUT2 phase is 46.5 deg from 180 deg, which fails the ideal-phase row, because the table stage sets no source capacitance. The same run put the RFOUT2 noise figure at ss_hot at 11.45 dB, with R2 giving 53 percent and R1 29 percent of the equivalent input noise resistance, so the table-stage design does not meet the 10 dB row either. Both were run with `--candidates 0`, which stops after the table stage.

### Optimiser stage

`make size-cscd` on commit 4067c4e (2026-12-24, 8 cores, about 16 minutes from 23:31 to 23:47 with the tables built first, 9542 ngspice runs) ran the 300 candidates of the default budget with seed 1 and batches of 8 from that table-stage design, with designs/cscd.yaml as the reference. The spread it charged came from the record then committed in designs/cscd_shifts.yaml, written by a short-form run (60 candidates on the short tables, one final, `--spread none`) made on commit b6862ad with this stage's change uncommitted. Its one final had 6 um fingers against the reference's 2 um, so the spreads were large (0.65 dB of gain difference, 0.56 dB of RFOUT2 gain, 0.80 deg of phase difference, 0.22 dB of noise figure and 0.016 mA).

263 candidates were feasible, 37 broke a hard constraint and none failed to run. The first feasible one was candidate 5. TPE stalled after 272 candidates at a best score of -1.09 (candidate 210), and the CMA-ES stage raised it to -0.80 (candidate 292) within the 28 candidates left. The mismatch sigmas on the reference's extraction (40 samples, seeds 1 to 40) were these.

| Row | Worst condition of the reference | Sigma | Sampled at | Three sigmas |
|---|---|---|---|---|
| gain_difference | ff_hot_low | 0.014 dB | ss_cold | 0.041 dB |
| phase_difference | ss_cold | 0.33 deg | ss_cold | 0.98 deg |
| gain_rfout1 | ss_cold | 0.112 dB | ss_cold | 0.335 dB |
| gain_rfout2 | ss_cold | 0.102 dB | ss_cold | 0.305 dB |
| nf_worse_output | ss_hot_bcs | 0.019 dB | ss_hot_bcs | 0.057 dB |
| supply_current | ff_hot | 0.035 mA | ff_hot | 0.105 mA |

The sigma of RFOUT1's gain at ss_cold agrees with the review draw of 300 samples with another seed (0.107 dB), and tests/test_optimize.py holds the sizer's sigma against the spread that `signoff sim` prints for the same samples. The finals after extraction compare with the reference as follows, in steps of 0.5 dB, 3 deg and 0.1 mA after three sigmas, over all eight conditions and each final's own 40 samples.

| Layout | Candidate | Area (um2) | Least margin | Locked corners only | RFOUT1 gain at ss_cold, least of 40 samples (dB) | Supply current at ff_hot, greatest of 40 samples (mA) | Gain difference with R2 larger, tt / ss_hot / ff_cold (dB) |
|---|---|---|---|---|---|---|---|
| reference (designs/cscd.yaml) | | 18,689 | -0.72 (gain_rfout1 at ss_cold) | +0.17 (gain_rfout1 at ss_hot) | | | |
| final 1 | 292 | 22,028 | -0.36 (nf_worse_output at ss_hot_bcs) | +0.38 | -9.081 | 2.407 | 1.01 / 1.06 / 0.93 (R2 1.33 times larger, 8 to 6 units) |
| final 2 | 210 | 21,854 | -1.18 (phase_difference, 40 samples at ss_cold) | -0.33 | -9.134 | 2.173 | 0.90 / 0.84 / 0.98 |
| final 3 | 253 | 23,886 | -1.07 (phase_difference, 40 samples at ss_cold) | -0.31 | -8.842 | 2.199 | 0.93 / 0.89 / 0.99 |

No final meets every row at all eight conditions with three sigmas kept, so none was adopted, and designs/cscd.yaml stays the committed sizing. Final 1 (36 fingers of 2 um, R1 4 units and R2 8 units of 4.91 um) moves RFOUT1's nominal gain at ss_cold from -9.02 to -8.70 dB and draws 2.34 mA at ff_hot, but its noise figure at ss_hot_bcs rises to 10.12 dB. Finals 2 and 3 miss the noise figure there too (10.29 and 10.26 dB) and the phase difference at ss_cold (192.3 and 192.1 deg). Their phase moved by 2 to 3 deg more through extraction than the record of the short-form run had charged, and the record that this run wrote carries that larger spread (2.6 deg of phase difference, 0.22 dB of gain difference) into the next run. This is the window between the gain floor at ss_cold and the current ceiling at ff_hot that the loop's supply dependence closes (doc/bias_study.md). Finals 2 and 3 also let the planted fault r2_plus_40pct pass, with 0.98 and 0.995 dB at most against the 1 dB row, and final 1 catches it only with an R2 1.33 times larger.

#### Run with the servo bias

`make size-cscd` on commit 6338fd6 (2026-12-25, 8 cores, 46 minutes, 12276 ngspice runs) sized the core around the servo bias, with the servo on the previous core (designs/cscd.yaml of commit 29beec6) as the reference and the record above as the spread. Every candidate now also runs the line bench at the eight conditions and the ac bench at tt with R2 about 40 percent larger, and two more hard constraints hold. M1's current must move by at most 3 percent from 1.08 to 1.32 V at every condition, and the R2 run must exceed the gain-difference row by 0.1 dB at tt, where the balance is held within 0.15 dB, so the planted fault is caught by the design's own balance.

180 candidates were feasible and 120 broke a hard constraint (142 of them moved M1's current by more than 3 percent somewhere, 57 let the R2 fault pass, some broke several). The first feasible one was candidate 35. TPE stalled after 248 candidates at -0.20 (candidate 183), and CMA-ES reached -0.17 (candidate 275). The reference itself scored +0.05 after extraction, but it broke the supply-sensitivity constraint (3.03 percent at ss_hot_bcs after extraction) and its R2 fault passes (0.70 to 0.74 dB by finding 21).

| Layout | Candidate | Area (um2) | Least margin | Locked corners only | RFOUT1 gain at ss_cold, least of 40 samples (dB) | Supply current at ff_hot, greatest of 40 samples (mA) | Gain difference with R2 larger, tt / ss_hot / ff_cold (dB) |
|---|---|---|---|---|---|---|---|
| reference | | 18,897 | +0.05 (gain_rfout1 at ss_cold), supply sensitivity broken | +1.22 | | | |
| final 1 | 275 | 25,406 | -0.25 (nf_worse_output at ff_hot_low) | +0.30 | -8.779 | 2.237 | R2 layout failed LVS |
| final 2 | 183 | 27,002 | -0.29 (nf_worse_output at ff_hot_low) | +0.37 | -8.835 | 2.280 | R2 layout failed LVS |
| final 3 | 191 | 26,711 | -0.13 (nf_worse_output at ff_hot_low) | +0.59 | -8.961 | 2.295 | 1.13 / 1.11 / 1.04 (19 to 14 units, 1.36 times) |

Final 3 was adopted, because its least margin after extraction beats the -0.72 of the sizing committed before. It has 48 fingers of 2 um at L = 0.15 um, R1 of 8 and R2 of 19 units of 11.6 um. Its margin of -0.13 steps is the three-sigma allowance of the noise figure at ff_hot_low, where the nominal figure after extraction is 10.01 dB (doc/crossings.md), and every other row holds at the corners, the crossings and over the samples. The layouts of finals 1 and 2 with R2 larger (13 and 14 units with R1 8) failed LVS, because the generator joined the sense resistor's two ends for those sizings, so their R2 runs are reported as failed. The finals grew to 25,000 to 27,000 um2, because the optimiser does not weigh area, so the 20,000 um2 stretch row is missed.

An earlier sizer, at commits 69de2d1 and 330427e, judged ac and noise at the locked corners only and charged a fixed wiring allowance on top of the shifts. Its adopted sizing, the reference above, missed RFOUT1's gain at ss_cold by 0.02 dB, which that sizer never saw. The second trim of CD on each final's own shifts dates from the run at 69de2d1, whose finals lost 0.44 dB more on RFOUT2 than on RFOUT1 through extraction at tt against 0.13 dB on the layout they were corrected with.

### Optimiser against random search

`scripts/optimiser_benchmark.py` runs the sizer twice with the same count and seed, once with the TPE sampler and once with random search, each without finals and with the shifts of the layout of designs/cscd.yaml. It was run with 60 candidates and seed 1 on 2026-12-24 at commit 9e14dd4, after the adoption, so its shifts are those of the adopted layout.

| Search | Candidates | Feasible | Failed | First feasible | Best margin | Least row of the best |
|---|---|---|---|---|---|---|
| TPE | 60 | 31 | 0 | 5 | -2.37 (candidate 52) | phase_difference at ss_hot |
| random | 60 | 14 | 0 | 5 | -2.69 (candidate 49) | nf_worse_output at ss_hot |

TPE draws its first 20 candidates at random from the same seed, so both searches reach their first feasible candidate at the same count. After that TPE finds more than twice as many feasible candidates and a better best margin, but at 60 candidates the lead is 0.32 wiring allowances. These scores are in the first sizer's units (locked corners only, wiring allowance charged) and cannot be compared with the run above. Random search was not run to 300 candidates, and the benchmark was not run again with the eight conditions.

The check of the committed sizing (designs/cscd.yaml, `make prediction-check` after commit f57fd41) passes every prediction row but two kinds. Its outputs lag their ideal phases by 32.6 and 32.1 deg at tt, so both ideal-phase rows miss, while the phase difference of 179.5 deg on the schematic and 182.1 to 186.2 deg after extraction meets the specification. RFOUT1's integrated output noise is 164 uV against 90 uV predicted, 45 percent off, because the servo bias adds noise between about 3 and 100 MHz that the per-node form leaves out (doc/bias_study.md). These three rows are held open in signoff/pending.
