# Differential balun

The block is the second balun of the receiver, drawn so that the tool can be proved on a circuit other than the CS/CD balun. M1 and M2 form an NMOS pair on a common source, and the tail M3 sinks their current. RFIN drives M1's gate through the cap_cmim CIN, and CG holds M2's gate at AC ground. M1's drain gives RFOUT2, inverted, and M2's drain gives RFOUT1, in phase with RFIN as in the CS/CD block. Both drains have rppd loads from VDD (RL1 on M2, RL2 on M1) and are AC coupled into the mixer RF pair by COUT1 and COUT2.

At 5.8 GHz the common source is not an AC ground. The tail's drain and the pair's source junctions put some 100 fF on it, so part of M1's signal current returns through that capacitance instead of through M2. RFOUT1 therefore falls behind RFOUT2 in gain and phase, and the two sides get their own loads and trims. RL1 is several times RL2, M2 has fewer fingers than M1, the shunt cap_cmim C1 and C2 load the two drains, and the small CF from M1's gate to its drain trims RFOUT2's phase.

The tail current is a mirror of the self-biased PTAT loop of the CS/CD block (the same devices, written by the shared loop writer). MP3 drives the loop's current into the ladder RB above the diode M4, which has M3's finger. The pair's gates are biased from the top of the ladder through the gate feeds RG1 and RG2, so the tail's VDS is M4's VGS plus the drop across RB less the pair's VGS. RTG and CTG filter the tail's gate, because the reference's noise reaches both outputs alike through the tail. No ideal source is part of the cell.

## Ports

| Port | Direction | Description |
|---|---|---|
| RFIN | input | RF input from the LNA, AC coupled inside the block |
| RFOUT1 | output | non-inverting output from M2's drain, AC coupled |
| RFOUT2 | output | inverting output from M1's drain, AC coupled |
| VDD | supply | 1.2 V within 10 percent |
| VSS | ground | substrate and signal ground |

The integration conditions are those of the CS/CD block (doc/cscd.md): a 50 Ohm source, one side of the mixer RF pair on each output, and 0.3 nH of supply wiring in the benches.

## Sizing the block

You size the block with

    .venv/bin/diabalun-sizer size diffpair --vdd 1.2 --f0 5.8e9 --idd-max 2.5m

which takes the options of `size cscd` (doc/size.md) and writes build/diffpair/ in the same form: sizing.yaml, diffpair.spice, predictions.yaml, report.md, candidates.csv and the plot of the best score. `make size-diffpair` runs it on the full tables with 300 candidates on every core, and `make adopt-diffpair` copies the result over designs/diffpair.yaml and writes cells/diffpair.spice from it.

The hand stage splits VDD into three parts. The tail sits at Vov, and the load drop and the pair's VDS share the rest equally, so each of the three is at least Vov once VDD reaches 3 Vov. Below that the sizer stops and names the three Vov. The tail current is what the supply limit leaves after a 0.1 mA margin and the bias network, and each pair device carries half of it. With gm/ID = 2/Vov from the square law, each output's gain is about gm R/2. R is the largest load that the drop allows at that current, because the gain grows with it. The output capacitance is then the largest whose pole with R stays at twice f0. The dynamic range of the differential balun paper (Dynamic range of a differential active balun in 90nm CMOS, section Dynamic Range Analysis, Eq. 4 and 9) is VDD^2/8 over the output noise power of each side. The copy of Eq. 4 is garbled. The sizer reads it as kT/C (1 + gamma gm R), with C the output node's capacitance, which is the form that the text around it describes (more R raises the noise, more C lowers it). At a given bandwidth a larger C and a smaller R both raise the dynamic range. The noise bench prints the same figure as dr_db.

The table stage reads the pair's VGS and current per finger from the tables at the hand operating point (6 um fingers, L = 0.13 um), sizes the tail at the same overdrive on 1 um fingers, and sets RB, the loop's RS and MP3's finger count for the reference current. It leaves the balance to the optimiser, with equal loads and no trims.

The optimiser stage is the shared search of doc/size.md with the same conditions and margins as the CS/CD block: op, ac and noise at the eight conditions, three mismatch sigmas from 40 samples of the reference at each row's worst condition, the gain difference at tt within 0.15 dB and the supply current within its limit as hard constraints. It varies the pair's fingers and finger width, M2's share of M1's fingers, the tail's length and ratio, the tail current (through RS and MP3), both loads, both shunts, CF, RB and CIN. The table stage and the committed sizing are its first two candidates. The block has no layout, so the reference's shifts are zero, no spread is charged, and the finals are ranked on the schematic.

## Predictions

The small-signal model (src/diabalun_sizer/diffpair/model.py) solves the nodal equations of the pair, the tail and the passives at f0. M1 and M2 each have their own operating point, because the unequal loads give them unequal drain voltages, and the sizer finds the common source at which their currents add up to the tail's. The tail's output conductance and its drain capacitance load the common source, which is the loss that makes RFOUT1 fall behind RFOUT2. The integrated output noise of each output is the sum of the channel noise of M1, M2 and M3 and the thermal noise of the loads, the gate feeds and the mixer's gate resistors, integrated from 1 MHz to 1 THz as the noise bench does. tests/test_diffpair.py holds the gains against an ngspice run of the same small-signal circuit within 0.01 dB and 0.1 deg, and the spot and integrated noise within 1 and 2 percent.

`diabalun-sizer check build/diffpair` holds the predictions against ngspice at tt with the windows of the CS/CD block: gm of M1, the source, both drains and the gates, both gains and phases, the integrated noise of both outputs, and the hand device's gm/ID.
