# Test cases

Each output file here was written by ngspice from the deck of the same name, with `ngspice -b NAME.sp` run in this folder. Regenerate them the same way after changing a deck. The Touchstone files carry ngspice's own dated comment line.

| Deck | Output | Contents |
|---|---|---|
| pi45.sp | pi45.s2p | ideal 45-degree pi section at 2.1 GHz, L and C only |
| pi45_2g1.sp | pi45_2g1.s2p | the same section at 2.1 GHz alone, the trim run's grid |
| lsection.sp | lsection.s2p | 20 ohm and 3 nH in series with 1.5 pF shunt, an asymmetric lossy two-port |
| rc_tran.sp | rc_tran.txt | wrdata of a small RC transient, for the reader's tests |
