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

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads). No block has been drawn or extracted yet, so no figure is from an extracted layout. The figures are those of the sign-off run that `.ci/run` makes (`signoff run signoff/vernier.toml`, all four corners, 20 mismatch samples for the step row), whose table signoff writes to build/signoff/vernier/spec/table.md. That run ends SIGNOFF OPEN, with every failing item on the pending list.

| Row | Limit | Typical | Worst corner | Bench |
|---|---|---|---|---|
| Phase range at 1.8 GHz | at least 45 deg | 56.2 deg | 52.2 deg (fast_cold) | sparams |
| Largest step after the map, 2.1 GHz | at most 0.9 deg | 0.687 deg | 0.753 deg (slow_cold) | trim |
| Same, every mismatch sample with its own table | at most 0.9 deg | 0.684 to 0.692 deg | 0.755 deg (slow_cold) | trim |
| Worst insertion loss at 2.4 GHz | at most 4.5 dB | 1.88 dB | 2.71 dB (slow_hot) | sparams |
| Least return loss, both ports, 1.8 to 2.4 GHz | at least 10 dB | 14.3 dB | 13.2 dB (fast_cold) | sparams |
| IIP3, all-on (stretch 30 dBm) | at least 20 dBm | 58.0 dBm | 52.0 dBm (slow_hot) | iip3 |
| IIP3, all-off (stretch 30 dBm) | at least 20 dBm | 38.6 dBm | 37.4 dBm (slow_hot) | iip3 |
| Settling error 500 ns after 0x7F to 0x80 and back | at most 1 % | 0.0001 % | 0.011 % (slow_hot) | settle |
| Quiescent current, both supplies | at most 5 uA | not counted yet | | quiescent |
| Phase span of the whole circuit, words 0 to 127, 2.1 GHz | at least 45 deg | 69.4 deg | 63.9 deg (fast_cold) | function |
| Loss spread over all states (stretch) | at most 1.5 dB | 1.07 dB | 1.88 dB (slow_hot), missed | sparams |

The quiescent bench prints only its transistor part, 0.059 uA at typ, because the map's power is not counted yet, so it prints no total and the row stays open. The loss-spread stretch row is missed at slow_hot, as the line budget expected.

Figures by corner, from the same run:

| Figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| Range at 1.8 GHz (deg) | 56.2 | 59.6 | 60.6 | 52.2 |
| Largest step after the map (deg) | 0.687 | 0.736 | 0.753 | 0.626 |
| Same, 20 mismatch samples (deg) | 0.684 to 0.692 | 0.732 to 0.739 | 0.749 to 0.755 | 0.625 to 0.630 |
| Worst loss at 2.4 GHz (dB) | 1.88 | 2.71 | 2.03 | 1.45 |
| Least return loss (dB) | 14.3 | 14.5 | 14.3 | 13.2 |
| Loss spread (dB) | 1.07 | 1.88 | 1.25 | 0.65 |
| IIP3 all-off (dBm) | 38.6 | 37.4 | 38.5 | 39.5 |
| IIP3 all-on (dBm) | 58.0 | 52.0 | 54.7 | 61.8 |
| Settling error at 500 ns (%) | 0.0001 | 0.011 | 0.006 | 0.000005 |
| Whole-circuit span (deg) | 69.4 | 73.9 | 75.5 | 63.9 |
| Middle words against the line's shape (% of span) | 0.32 | 0.61 | 0.57 | 0.27 |
| Excursion from word 63 to 64 (deg) | 28.1 | 27.8 | 30.2 | 27.2 |

The whole-circuit run agrees with the S-parameter sweep: its span of 69.4 deg at typ compares with a range of 68.6 deg at 2.1 GHz, and it reads the expected bank word on b0 to b7 in every segment at every corner. The largest step of the reset table, before calibration, is 0.704 deg at typ.

The IIP3 of the all-on state is limited by the simulator's noise floor (its third-order products sit near -115 dBm), so those figures are lower bounds.

Peak voltages at two tones of 0 dBm on the port-end bank, typical corner: an off stack holds at most 1.33 V gate to channel and 1.26 V drain to source, and its channel nodes stay at least 0.57 V above ground, so no junction is forward biased.

![Phase and loss against bank word](doc/plots/phase_loss.png)

![Phase steps before and after the map](doc/plots/steps.png)

The plots are made by `make characterise` from the typical sparams and trim runs.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, ngspice with its d_cosim and Icarus code models, Icarus Verilog, Tcl, Python 3 and the `signoff` command. `signoff` is the sign-off tool that this project needs: it judges the benches against the specification table, and only a last line that reads SIGNOFF PASS is signed off. While rows stay open it ends with SIGNOFF OPEN, and every open item is listed in signoff/pending with its reason.

To install the Python packages and characterise the typical corner, printing the table and writing the plots:

    make install characterise

To run the tests and the whole sign-off, as CI does:

    bash .ci/run

The reduction tests alone run with `make test`. The design benches that are not rows run with `make bits` (bit cells at typ, slow_hot and fast_cold) and `make powerseq` (supply sequencing at slow_cold and fast_cold), and write their records to build/records/.

## Blocks

| Block | Source | Ports |
|---|---|---|
| vernier | spice/vernier.spice | rf_in, rf_out, b0..b7, vdd, vddh, vss |
| bank_end, bank_mid | xschem/bank_end.sch, xschem/bank_mid.sch | rf, g0..g7, c0..c7, vss |
| bank_bit | xschem/bank_bit.sch | rf, g, c, vss |
| shifter | xschem/shifter.sch | d, g, c, vdd, vddh, vss |
| coil | spice/coil.spice | a, b, vss |
| vernier_map | rtl/vernier_map.sv | clk, rst_n, phase[6:0], trim_we, trim_addr[6:0], trim_data[7:0], bank[7:0] |

There is one ground, vss, which is both RF ground and substrate. The coils are lumped models (3.0 nH with a Q of 15 at 2.1 GHz and 20 fF to substrate at each end) and sit outside the drawn core. The top netlist carries estimated wire loads at the bank ports and on the control lines until the banks are drawn.

### Bank cells

Bit k of a bank is a cap_cmim from rf to node `top`, and two sg13_hv_nmos devices (L 0.45 um) in series from `top` to vss with node `mid` between them. Each gate is tied to g_k, and `top` and `mid` to c_k, through their own rhigh resistor.

| State | g_k | c_k | Channel nodes |
|---|---|---|---|
| on | vddh | 0 | at 0 V |
| off | 0 | vdd | reverse biased by vdd |

The middle bank carries twice the capacitance of an end bank. Bits 0 to 4 are binary, and bits 5, 6 and 7 are each 1.5 LSB smaller than one LSB plus the sum of the bits below, so a carry overlaps instead of leaving a gap. Bit bench figures at 2.1 GHz, typical corner (`make bits`):

| Bank | LSB step | All off | All on | Q all on | Con/Coff, bits 3 to 7 |
|---|---|---|---|---|---|
| end | 3.97 fF | 445 fF | 1411 fF | 21.6 | 5.4 |
| middle | 7.87 fF | 884 fF | 2816 fF | 21.6 | 5.4 |

Every bit has an on-state Q of at least 15.9 at typ and 9.5 at slow_hot. The three smallest cells miss the planned Con/Coff of 5 (3.4, 4.2 and 5.0 in the end bank), because the bias resistors and the device edges add fixed capacitance. The map absorbs this, and the range and step rows are met with it. Gate nodes settle with time constants of at most 12 ns and channel nodes of at most 30 ns at typ.

### Shifter

The gate line comes from a cross-coupled sg13_hv_pmos latch with sg13_hv_nmos pull-downs, followed by a vddh inverter chain. The channel line comes from an sg13_lv inverter chain on vdd, so it never carries vddh. Neither state draws static current. At slow_cold the latch still flips with its pull-downs at half their size, so it has at least twice the pull-down current that it needs, and both lines settle within 1 % in 10 ns into the load of three banks at every corner (`make shifter`, which runs the shifter_drive bench with estimated bank loads). The last stage of the gate line has no break-before-make, so a shifter that switches draws up to 45 mA from vddh for well under a nanosecond (29 pC at fast_cold). Decouple vddh close to the shifters.

## Supplies and power-up

| Supply | Range |
|---|---|
| vdd (logic, channel lines) | 1.08 to 1.32 V |
| vddh (gate lines) | 3.0 to 3.6 V |
| Temperature | -40 to 125 C |

Bring vdd up first and take vddh down first. If vddh comes up while vdd is absent, a power-on clear in the vddh domain (a cap_cmim on each side of the latch) sets every gate line high. With the channel lines at 0 this is the on state, in which no junction is forward biased and no current flows. `make powerseq` shows it at slow_cold and fast_cold: the gate line comes up at vddh with vdd absent, then follows d once vdd is up, and the static current from vddh is below 1 nA in every phase.

## Switching

The map loads all eight bank lines on one clock edge. A bit that turns on closes within a few ns, while a bit that turns off must first discharge its gate, so for a short time after a change the bank holds more capacitance than either end state. The function bench prints the phase excursion of every transition. The midscale step from phase word 63 to 64 swings the phase by 27 to 30 deg beyond its end values over the corners, because the bits that turn on (0 and 7) close before the six that turn off have opened. The step from 85 to 63 swings 18 to 22 deg. Software that steps the phase word in a closed loop should allow for this, or step through the table one entry at a time.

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
3. Pick 128 states with the lag rising, entry 0 = bank 0 and entry 127 = bank 255, so that the largest step between neighbouring entries is as small as it can be. `python3 -m vernier_rf.trim DIR` does this on a folder of Touchstone files and writes the table as 128 hex lines.
4. Write the 128 entries after every power-up, one clock each with trim_we high.

## Sign-off and open items

CI installs what it uses, builds the netlists and the map, runs the reduction tests and then `signoff run signoff/vernier.toml`. The result is SIGNOFF OPEN: every item that fails is listed in signoff/pending with its reason. Not built yet are the real-number model and its agreement row, the map's self-checking bench, reset test and routed flow, the quiescent figure with the map's power, the drawn and extracted banks, and the four planted faults.

Rows of the project's own, in signoff/vernier.toml, hold the whole-circuit run to the bank word that reached the shifters and to the phase of three middle words.

## Run times

One run of each bench at the typical corner, each on one core of 8:

| Bench | Wall time |
|---|---|
| settle | 21 s |
| iip3 (two states, 120 ns each at 10 ps steps, run as plain ngspice on the same deck) | 260 s |
| function (720 ns at up to 20 ps steps) | 638 s |
| sparams (256 states, 13 frequencies) | 168 s |
| trim (nominal and 20 mismatch samples, 8 at a time) | 985 s |

The whole CI run took 4,507 s (75 minutes) on 8 cores, well over the 30 minutes aimed at. The trim bench takes about 56 minutes of it: 84 runs of 256 operating points, each of which goes through gmin stepping because of the shifter latches, and a fast_cold run takes 450 to 840 s.

## References

- R. Amirkhanzadeh Antiohos, High Resolution Integrated Passive Phase Shifters for Future Wireless Communications, PhD thesis, Victoria University, 2015: chapter 7 (capacitor-loaded line, unit cell and switch sizing).
- R. Eslampanah, Adaptive Duplexer Control for Wireless Transceivers, PhD thesis, Victoria University, 2016: chapter 4 (adaptive duplexer and its step size).

Design review findings are in doc/design_review.rst, and design failures met on the way in doc/failures.rst.
