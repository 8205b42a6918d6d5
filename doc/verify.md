# Verify

`diabalun-sizer verify` runs the project's benches on the schematic netlist of a sized design, at the corners you ask for and under mismatch, before the design is laid out. Every run goes through `signoff sim`, and the met or missed status of each row is sign-off's own, read from the table that `signoff sim` leaves. Verify judges no row itself, and its report is not a sign-off, which runs on the extracted netlist.

## Running it

Give it the build folder of a `size` run, or a sizing file:

    diabalun-sizer verify build/cscd --corners tt,ss,ff --mc 40 --seed 7
    diabalun-sizer verify designs/cscd.yaml --corners tt,ss,ff --mc 40 --seed 7 --lut build/lut/short -o build/verify-cscd

A build folder must hold sizing.yaml, predictions.yaml and the block's netlist, as `size` writes them, and is verified in place. For a sizing file, verify first writes its netlist and predictions into the `-o` folder (build/verify-NAME by default) from the tables in `--lut`. The block is the one that the sizing's `cell` names, so the same command serves the CS/CD balun and the differential balun.

| Option | Meaning |
|---|---|
| `--corners` | comma-separated corners: tt, ss and ff name the locked tt, ss_hot and ff_cold, a locked corner or a crossing may be given by its own name, and `crossings` adds the block's five crossings (signoff/crossings.toml or signoff/diffpair-crossings.toml) |
| `--mc N` | mismatch samples of each sampled run; 0 runs none, and 1 is refused because a sigma needs two |
| `--seed S` | the draw of samples, passed to `signoff sim --seed` |
| `--no-p1db` | leaves out the p1db bench, the slowest one |
| `--jobs J` | `signoff sim` runs at once, each on one core (3 by default) |

A sizing that records another supply or f0 than its block's locked limits is refused, because every row is held to those limits.

## What it runs

Verify writes a configuration into BUILD/verify/verify.toml. It includes the block's locked limits, takes the op, ac, noise and p1db benches and the project rows of the block's sign-off configuration, adds the device and sweep benches, and points the schematic at BUILD's netlist. Each binding row of the op, ac and noise benches that has no sampled row with the same limits gets a sampled twin, named ROW_samples, so that sign-off holds every sample to the row's own limits.

| Run | Benches | Corner | Samples |
|---|---|---|---|
| CORNER | op, ac, noise, p1db, device, sweep | each requested corner | none |
| CORNER-ac-samples | ac | each requested corner | N |
| ss_hot-noise-samples | noise | ss_hot | N |
| PEAK-op-samples | op | the requested corner with the highest nominal supply current | N |

Each run has its own folder, BUILD/verify/signoff/RUN, given to `signoff sim` as `--out`. Because `signoff sim` empties its `--out` folder, sign-off's own build/signoff/ is never named, and `make verify-ci` fails if verify changes a report.json there. The prediction check runs at tt on the same netlist, with its runs in BUILD/verify/check_runs. Progress is printed as each run starts and ends.

The device bench (benches/device.sp, and benches/diffpair/device.sp for the differential balun) prints the operating point of the first finger of each amplifying device: M1 of the CS/CD balun, and M1, M2 and the tail M3 of the differential balun. The sweep bench (benches/sweep.sp) runs the ac bench's circuit from 1 to 12 GHz in 100 MHz steps, so that 5.8 GHz is a point of the grid.

## Reading the report

Verify writes three outputs into BUILD together, after every run has finished. An earlier report is removed first, so a verify that fails leaves none behind. The run folders stay in BUILD/verify for diagnosis.

| Output | Contents |
|---|---|
| verify.md | each row at each corner with its limit, value and sign-off's status, the mismatch mean, sigma, least and greatest of every sampled row at each corner, the device table, the sweep at f0 against the ac bench, the prediction check and the runs |
| verify.csv | one line per row, corner and statistic (nominal, mean, sigma, least, greatest), with the unit, limit and status |
| plots/sweep_CORNER.png | gain and phase of both outputs from 1 to 12 GHz, with f0 marked |
| plots/samples_CORNER.png | histograms of the gain and phase difference over the samples |

A value marked (*) lies at a corner that the specification does not hold the row to, for example a mismatch row of the typical corner run at ss_hot. Its status is still sign-off's, and is shown for information. Sigma is the sample standard deviation (n - 1). Verify exits 0 once the report is written, whatever the rows' status, and 1 when it cannot finish.

Verify computes only the statistics, the device totals and the sweep's figures itself. The sweep's gain and phase of each output at f0 must agree with the ac bench's own run at the same corner within 0.01 dB and 0.1 deg, or verify fails. The tests hold the statistics to a list worked by hand (the sigma of 1, 2, 3 and 4 is 1.2910) and to the sigma that `signoff sim` prints over the same 40 samples, the device totals to a hand calculation, and the sweep check to cases just past each window and with the outputs swapped.

## The committed CS/CD sizing

These figures come from `diabalun-sizer verify designs/cscd.yaml --corners tt,ss,ff --mc 40 --seed 7 --lut build/lut/short -o build/verify-cscd` on commit d45cb89 (eight runs and the prediction check in 2 min 53 s, three runs at once). Every binding row is met on the schematic at the three locked corners and over the samples.

| Row | tt | ss_hot | ff_cold |
|---|---|---|---|
| gain difference (dB) | 0.291 | 0.490 | 0.112 |
| phase difference (deg) | 179.52 | 182.48 | 177.55 |
| RFOUT1 gain (dB) | -7.408 | -7.489 | -7.428 |
| RFOUT2 gain (dB) | -7.117 | -6.999 | -7.540 |
| noise figure, worse output (dB) | 8.910 | 9.283 | 8.373 |
| input P1dB (dBm) | -7.89 | -7.78 | -8.57 |
| supply current (mA) | 1.602 | 1.696 | 1.426 |

input_p1db is measured 1.7 to 3.4 ns into a tone, before the bias servo responds. Under a continuous tone the servo lowers M1's gate, and the block compresses 1 dB at a lower input power than this figure.

| Sampled row, 40 samples | Corner | Mean | Sigma | Least | Greatest |
|---|---|---|---|---|---|
| gain difference (dB) | tt | 0.301 | 0.0168 | 0.267 | 0.339 |
| phase difference (deg) | tt | 179.59 | 0.262 | 179.12 | 180.34 |
| supply current (mA) | ss_hot | 1.692 | 0.0284 | 1.607 | 1.745 |
| noise figure, worse output (dB) | ss_hot | 9.286 | 0.0408 | 9.221 | 9.409 |

The stretch row gain_difference_mc (0.3 dB) is missed on the schematic at tt by 20 of the 40 samples, up to 0.339 dB, because the schematic's nominal gain difference of 0.291 dB already sits at the limit. It is a stretch row and gates nothing, and sign-off holds it on the extracted netlist. The new project row phase_difference_mc is met with 179.12 to 180.34 deg.

M1 carries 1.49 mA in 48 fingers at tt with a gm/ID of 10.6 per volt and 0.63 V of VDS above VDSAT. At ss_hot the margin falls to 0.42 V.

## The differential balun

`make verify-ci` runs `diabalun-sizer verify designs/diffpair.yaml --corners tt,ss,ff --mc 10 --seed 1 --no-p1db --lut build/lut/short -o build/verify-diffpair-ci`. Run on commit d45cb89, it shows the noise figure missed at ss_hot (10.37 dB, and 10.33 to 10.49 dB over 10 samples), as recorded in signoff/pending, and every other binding row met. The device table shows what the rows do not: M2 (RFOUT1's side) has a VDS of 0.199 V against a VDSAT of 0.145 V at tt and 0.093 V against 0.155 V at ss_hot, so it leaves saturation at ss_hot, and the tail M3 sits 22 to 34 mV below its VDSAT at all three corners. The differential balun's next sizing should hold each device's VDS above its VDSAT at every corner.
