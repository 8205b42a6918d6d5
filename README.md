# diabalun-sizer

diabalun-sizer sizes, simulates, lays out and signs off an active balun for a 5.8 GHz receiver on the IHP SG13G2 process (1.2 V thin-oxide devices). The balun sits between a single-ended LNA and a double-balanced mixer. The first block is the common-source/drain (CS/CD) balun: one NMOS whose source output (RFOUT1) is in phase with RFIN and whose drain output (RFOUT2) is inverted, with rppd loads, cap_cmim coupling, a source capacitor that balances phase at 5.8 GHz, supply decoupling, and a servo bias that holds M1's source at a reference set by a cascoded PTAT loop with a start-up branch. Its design note is doc/cscd.md and its specification is signoff/cscd.limits.toml. The second block is the three-transistor differential balun, sized by the same tool and held to its specification (signoff/diffpair.limits.toml) on the schematic, because it has no layout yet. Its design note is doc/diffpair.md.

## Getting started

You need a Debian machine with ngspice, KLayout, Magic, Netgen, Python 3.11 or newer, the process kits under `PDK_ROOT` (ihp-sg13g2) and the sign-off command `signoff` on your PATH. The project cannot be signed off without `signoff`.

Run the main job (build the committed design and sign it off) with

    make signoff

and run the tests, build every netlist and layout from source, sign off and print the open items with

    make check

Both commands create the virtual environment in `.venv` and install the package on first use. `make check` is what CI runs, through `.ci/run`.

Only a last sign-off line of `SIGNOFF PASS` means the block is signed off. `SIGNOFF OPEN` means every failing item is listed in signoff/pending, and the block is not signed off. `make signoff` runs signoff/cscd.toml and then signoff/diffpair.toml, and the differential balun stays OPEN while it has no layout.

## Layout of the repository

| Path | Contents |
|---|---|
| src/diabalun_sizer/ | the package and its command `diabalun-sizer`: shared machinery (kit, spice, lut, limits, search, check, circuits, report) and one package for each block (cscd/, diffpair/) with its hand equations, model, netlist writer and search space |
| designs/ | committed sizings (designs/cscd.yaml, designs/diffpair.yaml) and the shift record of the last CS/CD size run (designs/cscd_shifts.yaml) |
| cells/ | schematic netlists generated from the sizings |
| lef/, symbols/ | the block's LEF abstract and xschem symbol, both generated |
| loads/ | the mixer RF-pair load description and its generator |
| benches/ | ngspice testbenches used by sign-off and by the tests; benches/diffpair/ holds the differential balun's, generated from the CS/CD benches by its make_benches.py |
| layout/ | KLayout scripts |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design notes and the design review table |
| tests/ | unit and bench tests, with their own inputs in tests/cases/ and files from sign-off and other tools in tests/fixtures/ |

## Commands

| Command | Does |
|---|---|
| `diabalun-sizer netlist designs/cscd.yaml` | writes cells/cscd.spice from a sizing |
| `diabalun-sizer symbol cscd` | writes the xschem symbol symbols/cscd.sym from the block's ports: the input on the left, the outputs on the right, VDD on top and VSS below |
| `diabalun-sizer lut sg13_lv_nmos --corners mos_tt,mos_ss,mos_ff` | writes the gm/ID tables of the NMOS for each corner and finger width into build/lut/ (doc/lut.md) |
| `make lut-short` | writes the coarse mos_tt tables with 1, 2, 6 and 10 um fingers into build/lut/short/ |
| `make lut-plots` | builds the tables and draws the plots of doc/lut.md |
| `diabalun-sizer size cscd --vdd 1.2 --f0 5.8e9 --idd-max 2.5m --load loads/mixer_rf_pair.yaml` | sizes the CS/CD balun from the tables into build/cscd/ (doc/size.md) |
| `diabalun-sizer recorded build/cscd/sizing.yaml --locked` | prints the specification that a sizing was sized for, and fails unless it is the locked one |
| `python3 loads/make_load.py loads/mixer_rf_pair.yaml --equivalent-at F0 --describe FILE` | writes the load description with its equivalent shunt R and C at F0, which a size at that f0 needs |
| `make size-cscd` | runs the sizer on the full tables with the optimiser's default budget of 300 candidates on every core into build/cscd/ and copies its shift record to designs/cscd_shifts.yaml (about 16 minutes on 8 cores on commit 4067c4e; not run in CI) |
| `diabalun-sizer size diffpair --vdd 1.2 --f0 5.8e9 --idd-max 2.5m` | sizes the differential balun into build/diffpair/ (doc/diffpair.md) |
| `make size-diffpair` | runs that sizer on the full tables with 300 candidates on every core (not run in CI) |
| `make adopt-diffpair` | copies build/diffpair/sizing.yaml over designs/diffpair.yaml and writes cells/diffpair.spice from it |
| `make diffpair-check` | checks the predictions of designs/diffpair.yaml, sizes a short form (60 candidates, one final) into build/size-check-diffpair/ and checks it |
| `make adopt-cscd` | copies build/cscd/sizing.yaml over designs/cscd.yaml, writes cells/cscd.spice from it and rebuilds the views |
| `diabalun-sizer check build/cscd` | simulates the sizer's predictions at tt and holds them to their windows |
| `diabalun-sizer verify build/cscd --corners tt,ss,ff --mc 40 --seed 7` | runs the benches of a sized design (a size build folder or a sizing file) on its schematic through `signoff sim` at the corners and under mismatch, with the prediction check, into BUILD/verify.md, verify.csv and plots/ (doc/verify.md) |
| `make prediction-check-committed` | writes the predictions of designs/cscd.yaml on the short tables into build/size-check-committed/ and checks them |
| `make prediction-check` | runs `make prediction-check-committed`, then sizes a short form (60 candidates in batches of 8, one final, one worker per core) into build/size-check/ and checks it |
| `.venv/bin/python scripts/optimiser_benchmark.py` | runs the optimiser and random search with the same count and seed and prints their table (not run in CI) |
| `make netlist load cscd-gds` | builds the schematic, load and layout views into build/ |
| `make lef` | lays out the block and writes its LEF abstract into build/lef/cscd.lef with layout/lef.py (pins on their labelled metal, every other metal as an obstruction); sign-off checks the committed lef/cscd.lef and holds it equal to this one. `make views` runs it |
| `make datasheet` | writes build/doc/cscd_datasheet.md from the report.json, values.csv and table.md of `signoff run signoff/cscd.toml` in build/signoff/cscd/, with the plots of `make verify-ci` beside it, and refuses any figure that was not simulated on the extracted netlist (part of `make check`); doc/cscd_datasheet.md is one written the same way with `--crossings` from a run of signoff/crossings.toml |
| `make layout-checks` | runs the project's guard-ring, LU.b and wide-metal spacing checks of layout/checks/ on every GDS in build/gds/ |
| `make kpex` | installs klayout-pex 0.6.12 into ~/.cache/diabalun-sizer/kpex-venv from the system's Python (3.12 or newer) and extracts build/gds/cscd.gds with it into build/kpex/ (cscd.spice with the MIM capacitors as devices, on the schematic's nets) |
| `make kpex-compare` | holds each RF net's wiring capacitance in build/kpex/cscd.spice against sign-off's Magic extraction in build/signoff/cscd/, after `signoff run signoff/cscd.toml` |
| `make kpex-signoff` | runs the spec group of signoff/cscd-kpex.toml on build/kpex/cscd.spice and writes every item on both extractions into build/kpex/rows.md |
| `make test` | runs the unit and bench tests as four pytest processes at once and prints their logs (build/tests/) when all have ended |
| `make veriloga-check` | compiles veriloga/cscd.va with OpenVAF and runs the ac and noise benches on it and on the extracted netlist at tt from 1 to 10 GHz, and fails when they differ at 5.8 GHz by more than 0.5 dB, 3 deg or 0.5 dB of noise figure (about a minute; part of `make check`) |
| `make veriloga-fit` | refits veriloga/cscd.va to the extracted netlist and rewrites it with its test reference (about two minutes; not run in CI) |
| `make pending` | prints the open items |
| `make crossings` | runs the op, ac, noise, zin and line benches on the extracted netlist at the five crossings, and the mismatch rows of signoff/crossings.toml at the crossings they name, and writes doc/crossings.md, then runs the op, ac and noise benches of the differential balun on its schematic at the same crossings into doc/diffpair_crossings.md (minutes; not run in CI) |
| `make bias-study` | characterises each bias candidate in designs/study/ on the schematic at the corners and crossings (bias point, gains, noise, supply sensitivity and start-up), with mismatch spreads and the noise budget, into build/study/ (not run in CI) |

`make cscd-gds` lays out build/cscd/sizing.yaml when that file exists and was sized for the locked specification, stops when it was sized for another, and lays out designs/cscd.yaml otherwise. It prints the file and its SHA-256. The schematic for sign-off is built from the same file, while the committed cells/cscd.spice is compared with it, so a sizing that has not been adopted into designs/ never signs off.

IHP ngspice runs need `PDK=ihp-sg13g2` and the kit's .spiceinit. The package sets both for its own runs.
