| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| voltage gain from RFIN to RFOUT1 | at least -9 | -8.25 | dB | ss_hot | -8.25 | -7.5 | met |
| phase difference of every one of 4 mismatch samples at the typical corner | at least 170, at most 190 | 182 | deg | tt sample 4 | 179 | 182 | met |
