# Test cases

Each output file here was written by ngspice from the deck of the same name, with `ngspice -b NAME.sp` run in this folder. Regenerate them the same way after changing a deck. The Touchstone files carry ngspice's own dated comment line.

| Deck | Output | Contents |
|---|---|---|
| pi45.sp | pi45.s2p | ideal 45-degree pi section at 2.1 GHz, L and C only |
| pi45_2g1.sp | pi45_2g1.s2p | the same section at 2.1 GHz alone, the trim run's grid |
| lsection.sp | lsection.s2p | 20 ohm and 3 nH in series with 1.5 pF shunt, an asymmetric lossy two-port |
| rc_tran.sp | rc_tran.txt | wrdata of a small RC transient, for the reader's tests |
| model_bank.sp | model_bank_off.s2p, model_bank_bit0.s2p to model_bank_bit7.s2p | ideal end and middle banks as one two-port, all bits off and each bit alone on, on the sweep's grid |
| model_coil.sp | model_coil.s2p | a 3 nH coil with a Q of 15 at 2.1 GHz and 20 fF at each end, as a two-port |
| model_line.sp | model_line_000.s2p, model_line_037.s2p, model_line_200.s2p, model_line_255.s2p | the whole ideal line at bank words 0, 37, 200 and 255, for the cascade |

The netlists for layout/reduce.tcl are written by hand:

| Netlist | Contents |
|---|---|
| reduce_network.spice | series, parallel and star resistors between three ports (45 ohm from a to b, and a triangle of 270 ohm from the star), a floating piece of 1 fF and 2 fF, and two fingers drawn in opposite orientations |
| reduce_plates.spice | two bit nets with capacitors to the port rf (one on xbit0_top, two on xbit1_top, X2 and X10) and a capacitor from rf to the port vss, for the plate test points |
| reduce_spine.spice | one device of four fingers on a drain spine of 1 ohm steps, 1.875 ohm for equal finger currents and 1 ohm with every finger joined |
| reduce_no_ends.spice, reduce_bad_value.spice, reduce_no_subckt.spice | garbled netlists that the script must refuse |
