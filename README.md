# samite-vernier

samite-vernier is a 7-bit fine phase vernier for the cancellation loop of an automotive transceiver's adaptive duplexer, on IHP SG13G2. It covers at least 45 degrees from 1.8 to 2.4 GHz in steps below one degree, with 50-ohm ports.

The vernier is a capacitor-loaded lumped line of two pi sections. Each of the three shunt arms is an 8-bit bank of switched cap_cmim cells, and each cell is switched by a stack of two sg13_hv NMOS devices whose gate and channel are biased through rhigh resistors. Eight level shifters drive the gate and channel lines of the three banks. A calibration map in SystemVerilog turns the 7-bit phase word into the 8-bit bank word through a trim table, so that the banks' square-root law, parasitics and mismatch are absorbed by the table.

```
 rf_in ──┬──[ coil 3.0 nH ]──┬──[ coil 3.0 nH ]──┬── rf_out      50 ohm ports
     bank_end            bank_mid             bank_end
         └──────────┬────────┴─────────┬─────────┘
        g0..g7 (0 or vddh) and c0..c7 (vdd or 0), shared by the three banks
                 [ shifter x8 ]  one per bank bit
                 b0..b7 (vdd domain)
                 [ vernier_map ]  trim table 128 x 8, gated output register
  clk, rst_n, phase[6:0], trim_we, trim_addr[6:0], trim_data[7:0]
```

## Results

Both capacitor banks are drawn and extracted. Every vernier row runs on the extracted banks, with the shifters, coils and top-level routing as schematic (transistors with junction areas and estimated wire loads). The figures below are those of the CI run described under Run times (a clean clone of commit 6c8a1de, with an empty HOME), which runs `signoff run` on signoff/vernier.toml (all four corners, 20 mismatch samples for the step row) and on signoff/bank_end.toml and signoff/bank_mid.toml. Both banks end SIGNOFF PASS. The vernier ended SIGNOFF FAIL on two items, both mended since as told under Run times, and every other failing item is on the pending list.

| Row | Limit | Typical | Worst corner | Bench |
|---|---|---|---|---|
| Phase range at 1.8 GHz | at least 45 deg | 54.5 deg | 50.0 deg (fast_cold) | sparams |
| Largest step after the map, 2.1 GHz | at most 0.9 deg | 0.679 deg | 0.749 deg (slow_cold) | trim |
| Same, every mismatch sample with its own table | at most 0.9 deg | 0.677 to 0.682 deg | 0.751 deg (slow_cold) | trim |
| Worst insertion loss at 2.4 GHz | at most 4.5 dB | 2.16 dB | 3.56 dB (slow_hot) | sparams |
| Least return loss, both ports, 1.8 to 2.4 GHz | at least 10 dB | 14.4 dB | 14.3 dB (slow_cold) | sparams |
| IIP3, all-on (stretch 30 dBm) | at least 20 dBm | 55.9 dBm | 50.2 dBm (slow_hot) | iip3 |
| IIP3, all-off (stretch 30 dBm) | at least 20 dBm | 40.3 dBm | 38.7 dBm (slow_hot) | iip3 |
| Settling error 500 ns after 0x7F to 0x80 and back | at most 1 % | 0.0006 % | 0.049 % (slow_cold) | settle |
| Same, each bank alone, driven as by the shifters | at most 1 % | 0.0004 % | 0.033 % (slow_cold) | bank_settle |
| Quiescent current, both supplies | at most 5 uA | not counted yet | | quiescent |
| Phase span of the whole circuit, words 0 to 127, 2.1 GHz | at least 45 deg | 71.9 deg | 66.0 deg (fast_cold), slow_cold not finished | function |
| Loss spread over all states (stretch) | at most 1.5 dB | 1.47 dB | 2.71 dB (slow_hot), missed | sparams |

Every row above runs on the extracted banks, the bank_settle row on Magic's own netlist of each bank and the others on the merged netlist described under Drawn banks. The IIP3 rows are specified on schematic transistors and are met on the extracted banks as well. The loss-spread stretch row is missed at slow_hot (2.71 dB) and slow_cold (1.53 dB), as the line budget expected. The quiescent bench prints only its transistor part (0.00016 uA at typ), because the map's power is not counted yet, so it prints no total and the row stays open.

Figures by corner, from the same run:

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Range at 1.8 GHz (deg) | 54.5 | 58.4 | 59.2 | 50.0 |
| Range at 2.1 and 2.4 GHz (deg) | 66.9, 81.2 | 71.6, 86.6 | 73.3, 89.7 | 61.0, 73.8 |
| Largest step after the map (deg) | 0.679 | 0.727 | 0.749 | 0.618 |
| Same, 20 mismatch samples (deg) | 0.677 to 0.682 | 0.725 to 0.730 | 0.744 to 0.751 | 0.617 to 0.620 |
| Largest step of the reset table, before the map (deg) | 0.734 | 0.793 | 0.798 | 0.667 |
| Worst loss at 2.4 GHz (dB) | 2.16 | 3.56 | 2.08 | 1.40 |
| Least return loss (dB) | 14.4 | 14.8 | 14.3 | 14.4 |
| Loss spread (dB) | 1.47 | 2.71 | 1.53 | 0.81 |
| IIP3 all-off (dBm) | 40.3 | 38.7 | 39.9 | 41.5 |
| IIP3 all-on (dBm) | 55.9 | 50.2 | 52.5 | 60.9 |
| Settling error at 500 ns (%) | 0.0006 | 0.0016 | 0.049 | 0.00003 |
| Time of the slowest node to 1 % (ns) | 207 | 226 | 315 | 167 |
| Static offset of a node from its line (%) | 0.00008 | 0.011 | 0.0000004 | 0.000002 |
| Whole-circuit span at 2.1 GHz, words 0 to 127 (deg) | 71.9 | 76.8 | not finished | 66.0 |
| Middle words against the line's shape (% of span) | 0.39 | 0.27 | not finished | 0.42 |
| Bank words on b0 to b7 that differ from the reset table | 0 | 0 | not finished | 0 |
| Excursion from word 63 to 64 (deg) | 28.0 | 26.3 | not finished | 27.6 |

The whole-circuit figures at typ and slow_hot come from the CI run. The function runs at slow_cold and fast_cold passed signoff's 30-minute limit there, so each was run once more after the limit was raised to 60 minutes: fast_cold finished in 2,483 s, and slow_cold had not finished after 50 minutes, when this was written. The function rows at slow_cold are therefore not measured yet, and whether the run fits CI's 60-minute allowance is open.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, Magic, ngspice with its d_cosim and Icarus code models, Icarus Verilog, Tcl, Python 3 with venv and the `signoff` command. `signoff` is the sign-off tool that this project needs: it judges the benches against the specification table, and only a last line that reads SIGNOFF PASS is signed off. While rows stay open it ends with SIGNOFF OPEN, and every open item is listed in signoff/pending with its reason.

`make install` puts numpy, scikit-rf, matplotlib, pytest and klayout into a virtual environment under build/venv, which every target uses. To install, build and characterise the typical corner:

    make install characterise

To run the tests and the whole sign-off, as CI does:

    bash .ci/run

The reduction tests alone run with `make test`. The design benches that are not rows, and the records too long for CI, are make targets that write to build/records/:

| Target | What it runs |
|---|---|
| `make bits` | bit cells of both banks at typ, slow_hot and fast_cold |
| `make shifter` | shifter drive, crowbar current and latch margin at every corner |
| `make powerseq` | supply sequencing at every corner |
| `make quiescent` | quiescent current at every corner |
| `make crossings` | the shortest benches at the crossings of process, passives, supply and temperature |
| `make onset` | two-tone drive at 6 and 8 dBm per tone at every corner, and the drive at which a junction starts to conduct |
| `make iip3slope` | the third-order slope between -10 and 0 dBm per tone at typ |
| `make layout_plots` | the PNGs of both banks in doc/plots |

## Blocks

| Block | Source | Ports |
|---|---|---|
| vernier | spice/vernier.spice | rf_in, rf_out, b0..b7, vdd, vddh, vss |
| bank_end, bank_mid | xschem/bank_end.sch, xschem/bank_mid.sch, layout/banks.tcl | rf, g0..g7, c0..c7, vss |
| bank_bit | xschem/bank_bit.sch | rf, g, c, vss |
| shifter | xschem/shifter.sch | d, g, c, vdd, vddh, vss |
| coil | spice/coil.spice | a, b, vss |
| vernier_map | rtl/vernier_map.sv | clk, rst_n, phase[6:0], trim_we, trim_addr[6:0], trim_data[7:0], bank[7:0] |

There is one ground, vss, which is both RF ground and substrate. The coils are lumped models (3.0 nH with a Q of 15 at 2.1 GHz and 25 C, 20 fF to substrate at each end) and sit outside the drawn core. Their series resistance rises 3.5e-3 per K, a coefficient for aluminium taken because the kit's documents on this machine give none that could be read. The top netlist carries 120 fF of estimated routing on each gate and channel line between the shifters and the banks. The banks' own wiring comes from their extraction.

### Bank cells

Bit k of a bank is a cap_cmim from rf to node `top`, and two sg13_hv_nmos devices (L 0.45 um) in series from `top` to vss with node `mid` between them. Each gate is tied to g_k, and `top` and `mid` to c_k, through their own rhigh resistor. The MIM's bottom plate (Metal5, the plate nearer the substrate) is on rf, so that its capacitance to substrate adds to the fixed part of the bank and not to the switch's Coff. The fixed cap of each bank is turned the same way.

| State | g_k | c_k | Channel nodes |
|---|---|---|---|
| on | vddh | 0 | at 0 V |
| off | 0 | vdd | reverse biased by vdd |

The middle bank carries twice the capacitance of an end bank. Bits 0 to 4 are binary, and bits 5, 6 and 7 are each 1.5 LSB smaller than one LSB plus the sum of the bits below, so a carry overlaps instead of leaving a gap.

The drawn switches carry a capacitance that the schematic does not: the kit's device cell couples its source and drain strips by about 0.59 fF for each neighbouring pair of 5 um fingers. On the extracted banks each switch's Coff is about 1.6 times its schematic value, so Con/Coff falls from 5.4 to about 3.3, and the range at 1.8 GHz first fell from 56.2 to 46.1 deg at typ. Every bit's MIM was then enlarged 12 % and the fixed caps cut by 100 fF (end) and 200 fF (middle), which restored the range (doc/failures.rst, F-26). Bit bench figures at 2.1 GHz, typical corner, extracted banks (the bit bench run once beside the CI run; `make bits` runs it at typ, slow_hot and fast_cold):

| Bank | LSB step | All off | All on | Q all on | Con/Coff, bits 3 to 7 |
|---|---|---|---|---|---|
| end | 3.47 fF | 533 fF | 1497 fF | 17.9 | 3.4 to 3.6 |
| middle | 7.14 fF | 1032 fF | 2966 fF | 17.9 | 3.4 to 3.6 |

Every bit has an on-state Q of at least 13.6 at typ. The three smallest cells of the end bank have Con/Coff of 2.1, 2.5 and 2.9, because the bias resistors and the device cell add fixed capacitance. The map absorbs this, and the range and step rows are met with it. Gate and channel nodes settle with time constants of at most 36 ns at typ.

### Drawn banks

layout/banks.tcl draws both banks in Magic from the kit's device generators, with every size read from the two schematics. Each bit's MIM sits above its own switch units, in weight order along the rf rail, with the bias resistors beside them. Every unit is the same generated device pair, so a switch scales by whole units. The PNGs are made by `make layout_plots`.

| Bank | Area | Size | Extracted wiring |
|---|---|---|---|
| bank_end | 33,374 um2 | 245.9 x 135.7 um | 1288 fF |
| bank_mid | 45,273 um2 | 298.1 x 151.8 um | 2042 fF |

![End bank](doc/plots/bank_end.png)

![Middle bank](doc/plots/bank_mid.png)

Magic extracts each finger as a device of its own (986 hv nmos in the three banks against 48 instances in the schematic), and a sparams run took 1701 s instead of 230 s. For the vernier's runs, layout/compact.tcl merges the parallel fingers into one instance with m and sends the coupling capacitors under 0.1 fF (about 9 fF a bank) to vss, half at each end. Before the MIMs were enlarged, the merged netlist gave a range of 46.15 deg at 1.8 GHz at typ, where Magic's own netlist gave 46.1 deg, and grounding the small couplings moved the range by 0.01 deg and the step by 0.0002 deg. Parallel fingers merged with m share one mismatch draw, so the switches' own mismatch in the step row's samples is that of a single finger, which is pessimistic. Each bank's own settling row runs on Magic's netlist.

### Shifter

The gate line comes from a cross-coupled sg13_hv_pmos latch with sg13_hv_nmos pull-downs, an inverter, and a last stage of 16 um (pmos) and 6 um (nmos). The last stage has break-before-make: its pull-up is driven by a NAND and its pull-down by a NOR, each gated by a skewed sense of the other device's gate, so neither output device turns on before the other is off. The channel line comes from a chain of three sg13_hv inverters on vdd, the last 40 and 16 um, so it never carries vddh and leaks little when hot. Neither state draws static current. At slow_cold the latch still flips with its pull-downs at half their size, so it has at least twice the pull-down current that it needs (`make shifter`).

## Supplies and power-up

| Supply | Range |
|---|---|
| vdd (logic, channel lines) | 1.08 to 1.32 V |
| vddh (gate lines) | 3.0 to 3.6 V |
| Temperature | -40 to 125 C |

Bring vdd up first and take vddh down first. If vddh comes up while vdd is absent, a power-on clear in the vddh domain (a cap_cmim on each side of the latch) sets every gate line high. With the channel lines at 0 this is the on state, in which no junction is forward biased and no current flows. The powerseq bench shows it at every corner, as rows of the project's own (CI run):

| Figure | Row | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| Gate line with vddh up and vdd absent, share of vddh | at least 95 % | 100 % | 100 % | 100 % | 100 % |
| Channel line then | within 0.05 V of 0 | 0.00001 V | 0.000002 V | 0.00002 V | 0.00002 V |
| Static current from vddh with vdd absent | at most 1 uA | 0.0003 uA | 0.0007 uA | 0.0002 uA | 0.0003 uA |
| Largest static current of any later phase | at most 1 uA | 0.0020 uA | 0.0027 uA | 0.0017 uA | 0.0015 uA |
| Lowest gate or channel line voltage | at least -0.3 V | -0.067 V | -0.057 V | -0.059 V | -0.071 V |

## Switching

The map loads all eight bank lines on one clock edge. A bit that turns on closes within a few ns, while a bit that turns off must first discharge its gate, so for a short time after a change the bank holds more capacitance than either end state. The function bench prints the phase excursion of every transition:

| Transition (phase words) | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| 0 to 127 | 4.0 deg | 1.1 deg | not finished | 4.7 deg |
| 127 to 0 | 0.2 deg | 0.1 deg | not finished | 0.1 deg |
| 0 to 85 | 3.4 deg | 1.3 deg | not finished | 5.9 deg |
| 85 to 63 | 20.1 deg | 20.1 deg | not finished | 18.7 deg |
| 63 to 64, midscale | 28.0 deg | 26.3 deg | not finished | 27.6 deg |

The midscale step swings the phase furthest beyond its end values, because the bits that turn on (0 and 7) close before the six that turn off have opened. Software that steps the phase word in a closed loop should allow for this, or step through the table one entry at a time.

The function bench carries the package: one bond wire of 1 nH and 0.1 ohm on vdd and on vddh, two in parallel on vss, and 100 pF (vdd) and 200 pF (vddh) of on-chip MIM decoupling. The RF ports and the logic are referenced to the board, so ground bounce on vss appears at rf_out.

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Ground bounce on vss, whole run | 20.0 mV | 19.7 mV | not finished | 25.1 mV |
| Droop of vdd | 23.8 mV | 23.6 mV | not finished | 30.3 mV |
| Droop of vddh | 28.2 mV | 26.7 mV | not finished | 34.3 mV |
| Charge from vddh, midscale step | 32.5 pC | 28.8 pC | not finished | 36.8 pC |
| Peak current from vddh, midscale step | 8.4 mA | 5.7 mA | not finished | 12.5 mA |

Most of the midscale charge is what the gate lines themselves need. The vss bond wires also carry the banks' RF return current, so they sit in series with every shunt arm: with two of them (0.5 nH) the span of the function run at typ is 71.9 deg, where the sweep on an ideal ground gives 66.9 deg at 2.1 GHz. The calibration absorbs this, but the package's ground inductance must be the one the part is trimmed in, and vss should have as many bond wires as the package allows.

Decouple vddh and vdd on chip with at least these values, close to the shifters.

## Input power and device stress

An off stack holds the RF swing of its node across two devices, with its channel nodes reverse biased by vdd. As the drive rises, the lowest channel node of the port-end bank falls until its junction to the substrate conducts. The figures come from `make onset`, two tones at 6 and 8 dBm per tone on the extracted banks, run once beside the CI run:

| Corner | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Off stack, lowest channel node at 6 dBm per tone | 0.154 V | 0.050 V | 0.040 V | 0.265 V |
| Same, at 8 dBm per tone | -0.111 V | -0.209 V | -0.224 V | -0.003 V |
| Drive at which it first falls below ground | 7.2 dBm | 6.4 dBm | 6.3 dBm | 8.0 dBm |
| Drive at which it is forward biased by 0.3 V | above 8 dBm | above 8 dBm | above 8 dBm | above 8 dBm |
| On stack, lowest channel node at 8 dBm per tone | -0.118 V | -0.185 V | -0.114 V | -0.079 V |

Keep the drive below about 6 dBm per tone to hold every junction reverse biased at every corner. The drives below ground come from the same two runs, by the onset reduction with a threshold of 0 V.

In the on state the channel nodes sit at 0 V and swing by only the on-resistance drop. At fast_cold the upper device's gate holds 3.60 V to its channel and peaks at 3.605 V with two tones of 0 dBm (iip3 bench, CI run). The sg13_hv devices are 3.3 V devices, and the kit's documents on this machine give no absolute maximum that could be read. The held value is the top of the vddh range that the specification allows. An off stack holds at most 1.42 V drain to source on its lower device at fast_cold, and its channel nodes stay at least 0.56 V above ground at slow_cold.

The IIP3 reduction reads each tone's available power from the source node, refuses a record whose time steps are not uniform (the deck holds a fixed 10 ps step) and prints the largest empty bin near the products beside each figure. `make iip3slope` confirms the third-order slope between -10 and 0 dBm per tone at typ. Its record was made on the schematic banks before they were drawn: the all-on products rise 2.99 dB per dB and the all-off products 3.21 dB per dB, so the all-off IIP3 falls slowly with drive (39.6 dBm at -10 dBm, 38.5 dBm at 0 dBm per tone).

## Quiescent current

The transistor part with codes static, from the quiescent bench on the extracted banks at the four corners (`make quiescent`) and at the hot crossing at low supply (`make crossings`), each run once beside the CI run:

| Corner | typ | slow_hot | slow_cold | fast_cold | ff, bcs, 125 C, vdd 1.08 V |
|---|---|---|---|---|---|
| Transistor part, worst static word (uA) | 0.00016 | 0.017 | 0.000001 | 0.00036 | 0.243 |

Word 0 draws the most at every corner, because with every bit off the channel lines hold all the banks' channel junctions reverse biased at vdd.

The map's share is not counted yet, so the quiescent row stays open.

## Crossings

The shortest bench of each block was run once at the crossings that the specification's ranges allow, on the extracted banks (`make crossings`, crossings/crossings.toml, run once beside the CI run). The slow and cold crossing is the slow_cold corner, whose sweep figures are the CI run's.

| Crossing | Process, passives | Temperature, vdd, vddh | Range at 1.8 GHz | Worst loss at 2.4 GHz | Least return loss | Settling error at 500 ns | Slowest node to 1 % | Iq, transistor part | Q all on, end bank | Latch at half pull-down | Gate line with vdd absent |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss, wcs | -40 C, 1.08 V, 3.0 V | 59.2 deg | 2.08 dB | 14.3 dB | 0.049 % | 315 ns | 0.000001 uA | 18.5 | flips | 100 % |
| ff_bcs_hot_low | ff, bcs | 125 C, 1.08 V, 3.0 V | 49.3 deg | 2.50 dB | 14.8 dB | 0.00000006 % | 127 ns | 0.24 uA | 14.7 | flips | 100 % |
| ff_wcs_hot_low | ff, wcs | 125 C, 1.08 V, 3.0 V | 59.5 deg | 3.33 dB | 14.7 dB | 0.0013 % | 222 ns | 0.24 uA | 12.1 | flips | 100 % |
| ss_bcs_cold | ss, bcs | -40 C, 1.08 V, 3.0 V | 48.8 deg | 1.54 dB | 14.4 dB | 0.00006 % | 180 ns | 0.000001 uA | 22.7 | flips | 100 % |
| ss_bcs_hot | ss, bcs | 125 C, 1.08 V, 3.0 V | 48.3 deg | 2.66 dB | 14.9 dB | 0.0000001 % | 133 ns | 0.017 uA | 12.9 | flips | 100 % |
| ff_wcs_cold | ff, wcs | -40 C, 1.32 V, 3.6 V | 60.4 deg | 1.88 dB | 14.3 dB | 0.039 % | 307 ns | 0.00036 uA | 22.4 | flips | 100 % |
| ff_wcs_hot | ff, wcs | 125 C, 1.32 V, 3.6 V | 60.0 deg | 3.16 dB | 14.7 dB | 0.0011 % | 219 ns | 0.27 uA | 13.4 | flips | 100 % |

Every row holds at every crossing. The least range is 48.3 deg, at ss with bcs passives and 125 C, so the crossings of slow switches with low MIM are now the least, ahead of the ff, bcs, 125 C, vdd 1.08 V crossing (49.3 deg) that bounded the schematic. The loss-spread stretch row is missed at every hot crossing, as at slow_hot.

## Calibration map

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz clock |
| rst_n | in | asynchronous reset, active low |
| phase[6:0] | in | phase word |
| trim_we | in | table write enable, one clock a write |
| trim_addr[6:0] | in | table entry to write |
| trim_data[7:0] | in | bank word to write |
| bank[7:0] | out | bank word to the shifters |

Reset clears the bank word to 0 (all bits off) and loads the table with the linear map, entry p being {p[6:0], p[6]}, so the vernier works uncalibrated straight after reset. The output register loads the entry that the phase word selects, on one rising edge for all eight lines, whenever the phase word differs from the one last loaded or that entry has just been written. The table and the output register sit behind clock gates, so with the codes static only the gating cells see the clock.

The map's share of the quiescent current must be taken from the routed netlist, with its clock tree and extracted wire capacitance, the clock at 50 MHz and every other input static. A synthesised netlist has no clock buffers or clock wiring, and the 4.2 uA left after leakage is only 70 fF switched at 1.2 V and 50 MHz. The few root clock gates are to be placed beside the clock pin.

### Production trim

The trim table of one part is built from its own sweep.

1. Measure S21 at 2.1 GHz for all 256 bank words, with the bank word forced through the table (write each word to one entry and select it).
2. Take the phase lag of each state relative to bank word 0. Bank 0 must have the least lag and bank 255 the most.
3. Pick 128 states with the lag rising, entry 0 = bank 0 and entry 127 = bank 255, so that the largest step between neighbouring entries is as small as it can be. `build/venv/bin/python -m vernier_rf.trim DIR` does this on a folder of Touchstone files and writes the table as 128 hex lines.
4. Write the 128 entries after every power-up, one clock each with trim_we high.

## Sign-off and open items

CI installs what it uses, builds the netlists, the map and both bank layouts, runs the reduction tests and then `signoff run` on each configuration in signoff/. The vernier ends SIGNOFF OPEN: every item that fails is listed in signoff/pending with its reason. Not built yet are the real-number model and its agreement row, the map's self-checking bench, reset test and routed flow, the quiescent figure with the map's power, and the planted faults in the model and the logic. Both banks end SIGNOFF PASS, with drc, lvs, pex and their settling row, and two planted faults in bank_end.toml:

| Fault | Slip | Caught by |
|---|---|---|
| gate_line_short | the lower gate line of each row of units stops one unit short in layout/banks.tcl | lvs |
| msb_gate_resistor | the end bank's most significant gate resistors entered as 37 um instead of 3.7 um, which the schematic and the drawing both take | the settling row (bank_settle) |

Rows of the project's own, in signoff/vernier.toml, hold the whole-circuit run to the bank word that reached the shifters and to the phase of three middle words, and the power-on state of the shifters.

## Run times

Every bank state's operating point still goes through gmin stepping (doc/failures.rst, F-20). One operating point takes about 189 iterations at typ and 202 at fast_cold (eight states of the trim deck on the extracted banks), at about 4 ms an iteration. Inside the CI run, with eight runs sharing the eight cores, one run of each bench took:

| Bench | typ | fast_cold |
|---|---|---|
| sparams (256 states, 13 frequencies) | 233 s | 266 s |
| trim (256 states at 2.1 GHz, one part) | 229 s | 262 s |
| iip3 (two states, 120 ns each at a fixed 10 ps step) | 351 s | 385 s |
| settle | 31 s | 37 s |
| function (720 ns, with the map in d_cosim) | 1,432 s | more than 1,800 s (2,483 s alone) |

The whole CI run took 5,192 s (1 h 27 min) of wall time on 8 cores and 31,552 s of CPU time (30,429 s user and 1,123 s system, the shell and every child). The 84 trim runs alone took 22,413 s of it. On 2 cores the run would need at least 15,800 s (4.4 hours), far over CI's 120 minutes, and on 8 cores it misses the 30 minutes aimed at. That run ended SIGNOFF FAIL on two items, both mended since: one state of one slow_cold mismatch sample failed its operating point (trim now runs such a state again from node sets taken from its bank word, F-28), and the function runs at slow_cold and fast_cold passed the 30-minute limit of a run (the function and iip3 benches now allow 60). The mended trim bench was run again on that sample's own header and netlist from the CI run: state 28 failed as before, converged on its second run without gmin stepping, and the sample's largest step came to 0.7475 deg, and the function bench was run again at slow_cold and fast_cold with the new allowance (fast_cold finished in 2,483 s, slow_cold had not finished after 50 minutes). The whole CI run was not repeated.

## References

- R. Amirkhanzadeh Antiohos, High Resolution Integrated Passive Phase Shifters for Future Wireless Communications, PhD thesis, Victoria University, 2015: chapter 7 (capacitor-loaded line, unit cell and switch sizing).
- R. Eslampanah, Adaptive Duplexer Control for Wireless Transceivers, PhD thesis, Victoria University, 2016: chapter 4 (adaptive duplexer and its step size).

Design review findings are in doc/design_review.rst, and design failures met on the way in doc/failures.rst.
