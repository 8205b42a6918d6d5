# gm/ID tables

The `lut` command characterises the thin-oxide NMOS of SG13G2 at the process corners you ask for and stores gm/ID tables that you can read from the sizer, from your own scripts or from pygmid. For each corner, one ngspice process loads the corner's models once and holds a single-finger device at every length and finger width of the grid. It runs one dc sweep per source-bulk voltage, with VDS as the inner and VGS as the outer sweep, and saves the PSP operating-point values of every device. Corners run in parallel, one thread each, and every ngspice run is single-threaded. No table is written unless every corner succeeds.

## Building the tables

Build the three main corners into build/lut with

    .venv/bin/diabalun-sizer lut sg13_lv_nmos --corners mos_tt,mos_ss,mos_ff

or with `make lut`, which runs the same command. The build took 8.3 s wall on an 8-CPU machine (commit 908a4bf, 2026-12-24).

| Option | Default | Meaning |
|---|---|---|
| device | required | the device to characterise, sg13_lv_nmos (the only one supported) |
| `--corners` | mos_tt | comma-separated sections of cornerMOSlv.lib |
| `--temp` | 27 | temperature in C |
| `--grid` | default | `default` or `short` (see below) |
| `--widths` | the grid's | comma-separated finger widths in um, in place of the grid's |
| `--output` | build/lut | folder for the tables |
| `--jobs` | the number of corners, at most the CPU count | corners run at once |
| `--kit` | ihp-sg13g2 | the process kit, which must be ihp-sg13g2 |

The corners are the process sections of cornerMOSlv.lib in the installed kit, leaving out the `_mismatch` and `_stat` sections. With the kit under `PDK_ROOT` these are mos_tt, mos_ss, mos_ff, mos_sf and mos_fs. A corner that the library does not hold is rejected with the list of sections.

| Grid | L (um) | VGS and VDS | VSB | Finger widths (um) | Device biases per corner |
|---|---|---|---|---|---|
| default | 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 2.0 | 0 to 1.2 V in 25 mV steps | 0 to 0.6 V in 0.1 V steps | 1, 2, 4, 6, 10 | 756,315 |
| short | 0.13, 0.18, 0.25, 0.5, 1.0 | 0 to 1.2 V in 50 mV steps | 0 to 0.6 V in 0.1 V steps | 1, 2, 4, 6, 10 | 109,375 |

One table is written per corner and finger width, named `<device>_<corner>_w<width>.pkl` (for example build/lut/sg13_lv_nmos_mos_tt_w6.pkl). A decimal point in the width is written as `p`, so a 0.5 um finger gives `w0p5`. A table of the default grid is about 13.3 MB. The deck and log of each corner are kept in `runs/<corner>/` under the output folder, and the raw files are deleted once they have been read.

Each table is a pickled dictionary in the layout of the pygmid starter kit. The arrays have the shape (L, VGS, VDS, VSB), which is (9, 49, 49, 7) on the default grid. CJS and CJD are not part of the starter-kit layout, and pygmid ignores them.

| Key | Contents | Unit |
|---|---|---|
| L | lengths | um |
| VGS, VDS, VSB | bias axes | V |
| ID | drain current | A |
| GM, GMB, GDS | transconductance, body transconductance, output conductance | S |
| CGG | gate capacitance, PSP cgg plus both overlaps (cgsol, cgdol) | F |
| CGS | cgs plus cgsol | F |
| CGD | cgd plus cgdol | F |
| CJS, CJD | source and drain junction capacitance (PSP cjs, cjd) | F |
| VT | threshold voltage (PSP vth) | V |
| STH | drain current noise density (PSP sid) | A^2/Hz |
| W | finger width | um |
| NFING | number of fingers, always 1 | |
| TEMP | temperature | K |
| CORNER, DEVICE, GRID | section of cornerMOSlv.lib, device and grid name | |
| INFO | device, corner, kit, temperature, units and the command that wrote the table | |

## Reading the tables

Open the tables of one corner through `lut.Library`, which picks the file of a finger width, or open one file with `lut.Table.load(path)`. `table.at(key, l, vgs, vds, vsb=0)` returns a table quantity or one of the derived figures below at one bias. `table.vgs_for_gmid(gmid, l, vds, vsb)` returns the VGS at which gm/ID equals `gmid`, and `table.by_gmid(key, gmid, l, vds, vsb)` looks a figure up at that VGS.

```python
from diabalun_sizer import lut

nmos = lut.Library("build/lut", "sg13_lv_nmos", "mos_tt").table(6)
nmos.at("GM_ID", 0.13, 0.5, 0.6)        # 13.58 1/V
nmos.vgs_for_gmid(15, 0.13, 0.6)        # 0.476 V
nmos.by_gmid("ID_W", 15, 0.13, 0.6)     # 6.13e-06 A/um
nmos.by_gmid("FT", 15, 0.13, 0.6)       # 9.90e+09 Hz
```

The values in the comments are from the tables of the build above.

| Derived key | Definition | Unit |
|---|---|---|
| GM_ID | GM / ID | 1/V |
| ID_W | ID / W | A/um |
| FT | GM / (2 pi CGG) | Hz |
| GM_GDS | GM / GDS | |
| GMB_GM | GMB / GM | |
| GAMMA | STH / (4 k TEMP GM) | |

pygmid's `Lookup` opens the same file:

```python
from pygmid import Lookup

nmos = Lookup("build/lut/sg13_lv_nmos_mos_tt_w6.pkl")
nmos.look_up("ID_W", GM_ID=15, L=0.13, VDS=0.6)     # 6.127e-06 A/um
```

pygmid interpolates in its own way, so its figures differ slightly from those of `lut.Table` (6.127 against 6.130 uA/um in this example), and its own rules apply outside the grid. Note that pygmid unpickles the file without restriction, so open only tables that you built. `lut.Table.load` accepts nothing but numpy arrays and plain values.

## Interpolation and limits

`lut.Table` interpolates linearly between the grid points of all four axes. ID, GM, GMB, GDS and STH are interpolated on their logarithms wherever the surrounding points are positive, because they change exponentially with VGS in weak inversion, and along L they are interpolated in 1/L. Between grid lengths this matters: at L = 0.16 um in moderate inversion, ID interpolated in L was 2.3 to 2.8 percent low against an operating point, and in 1/L it is 1.0 to 1.2 percent low (tests/test_lut_checks.py, 2026-12-24). Capacitances and VT are interpolated linearly in L. On the mos_tt table of 6 um fingers above, linear interpolation of ID midway between two 25 mV points at L = 0.13 um and VDS = 0.6 V is 6.1 percent higher than logarithmic interpolation, where gm/ID is about 28 1/V. Pass `linear=True` to `at` if you need plain linear values.

A look-up never extrapolates. It raises `LutError` when:

- a length or voltage is outside its axis (beyond a tolerance of 1e-9),
- the gm/ID asked for is above the largest reached at that length, VDS and VSB, or below the value at VGS = 1.2 V,
- no table exists for the finger width,
- the denominator of a derived figure is zero or negative at that bias,
- the file is missing, is not a table or holds anything but numpy arrays and plain values.

`vgs_for_gmid` and `by_gmid` search only the strong-inversion side of the gm/ID peak. The VGS axis starts at 0 V, so the peak of a long device at mos_ff lies at the first grid point (L = 2.0 um, VDS = 0.6 V, 31.7 1/V at VGS = 0). For these devices the largest gm/ID that you can look up is set by the grid, not by the device.

## Finger width

Current density and threshold voltage depend on the finger width, so each finger width has a table of its own, and a width is never scaled from another table. On the mos_tt tables of the build above, at L = 0.13 um, VGS = 0.5 V and VDS = 0.7 V, ID/W of a 2 um finger is 6.87 uA/um against 9.26 uA/um for a 6 um finger, which is 26 percent lower, and VT is 0.450 V against 0.430 V. The difference remains at equal gm/ID (5.62 against 6.12 uA/um at 15 1/V). Build the width you lay out with `--widths` if the grid does not hold it. The tables hold one finger (NFING = 1). Scale them by the finger count for a device that is netlisted as repeated single-finger instances, which is how the sizer writes M1. Do not scale the capacitances for an instance with ng above 1. The kit divides the outer fringe capacitance by ng (cfrw = 2e-16/ng in sg13g2_moslv_parm.lib), so four table fingers give a CGG 21 to 31 percent above that of one ng = 4 instance at the biases of tests/test_lut_checks.py, while ID and GM agree within 1.2 percent. That test is kept as a listed miss.

## Plots

The three figures show sg13_lv_nmos with 6 um fingers at VDS = 0.6 V, VSB = 0 and 27 C, one curve per length and one panel per corner. Each curve runs over the VGS grid points from the gm/ID peak up to VGS = 1.2 V. They were drawn by `make lut-plots`, which builds the three corners with the command above and then runs `doc/lut/plot_lut.py build/lut`. The run that made them was on 2026-12-24 on a working tree at commit 908a4bf that held doc/lut/plot_lut.py before it was committed. The PNG text of each file names the script and the tables it read.

![Current density against gm/ID](lut/current_density.png)

![Transit frequency against gm/ID](lut/transit_frequency.png)

![Intrinsic gain against gm/ID](lut/intrinsic_gain.png)

The numbers in the notes below are from the same tables.

- The short devices at mos_ss reach a higher peak gm/ID than at the other corners (30.7 1/V at L = 0.13 um, against 27.9 at mos_tt and 27.1 at mos_ff). The long devices meet near 31.7 to 31.9 1/V.
- For this reason the corner order is reversed for short devices above about 10 1/V. At L = 0.13 um and gm/ID = 20 1/V, mos_ss gives 2.59 uA/um and 5.96 GHz, mos_tt 2.21 uA/um and 5.09 GHz, and mos_ff 2.15 uA/um and 4.86 GHz. At 5 1/V the order is the usual one (129, 121 and 109 uA/um at mos_ff, mos_tt and mos_ss). You should not take mos_ss as the slow corner for a short device that is biased at a fixed gm/ID in moderate or weak inversion.
- fT peaks between gm/ID = 2.2 and 2.6 1/V (69.5 GHz at L = 0.13 um, mos_tt) and falls below that.
- gm/gds of the short devices is not monotonic. At L = 0.13 um, mos_tt, it is 19.0 at 8 1/V, 16.9 at 15 1/V and rises again towards the peak. Below about 5 1/V it falls steeply at every length, because VGS - VT approaches VDS (0.39 V at 5 1/V and 0.58 V at 3 1/V for L = 0.13 um).

## Build time against single operating points

scripts/lut_benchmark.py compares the table build with one ngspice run per bias. It builds mos_tt on the default grid into build/lut_benchmark/table with one ngspice process. It then runs 30 fixed biases, one after the other, each as an op of one device in its own ngspice process and run folder. The biases cover every length and finger width, with VGS, VDS and VSB spread over the grid (VDS at least 50 mV). The script checks that the ID of each op agrees with the table at the same bias to within 0.1 percent, so both ways are known to have solved the same devices, and it writes its result to build/lut_benchmark/result.md. It is a benchmark, not a test, and CI does not run it.

The result below was printed by `.venv/bin/python scripts/lut_benchmark.py`, started 2026-12-24 14:07 UTC on a working tree at commit 908a4bf, with no changes under src/ and scripts/lut_benchmark.py not yet committed.

| Way | ngspice processes | Device biases | Wall time (s) | Time per bias (ms) |
|---|---|---|---|---|
| table build, mos_tt | 1 | 540,225 | 7.95 | 0.0147 |
| one op per bias | 30 | 30 | 3.01 | 100.2 |

An op costs 6813 times the time per bias of the table build. The largest ID difference between an op and the table was 2.5e-05 percent. Three earlier runs of the script that day gave ratios of 6555, 6772 and 6836. Every op pays for starting ngspice and loading the models, which the table build does once per corner. At 100.2 ms per bias, building the mos_tt table from single ops would take about 15 hours. That figure is an estimate and was not run.

## Short table for CI

`make check`, which CI runs, builds the short table with `make lut-short`:

    .venv/bin/diabalun-sizer lut sg13_lv_nmos --corners mos_tt --grid short --output build/lut/short

This is one ngspice process with seven dc sweeps (one per VSB) of twenty-five devices. It writes build/lut/short/sg13_lv_nmos_mos_tt_w2.pkl and sg13_lv_nmos_mos_tt_w6.pkl for M1 (2 um is the finger width of designs/cscd.yaml, and 6 um the width of the table stage), sg13_lv_nmos_mos_tt_w10.pkl for the NMOS of the bias loop and the widest M1 finger that the layout script draws, and sg13_lv_nmos_mos_tt_w1.pkl and sg13_lv_nmos_mos_tt_w4.pkl for the tail and the pair of the differential balun (1.9 MB each). VSB runs to 0.6 V, because the differential balun's common source sits at 0.37 V at tt in the adopted sizing and above 0.4 V in other candidates of its search. With five widths and seven VSB points the command took 3.4 s wall on 2026-12-25 (commit 696fdec with the 4 um width added uncommitted), against 1.3 s with three widths and five VSB points on 2026-12-24. `Library.table` raises `LutError` for any other width. It is read through the same API as the default tables and is meant for the sizer's CI runs (doc/size.md). The figures in this guide come from the default grid.
