Design review of the plan
=========================

The design review of the plan found ten faults before design work began, and a
second set of cases was filed afterwards. Each finding is kept here with the case
that shows it, its severity, the fix, and the test, run or open item that covers
it. A finding whose part is not built yet names its row in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The paper's kT/C bracket ignores the degeneration by R1 and overstates the
       source-node noise several times, so a correct design fails a 35 percent
       window.
     - high
     - Per-node brackets with degeneration and the bias-resistor terms, with the
       paper's figure printed beside them.
     - The per-node form in src/diabalun_sizer/cscd/model.py, held against an
       ngspice noise run of the same ideal small-signal circuit in
       tests/test_predict.py (1.3 and 5.6 percent below it at RFOUT1 and
       RFOUT2), and the prediction check, where it is 22 and 13 percent below
       the committed design's simulated noise and the paper's bracket is
       printed beside it (doc/size.md).
   * - 2
     - Dropping the 2 from gm/ID = 2/Vov cannot fail a check that compares the
       table design with its own tables.
     - high
     - The hand design's gm/ID is held against ngspice within 25 percent.
     - The hand row of the prediction check (``make prediction-check`` in
       CI), and the planted fault gmid_without_factor_2, which every
       ``signoff run`` shows failing it through ``make
       prediction-check-committed`` (20 percent off with 2/Vov, 40 percent
       with 1/Vov on the committed design). The corners and samples of
       ``brief:verify`` are not built.
   * - 3
     - The layout could be drawn from a sizing other than the one the sizer
       just wrote and checked.
     - medium
     - ``make cscd-gds`` and ``make netlist`` take build/cscd/sizing.yaml when it
       exists, else designs/cscd.yaml, and print the file and its SHA-256.
       Sign-off compares the committed netlist with the built one.
     - tests/test_make.py (both cases and a missing sizing).
   * - 4
     - A device operating-point probe in the sign-off op deck is an error on the
       extracted netlist.
     - medium
     - benches/op.sp prints node voltages and current only.
     - ``test_op_prints_no_device_vector``, and the op bench in every
       ``signoff run`` on the extracted netlist.
   * - 5
     - The resistor-fed replica spreads the current over the corners, so noise
       figure at ss_hot and the current limit cannot both be met.
     - high
     - A bias study, and supply current held at every crossing.
     - The bias study (doc/bias_study.md) and ``make crossings``
       (doc/crossings.md). The servo bias that replaced the PTAT loop's
       replica draws 1.70 mA at ss_hot after extraction and at most 2.23 mA
       at the crossings, 2.30 mA over 40 mismatch samples at ff_hot
       (``make crossings`` on commit f57fd41), and the noise-figure and
       gain-difference rows are met at the three corners in every
       ``signoff run``. Open at the crossings:
       ``cscd-crossings:spec:nf_worse_output`` (10.01 dB at ff_hot_low).
   * - 6
     - pygmid reads .pkl and .mat only and extrapolates outside its grid.
     - medium
     - Tables as .pkl and bounds-checked lookups.
     - Not built: ``brief:lut``.
   * - 7
     - ngspice-45 heats a resistor given its own temp to 317 K, so the noise
       figure reads high.
     - medium
     - The source resistor is noisy=0 and 4 k T0 Rs is added in the formula.
     - ``test_noise_figure`` (1 dB and 2 dB networks within 0.05 dB, in both
       orders).
   * - 8
     - At the centred-swing point the load resistors alone set about 10.2 to
       10.5 dB at ss_hot.
     - high
     - V1 and the loads are free. The committed sizing uses R1 = 152 Ohm and
       R2 = 51 Ohm with V1 near 0.24 V at tt, with most of the source
       capacitance as MOS capacitance.
     - Spec row nf_worse_output in every ``signoff run``. The ss_hot noise
       budget by contributor of each bias candidate is in the bias study. The
       sizer's report is not built: ``brief:size-cscd``.
   * - 9
     - A schematic written with ng understates the per-finger gate capacitance
       and misplaces the phase by several degrees.
     - high
     - M1 is written as repeated single-finger instances.
     - ``test_single_fingers_without_m``, and the schematic and extracted phase
       difference side by side in the block's design note.
   * - 10
     - The max-min objective can leave 0.4 to 0.5 dB of nominal gain
       difference, so every mismatch sample fails the 0.3 dB stretch row.
     - medium
     - Gain difference at tt is a hard constraint of 0.15 dB in the sizer.
     - Stretch row gain_difference_mc in every ``signoff run``. The sizer is not
       built: ``brief:size-cscd``.

Later cases
-----------

A second set of cases was read from the plan and the specification. Each was
tried with the shortest run that shows it, at one corner where that served.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 30

   * - #
     - Case
     - Run
     - Outcome
   * - 1
     - R2 returns to VDD, so any supply inductance adds to the drain load and
       moves the phase of RFOUT2, while every bench used an ideal supply.
     - Probe runs of the ac bench at tt on an earlier trim of the sizing gave
       178.9 deg with an ideal supply and 171.3 deg through 0.3 nH without
       decoupling. With 9.6 pF of plain cap_cmim decoupling, a sweep of the
       wiring found a parallel resonance near 80 pH that moved the phase to
       224 deg. On the committed sizing tests/test_supply.py prints 162.0 to
       178.0 deg over 0 to 0.5 nH without decoupling, 158.1 to 230.4 deg with
       the damping shorted and 176.2 to 181.4 deg as built (schematic, tt).
     - Fixed. The block contains 9.6 pF of decoupling in series with a 3 Ohm
       rsil, which damps that resonance. Every bench feeds VDD through 0.3 nH,
       benches/supply.sp sweeps the wiring from 0 to 0.5 nH, and the project
       rows phase_difference_wiring_low, phase_difference_wiring_high and
       gain_difference_wiring hold it. tests/test_supply.py shows the phase
       spread with the damping shorted and with the decoupling removed. The
       design note states the wiring as an integration condition. VSS is taken
       as the common ground of the tile.
   * - 2
     - A self-biased loop can stay at zero current when VDD ramps, and no bench
       ramps the supply.
     - benches/startup.sp ramps VDD from a discharged block in 1 us and in 1 ns,
       and releases a third copy from the zero-current state (PMOS gates at
       the supply, nsu, nx, ns, bias and gate at 0 V), measured 0.8 to 1 us
       after release. The
       PTAT loop settles within 0.0002 percent at tt, ss_hot and ff_cold after
       extraction. With the start-up branch removed the held copy stays off.
     - Fixed. The rows supply_startup (at most 2 percent) and
       supply_startup_state (an operating point of at least 1 mA, so that the
       zero-current state never counts as settled) run in every
       ``signoff run``. tests/test_startup.py applies
       tests/faults/startup_disabled.patch (tt, ff_cold) and
       tests/faults/startup_switch_removed.patch (ss_hot) to copies and shows
       the bench fail.
   * - 3
     - Mismatch between the replica and M1 can use up the current margin, and
       only gain difference was sampled.
     - 40 mismatch samples of the op bench on the committed sizing: at most
       2.24 mA at ff_cold after extraction (sign-off), and 2.31 to 2.42 mA at
       the ff 85 C crossing on the schematic (a probe run, sigma 0.024 mA).
     - Handled for the current: the project row supply_current_mc holds 40
       samples at ss_hot, where the servo bias draws the most of the three
       corners (1.75 mA at most after extraction, ``signoff run`` on commit
       df10008). signoff/crossings.toml holds 40 samples of the supply
       current at ff_hot (2.30 mA at most) and of RFOUT1's gain and the
       phase difference at ss_cold (-8.961 dB and 189.7 deg at worst), all
       run by ``make crossings`` on commit f57fd41. The bias study runs 40
       samples of the supply current at the peak crossing (2.30 mA at most)
       and of the noise figure at ss_hot (9.37 dB at most, schematic).
       ``diabalun-sizer verify`` runs a sized design's benches over corners
       and mismatch samples (doc/verify.md), and the row
       phase_difference_mc holds 40 samples at tt in every ``signoff run``.
   * - 4
     - A second extraction is accepted however far its capacitance is from
       sign-off's.
     - ``make kpex`` and ``make kpex-compare`` on commit ac12361: the source
       and drain nets differ from sign-off's by 22.80 and 22.40 fF, past
       their limits of 19.34 and 18.96 fF (doc/cscd.md, Second extraction).
     - ``make kpex-compare`` holds each RF net within 20 percent of sign-off's
       figure or 5 fF, and ``make kpex-signoff`` runs the spec group on
       klayout-pex's netlist in CI. Open: the source and drain nets and the
       phase difference at ss_hot on that netlist, in signoff/pending.
   * - 5
     - The CS/CD P1dB is read before the bias servo responds; the Verilog-A
       outputs conduct at DC; two differential-balun crossing misses were
       unlisted.
     - Differential balun's p1db and ac benches at three crossings.
     - Documented; both misses in signoff/pending.

Second review of the plan
-------------------------

The plan was reviewed a second time before the table, sizer and bias work.
Findings 11 to 15 of that review are covered here.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Extraction moves the gain difference by about 1 dB, so a sizing judged on
       the schematic with a 0.5 dB wiring margin misses after extraction.
     - high
     - Sizing decisions are judged on sign-off's extracted netlist, and the
       shift of each row at each corner is measured and stated.
     - The trim of the PTAT-loop sizing on the extracted netlist and the shift
       table in doc/bias_study.md (on this layout the gain difference moves
       by +0.10, -0.16 and +0.03 dB at tt, ss_hot and ff_cold, the noise
       figure by +0.33 to +0.42 dB and the phase by +2.7 to +3.3 deg).
       The optimiser stage of ``size cscd`` measures the shift of each base
       figure at every corner and crossing on the layout of designs/cscd.yaml
       and adds it to every candidate, then lays out, checks and extracts the
       best three, trims each drain MIM again with the shifts of its own
       layout, and ranks the trimmed layouts on their extracted figures
       (doc/size.md, ``make size-cscd`` on commit 330427e). Re-measuring
       matters. RFOUT1 less RFOUT2 moved by +0.13 dB at tt on the layout of
       the sizing committed before, and by +0.44 dB on the finals of an
       earlier run (commit 69de2d1), whose 36 or 37 fingers of 2 um lose more
       gain on the drain wiring. All three of those finals missed the 0.15 dB
       constraint after extraction (0.31 to 0.32 dB), and the second trim was
       added for that reason. On the run at commit 330427e the finals came to
       0.08 to 0.13 dB at tt as searched and to 0.006 to 0.019 dB after the
       second trim.
   * - 12
     - The current window is a full ratio of the peak current to the ss_hot
       current, and a current set by one rppd resistor already moves by 1.22
       over the resistor corners.
     - high
     - Each candidate's peak-to-ss_hot ratio is computed first, and the core is
       re-sized so that the noise figure needs less current at ss_hot.
     - The ratio table of the bias study: 1.86 for the resistor-fed replica,
       1.55 for the constant-gm loop and 1.48 for the PTAT loop on the first
       core. On the core adopted later, the PTAT loop with its replica spread
       M1's current by 2.25 over the eight conditions, and the servo bias on
       the same core by 1.98, because it removes the supply dependence
       (doc/bias_study.md, section The servo bias). The adopted servo sizing
       gives 9.65 dB at ss_hot after extraction in every ``signoff run``, and
       the crossing currents are in doc/crossings.md.
   * - 13
     - The tables ignore finger width, although current per um of one finger
       at L = 0.13 um is 26 to 27 percent lower at 2 um than at 6 um.
     - high
     - One table per finger width (1, 2, 4, 6 and 10 um) from the same model
       load, and a look-up that raises for a width without a table.
     - tests/test_lut.py (the 2 um against 6 um current density, the missing
       width) and tests/test_lut_checks.py, which holds each width's table
       against four-finger devices between grid points. ID and GM agree within
       1.2 percent. CGG is 21 to 31 percent high against an ng = 4 instance,
       because the kit divides the fringe capacitance by ng, and that case is a
       listed miss. The sizer netlists single-finger instances, which the
       tables match within 0.1 percent.
   * - 14
     - In weak inversion a 25 mV central difference overstates gm by several
       percent, and a linear interpolation of ID midway between 25 mV points
       is 6 percent high.
     - medium
     - Finite differences over a 1 mV sweep run by the test, and ID, GM, GMB,
       GDS and STH interpolated on their logarithms.
     - tests/test_lut_checks.py: GM, GMB and GDS against 1 mV differences at
       gm/ID near 28, 15 and 7 per volt agree within 0.01 percent, and at
       gm/ID 27.9 the logarithmic ID is 0.05 percent from an operating point
       where the linear one is 6.1 percent high.
   * - 15
     - A 0.15 dB nominal gain difference with a mismatch sigma of 0.07 dB
       leaves a 48 percent chance that one of 40 samples passes 0.3 dB.
     - medium
     - Every final of the optimiser runs 40 ac mismatch samples at tt on its
       extracted netlist, and the greatest gain difference and the sigma are
       reported beside its nominal figures.
     - ``make size-cscd`` on commit 330427e: 40 samples at tt on each
       final's extracted netlist (seeds 1 to 40) gave a greatest gain
       difference of 0.056, 0.047 and 0.031 dB for finals 1 to 3, with a
       sigma of 0.009 to 0.012 dB, against the 0.3 dB stretch row. Final 3
       is the adopted sizing, and the stretch row gain_difference_mc is run
       in every ``signoff run``.

Third review of the plan
------------------------

The plan was reviewed a third time before the crossings repair, the
differential balun, verify, the layout checks, the second extraction and the
views. Findings 17, 18, 20 and 21 of that review are covered here. Findings
16 and 19 are not entered yet, although the lock change of finding 16 is
built, because their own covering runs belong to the differential balun and
the study storage.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - CI would reach about 61 minutes, because the gm/ID fault re-ran the
       whole short-form size clean and planted (473 s) and eight conditions
       double the short form.
     - high
     - The fault's command is ``make prediction-check-committed``, which
       predicts and checks designs/cscd.yaml alone. The short form runs on
       every core, with a fixed batch of 8 candidates so that its result
       does not depend on the core count.
     - The fault's command ran in 3.9 s clean and 3.6 s planted in a
       scratch copy of the work tree before commit 4067c4e
       (``missed: hand_gmid_per_v``, 5.00 per volt predicted against 8.33
       simulated), and in 14 s as sign-off's faults check in the
       clean-clone CI run on commit 6128919. ``make prediction-check``,
       whose short form runs at eight conditions, took 4 minutes on 8
       cores after commit 4067c4e. The CI time of each
       clean-clone run is given in the closing note of its work item.
   * - 18
     - The sizer charged the 0.5 dB, 3 deg and 0.1 mA wiring allowance on
       figures already corrected by a measured extraction shift and on
       finals ranked on their own extraction, which counts extraction twice.
     - high
     - No wiring allowance. The schematic stage charges the spread between
       the reference's shift and the finals' own shifts of the last run
       (designs/cscd_shifts.yaml), and the finals charge none. Three
       mismatch sigmas from 40 samples on the reference's extraction stay on
       every row.
     - ``make size-cscd`` on commit 4067c4e (doc/size.md). The finals after
       extraction reached -0.36, -1.18 and -1.07 steps over all eight
       conditions and their own 40 samples at tt, ss_cold and ff_hot,
       against -0.72 for the committed sizing, and none meets every row, so
       no sizing was adopted. The sigmas were 0.112 dB for RFOUT1 at
       ss_cold and 0.035 mA at ff_hot, and the sizer's sigma is held
       against ``signoff sim`` on the same samples in
       tests/test_optimize.py.
   * - 20
     - ``signoff sim`` empties build/signoff/NAME by default, so verify would
       delete sign-off's report.json, and a datasheet built from the last
       table could publish schematic figures as signed off.
     - medium
     - verify passes ``--out BUILD/verify/signoff/RUN`` to every
       ``signoff sim`` it starts. The datasheet is generated after
       ``signoff run`` from its report.json and refuses a table not
       simulated on the extracted netlist.
     - ``make verify-ci``, the last step of ``make check``, takes the SHA-256
       of every build/signoff/\*/report.json after both sign-off runs, runs
       verify on designs/cscd.yaml and designs/diffpair.yaml, and fails if
       any report changed. tests/test_verify.py holds the ``--out`` of every
       run that verify composes under BUILD/verify/signoff. The datasheet
       half is not covered, because the datasheet generator is not built
       (brief:datasheet in signoff/pending).
   * - 21
     - The planted fault r2_plus_40pct must fail the gain-difference row,
       but the sizing adopted before had a capacitive drain at f0 (omega R2
       C near 1.3), so R2 cut from 7 units to 5 gave only 0.70 to 0.74 dB
       of gain difference after extraction.
     - high
     - Every candidate of the optimiser is run again on the schematic with
       R2 about 40 percent larger and must exceed the row by 0.1 dB at tt,
       where the balance is held within 0.15 dB, so the sensitivity comes
       from the design's own balance. Every final is laid out again with R2
       larger and must exceed the row after extraction at a locked corner.
     - ``make size-cscd`` on commit 6338fd6: the adopted final's R2 run
       (19 units to 14, 1.36 times) gave 1.13, 1.11 and 1.04 dB at tt,
       ss_hot and ff_cold after extraction, which a drain with omega R2 C
       of 1.0 gives. The [[fault]] r2_plus_40pct with fails =
       "spec:gain_difference" is caught in every ``signoff run`` (1.133 dB
       at tt on commit df10008), and tests/test_optimize.py holds a
       candidate whose fault passes to be infeasible.

Fourth review of the plan
-------------------------

A newcomer's run of the sizer at 2.4 GHz showed that only its hand and table
stages read the flags. The plan gained a section on the specification that a
sizer judges, and its review found findings 22 to 26, covered here.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The sizer's decks wrote their ``.param`` lines before the bench body,
       and ngspice keeps the last one without a warning, so a deck meant for
       2.4 GHz ran at the bench's 5.8 GHz default and passed.
     - high
     - The benches take f0 as a parameter with 5.8 GHz as default and print
       it as ``f0_hz``. ``spice.compose`` writes the run parameters after the
       body, and a run whose printed f0 differs from the one asked for is
       void.
     - tests/test_benches.py: the RC network at 5.8 and 2.4 GHz against
       its hand figures, a deck that prints another f0, which must fail, and
       a deck with its parameter ahead of the body, which runs at the
       default and fails the f0 check.
   * - 23
     - A stored study resumed at another specification keeps the scores
       made at 5.8 GHz.
     - high
     - Every record carries the digest of the judged specification.
     - The shift record: tests/test_spec.py refuses a record of another
       digest and one with none. Stored studies are not built, so no study
       is keyed yet.
   * - 24
     - The Makefile laid out build/cscd/sizing.yaml whenever it existed, so
       a 2.4 GHz sizing would be signed off against the 5.8 GHz rows.
     - medium
     - ``make cscd-gds``, ``make netlist`` and ``make adopt-cscd`` take it
       only when its recorded digest is the locked one, and stop otherwise
       with the specification it names.
     - tests/test_make.py: a sizing recorded at another f0 and one with
       another digest stop both targets, one without a record stops, and one
       of the locked specification is taken.
   * - 25
     - ``check`` fixed f0 at 5.8 GHz and the tt supply, so it refused a
       2.4 GHz sizing.
     - medium
     - ``check`` runs tt at the recorded supply and the ac and noise benches
       at the recorded f0, and holds each run to its printed f0.
     - tests/test_check.py: decks recorded at 2.4 GHz and 1.1 V carry both,
       and a check recorded at 2.4 GHz gives the ac bench's own 2.4 GHz
       gain. ``verify`` is not built.
   * - 26
     - designs/cscd_shifts.yaml recorded neither f0 nor VDD, while the
       phase-difference shift between layouts is 1.5 deg at 2.4 GHz against
       0.05 deg at 5.8 GHz.
     - medium
     - The record carries the digest, and a run at another digest refuses it
       unless given its own record or ``--spread none``. The committed record
       had the locked digest added, because its run judged the locked
       specification.
     - tests/test_spec.py, and the short run at 2.4 GHz and 2 mA in
       tests/test_size.py, whose outputs record its digest, whose report
       begins with the judged table and whose feasible candidates and final
       stay within 2 mA.

Review of the chosen bias
-------------------------

Before the PTAT loop was frozen, it was reviewed once by a reviewer who had
only the requirements, the plan and the bias study, and who ran its own cases
on sign-off's extracted netlist with the mixer load and 0.3 nH of supply wiring.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The supply current at ff, 1.32 V, 85 C, bcs under mismatch is met only
       narrowly: 2.449 mA at most over seeds 1 to 40 (mean 2.392 mA, sigma
       0.031 mA) on the extracted netlist, 2.488 mA over 200 further seeds,
       and one schematic seed reached 2.501 mA. No row held mismatch there.
     - medium
     - Fixed by the servo bias, which removes the supply dependence: NMOS
       cascodes hold the loop's MN2 and a two-stage amplifier holds M1's
       source at the reference, so ff_hot draws what ff_hot_low draws. The
       project row supply_sensitivity holds the change of M1's current from
       1.08 to 1.32 V within 3 percent in every ``signoff run`` (1.91 to
       2.16 percent at the locked corners, 2.94 percent at ss_hot_bcs in
       ``make crossings``).
     - The row supply_current_mc_peak in signoff/crossings.toml, run by
       ``make crossings`` on commit f57fd41 (2.295 mA at most over seeds 1 to
       40), and a review draw of 300 samples with seed 20261224 on the
       adopted sizing (2.362 mA at most, ``signoff sim`` outside CI).
   * - R2
     - The start-up bench hardly exercised the start-up branch. With MST
       removed it still passed at ss_hot, because only ny was held, MST
       conducted in the initial operating point and leakage started the loop
       within the 3.5 to 4 us window.
     - medium
     - The held copy starts from the whole zero-current state (ny at the
       supply, nsu, nx, ns, bias and gate at 0 V) and is measured 0.8 to 1 us
       after release.
     - tests/test_startup.py with tests/faults/startup_switch_removed.patch.
       On the extracted netlist the design settles within 0.001 percent at
       all eight conditions, and without MST it misses by 99.97 percent or
       more at tt, ss_hot, ff_cold and four crossings.
   * - R3
     - MP3 keeps 64.9 mV of saturation margin at ss_hot_bcs, 53.9 mV for the
       least of 40 samples and 30.6 mV at 1.05 V. The current falls 5.6
       percent from 1.08 to 1.00 V with no cliff.
     - low
     - None needed for the specification. The headroom stays in the study.
     - The headroom table of doc/bias_study.md.
   * - R4
     - The gate feed resistor (3.0 kOhm at tt) is below the plan's 5 kOhm.
     - low
     - Kept, because it damps the input's negative resistance near 2.3 GHz
       for 0.05 dB of noise figure. The plan's value is left to its owner.
     - The row input_resistance (-13.1 Ohm at worst) in every
       ``signoff run``.

The reviewer found one operating point at every condition (loop broken at
MP1's gate, DC loop gain 0.31 to 0.35, AC loop gain at most 0.45), recovery
within 0.93 us from supply dips and kicks, and an input resistance of
-15.2 Ohm at worst over the crossings and supply wiring up to 2 nH. Not
checked by the review: mismatch in the transients, ramps longer than 1 ms and
source impedances other than 50 Ohm.

