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
