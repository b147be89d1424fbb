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

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the user guide: pins, operating conditions, characteristics by corner, curves, switching, supplies and power-up, quiescent current, input power, the production trim procedure, areas and the real-number model.

## Results

Both capacitor banks are drawn and extracted with their wiring resistance, and every vernier row runs on the extracted banks (reduced netlists held against Magic's own by rows at every corner, see Reduced bank netlists), with the shifters, coils and top-level routing as schematic (transistors with junction areas and estimated wire loads). The figures below come from the CI run of commit 6fbecec on a clean clone held to two cores (`signoff run` on signoff/vernier.toml at all four corners with 20 mismatch samples for the step row, signoff/bank_end.toml and signoff/bank_mid.toml). Both banks ended SIGNOFF PASS and the vernier SIGNOFF OPEN: every row is met but the midscale step's excursion, a row of the project's own that stands with its planted fault on signoff/pending. The datasheet gives every figure by corner.

| Row | Limit | Typical | Worst corner | Source | Bench |
|---|---|---|---|---|---|
| Phase range at 1.8 GHz | at least 45 deg | 52.2 deg | 47.6 deg (fast_cold) | extracted | sparams |
| Largest step after the map, 2.1 GHz | at most 0.9 deg | 0.640 deg | 0.706 deg (slow_cold) | extracted | trim |
| Same, every mismatch sample with its own table | at most 0.9 deg | 0.640 to 0.648 deg | 0.712 deg (slow_cold) | extracted | trim |
| Worst insertion loss at 2.4 GHz | at most 4.5 dB | 2.46 dB | 4.03 dB (slow_hot) | extracted | sparams |
| Least return loss, both ports, 1.8 to 2.4 GHz | at least 10 dB | 14.2 dB | 14.0 dB (fast_cold) | extracted | sparams |
| IIP3, all-on (stretch 30 dBm) | at least 20 dBm | 55.4 dBm | 49.8 dBm (slow_hot) | extracted | iip3 |
| IIP3, all-off (stretch 30 dBm) | at least 20 dBm | 41.4 dBm | 39.8 dBm (slow_hot) | extracted | iip3 |
| Settling error 500 ns after 0x7F to 0x80 and back | at most 1 % | 0.0018 % | 0.092 % (slow_cold) | extracted | settle |
| Same, each bank alone, driven as by the shifters | at most 1 % | 0.0014 % | 0.071 % (slow_cold) | extracted, Magic's netlist | bank_settle |
| Quiescent current, both supplies, codes static | at most 5 uA | 4.13 uA | typ only | extracted banks, routed map | quiescent |
| Phase span of the whole circuit, words 0 to 127, 2.1 GHz | at least 45 deg | 68.5 deg | 62.6 deg (fast_cold) | extracted | function |
| Model against the transistors, RMS over the 128 words, 2.1 GHz | at most 0.3 deg | 0.0032 deg | 0.0071 deg (slow_hot) | model | model |
| Map bench: failed checks, and unknown outputs after reset | 0 and 0 | 0 and 0 | no corner | RTL in Icarus | map_tb |
| Map's worst slack after routing, slow and fast corners | at least 0 ns | | 0.375 and 0.126 ns (hold) | routed map | map_flow |
| Map's routing and DRC violations | 0 | 0 | | routed map | map_flow |
| Line's least carry overlap at bits 5 to 7 (own row) | at least 1 LSB | 1.31 LSB | 1.17 LSB (slow_hot) | extracted | bit |
| Reduced against Magic's netlists, each bit's series resistance (own row) | at most 0.75 % | 0.17 % | 0.19 % (fast_cold) | extracted | reduce_compare |
| Midscale step, largest excursion of the phase, words 63 to 64 and back (own row) | at most 10 deg | 10.8 deg | 21.5 deg (fast_cold), missed, pending | extracted | midscale |
| Largest rise of a gate line above on-chip vddh while switching (own row) | at most 20 mV | 3.2 mV | 5.6 mV (slow_cold) | extracted | midscale |
| Loss spread over all states (stretch) | at most 1.5 dB | 1.79 dB | 3.16 dB (slow_hot), missed | extracted | sparams |

The IIP3 rows are specified on schematic transistors and are met on the extracted banks as well. The loss-spread stretch row is missed at every corner but fast_cold (1.03 dB). The quiescent figure is the transistors' part (0.00016 uA) and the map's, 4.13 uA, taken from the routed map with its clock tree and extracted wiring, most of it the three clock gates that take the free-running clock. The model is built from block runs of the same extracted banks, so its error is small. The rows of the project's own hold the whole circuit's bank words and middle words, the power-on state, the model's largest step along the table (0.576 to 0.705 deg), which a sizing slip in a bank moves, the line's carry overlap, and the reduced netlists against Magic's.

Against the drawing before (CI run of commit 3ca8a54), the range at 1.8 GHz fell by 0.2 to 0.4 deg at every corner (52.5, 56.3, 57.3 and 47.8 deg then), because cutting the end bank's bits 5 to 7 back to their overlap took more capacitance from the two end banks than the middle MSB's full weight added. The worst loss at 2.4 GHz rose from 3.98 to 4.03 dB at slow_hot, most of it the wiring's temperature coefficient (Reduced bank netlists).

The map's DRC count leaves out the kit's global density rules, which hold for the whole chip with its fill and not for a block.

In the function bench's package (0.5 nH and 0.05 ohm on vss, `make package` run once on commit 556ff80, datasheet, S-parameters in the package) the least return loss is 11.0 to 11.8 dB over the four corners and the range at 1.8 GHz 51.0 to 60.5 deg. The largest vss inductance that keeps the return loss at 10 dB and the range at 45 deg is 1.30 nH, set by fast_cold and slow_cold, so with vdd and vddh each bonded through about 1 nH and decoupled on chip as in that package, the vss lead, bond wires and package together must stay below it; those supply leads carry part of the RF return. It was 2.17 nH on the drawing before.

## Running it

You need the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), xschem, Magic, ngspice with its d_cosim and Icarus code models, OpenVAF, Icarus Verilog, OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow) with OpenROAD, Yosys and KLayout, Tcl, Python 3 with venv and the `signoff` command. `signoff` is the sign-off tool that this project needs: it judges the benches against the specification table, and only a last line that reads SIGNOFF PASS is signed off. While rows stay open it ends with SIGNOFF OPEN, and every open item is listed in signoff/pending with its reason.

`make install` puts numpy, scikit-rf, matplotlib, pytest and klayout into a virtual environment under build/venv, which every target uses. To install, build and characterise the typical corner:

    make install characterise

To run the tests and the whole sign-off, as CI does:

    bash .ci/run

`make all` builds the netlists, the map for d_cosim, the state sweeps' initial guess (benches/word_guess.va, compiled by OpenVAF), both bank layouts and their extraction with wiring resistance and its reduction, and the map routed once through the stock flow into build/flow (`make map`), which the map_flow and quiescent benches read. The reduction tests alone run with `make test`. The design benches that are not rows, and the records too long for CI, are make targets that write to build/records/:

| Target | What it runs |
|---|---|
| `make bits` | bit cells of both banks at typ, slow_hot and fast_cold, with each bit's Q and series resistance |
| `make reduce_check` | the reduced bank netlists against Magic's full ones, at typ and slow_hot |
| `make shifter` | shifter drive, crowbar current and latch margin at every corner |
| `make powerseq` | supply sequencing at every corner |
| `make quiescent` | quiescent current at every corner |
| `make crossings` | the shortest benches at the crossings of process, passives, supply and temperature |
| `make onset` | two-tone drive at 6 and 8 dBm per tone at every corner, and the drive at which a junction starts to conduct |
| `make iip3slope` | the third-order slope between -10 and 0 dBm per tone at typ |
| `make package` | the S-parameter sweep in the package at every corner, a sweep of the ground lead's inductance, and the largest one that keeps the return loss and range rows |
| `make layout_plots` | the PNGs of both banks in doc/plots |
| `make model_records` | the model's steps at 1.8, 2.1 and 2.4 GHz with each corner's 2.1 GHz table, the typical table held at every corner, and 200 mismatch parts at typ and at slow_cold (records/model.toml) |

## Blocks

| Block | Source | Ports |
|---|---|---|
| vernier | spice/vernier.spice | rf_in, rf_out, b0..b7, vdd, vddh, vss |
| bank_end, bank_mid | xschem/bank_end.sch, xschem/bank_mid.sch, layout/banks.tcl | rf, g0..g7, c0..c7, vss |
| bank_bit | xschem/bank_bit.sch | rf, g, c, vss |
| shifter | xschem/shifter.sch | d, g, c, vdd, vddh, vss, gr (to the rise resistor) |
| coil | spice/coil.spice | a, b, vss |
| vernier_map | rtl/vernier_map.sv | clk, rst_n, phase[6:0], trim_we, trim_addr[6:0], trim_data[7:0], bank[7:0] |

There is one ground, vss, which is both RF ground and substrate. The coils are lumped models (3.0 nH with a Q of 15 at 2.1 GHz and 25 C, 20 fF to substrate at each end) and sit outside the drawn core. Their series resistance rises 3.5e-3 per K, a coefficient for aluminium taken because the kit's documents on this machine give none that could be read. The top netlist carries each gate line's rise resistor (see Shifter) and 120 fF of estimated routing on each gate and channel line between the shifters and the banks. The banks' own wiring comes from their extraction with resistance.

### Bank cells

Bit k of a bank is a cap_cmim from rf to node `top`, and two sg13_hv_nmos devices (L 0.45 um) in series from `top` to vss with node `mid` between them. Each gate is tied to g_k, and `top` and `mid` to c_k, through their own rhigh resistor. The MIM's bottom plate (Metal5, the plate nearer the substrate) is on rf, so that its capacitance to substrate adds to the fixed part of the bank and not to the switch's Coff. The fixed cap of each bank is turned the same way.

| State | g_k | c_k | Channel nodes |
|---|---|---|---|
| on | vddh | 0 | at 0 V |
| off | 0 | vdd | reverse biased by vdd |

The middle bank carries twice the capacitance of an end bank. Bits 0 to 4 are binary, and bits 5, 6 and 7 are each 1.5 LSB smaller than one LSB plus the sum of the bits below, so a carry overlaps instead of leaving a gap. The map discards the overlap, but it cannot bridge a gap, so the overlap is a row: the bit bench prints each bank's overlap at bits 5, 6 and 7 (the lower steps and one LSB, less the bit's step, in the bank's own LSB) and the line's, weighted by the three banks' LSB steps together, and the line's least overlap must be at least 1 LSB at every corner (row carry_overlap).

The drawn switches carry a capacitance that the schematic does not: the kit's device cell couples its source and drain strips by about 0.59 fF for each neighbouring pair of 5 um fingers, and each large bit's top-plate sheet lies under the vss plane. Every bit's MIM was therefore enlarged 12 % (doc/failures.rst, F-26), those of the bits under a sheet by 5 to 9 % more, and the fixed caps cut to 7.09 um (end) and 11.16 um (middle) square (F-35). That closed the carries (F-37), so the end bank's bits 5, 6 and 7 were cut back to MIMs of 10.76, 15.17 and 21.28 um, which gives the plan's 1.5 LSB of overlap at slow_hot, the worst corner. The middle bank's MSB would pass the MIM generator's 30 um side, so it is two plates of 21.535 um side by side, centred under the rf feed, at its full weight.

Carry overlaps in each bank's own LSB and in the line's (bit bench, reduced netlists, CI run of commit 556ff80):

| Corner | End bank, bits 5, 6, 7 | Middle bank, bits 5, 6, 7 | Line, bits 5, 6, 7 |
|---|---|---|---|
| typ | 1.67, 1.81, 1.85 | 1.17, 0.83, 1.52 | 1.42, 1.31, 1.69 |
| slow_hot | 1.50, 1.60, 1.62 | 1.10, 0.75, 1.57 | 1.30, 1.17, 1.59 |
| slow_cold | 1.64, 1.78, 1.96 | 1.17, 0.89, 1.55 | 1.40, 1.33, 1.75 |
| fast_cold | 1.76, 1.90, 1.86 | 1.21, 0.81, 1.46 | 1.48, 1.35, 1.66 |

The middle bank's bit 6 overlaps least (0.75 LSB at slow_hot), and the line's least overlap is at bit 6 at every corner. Bit bench figures at 2.1 GHz on the reduced netlists, typical corner, from the same run (`make bits` runs the bench at typ, slow_hot and fast_cold):

| Bank | LSB step | All off | All on | Q all on | Con/Coff, bits 3 to 7 |
|---|---|---|---|---|---|
| end | 3.50 fF | 601 fF | 1539 fF | 15.4 | 2.8 to 3.5 |
| middle | 7.20 fF | 1171 fF | 3101 fF | 14.7 | 2.8 to 3.2 |

The three smallest cells of the end bank have Con/Coff of about 2.0, 2.4 and 2.9, because the bias resistors and the device cell add fixed capacitance. The map absorbs this, and the range and step rows are met with it. Gate and channel nodes settle with time constants of at most 40 ns at typ.

### Drawn banks

layout/banks.tcl draws both banks in Magic from the kit's device generators, with every size read from the two schematics. The drawing follows the RF current, which enters at the rf pin, passes through one bit and leaves by vss:

- The rf node is a band 10 um tall on TopMetal1 and TopMetal2 across the top of the bank, with the rf pin over the MSB, where the coils meet the bank. The MSB sits under the pin and the other bits alternate either side of it, largest nearest, so the MSB's gradient error is also centred.
- Each MIM hangs from the band. Its Metal5 plate, which is on rf, rises into the band and reaches it through TopVia1 along the plate's whole width.
- Each switch grid hangs under its own MIM. Every other row of units is mirrored, so that two rows share one band: a top band carries Metal2 to Metal5 under the top plate, and a vss band carries Metal1 to Metal5 with via arrays at every level.
- The top plate of each bit with more than one row is a TopMetal1 sheet from its MIM over the whole grid, with TopVia1 down into every top band. The vss bands rise through holes in the sheet to TopMetal1 islands and TopVia2.
- vss is a TopMetal2 plane over the grids and everything below them, slotted where it would otherwise run solid for 30 um (Slt.c). It carries a vss pin at each side of the bank and one under the MSB.
- The middle bank's MSB hangs from two MIMs side by side, centred under the rf pin.
- The bias resistors hang under their grids and end on the gate and channel lines at the bottom. The eight channel lines and the eight gate lines run on a 1 um pitch with a vss track between every two of them, 31 tracks in all, so that no control line lies next to another. A gate line swings 3.6 V, and with the gate lines side by side one that stays on between two that rise was kicked 211 mV above vddh at fast_cold (function bench, commit 3ca8a54). With the shields every gate line rises 80 to 88 mV above vddh at fast_cold, all about alike (datasheet, Switching). The shields meet a vss bar at the lines' far end, which rises to the TopMetal2 plane.

| Bank | Area | Size | Magic's resistance netlist | Extracted wiring (pex) |
|---|---|---|---|---|
| bank_end | 39,502 um2 | 245.0 x 161.2 um | 3,906 resistors, 1,006 capacitors, 365 devices | 1761 fF |
| bank_mid | 50,168 um2 | 297.6 x 168.6 um | 7,971 resistors, 1,004 capacitors, 690 devices | 2705 fF |

The areas come from the CI run of commit 556ff80, the sizes from `make layout`, and the netlist counts and pex figures from one run at commit b84e5de, whose drawing is the same. The 31 control tracks made each bank 14 um taller than the drawing before.

![End bank](doc/plots/bank_end.png)

![Middle bank](doc/plots/bank_mid.png)

Both banks are signed off on Magic's extraction with wiring resistance (`parasitics = "rc"`), in their own configurations (drc, lvs, pex, and the settling row on Magic's netlist) and in the vernier's. The table gives each bit's Q and series resistance when on, at 2.1 GHz and typ, from the bit bench on Magic's full resistance netlists, and the part of that resistance that the wiring adds, taken against the same drawing extracted with capacitance alone. It comes from one run of each at commit b84e5de, whose drawing is that of the sign-off run, through a copy of the bit deck that instantiates Magic's netlists and a scratch configuration with `parasitics = "c"` (neither kept in the project). The bench reads each bit at its labelled top node, so the wiring between that node and the MIM counts with the capacitor and not in Rs. The drawing aimed at 0.25 ohm of wiring on the middle MSB's path and twice as much for each bit of half the weight.

| Bit | Q, end | Rs, end | Wiring, end | Q, middle | Rs, middle | Wiring, middle | Wiring aimed at, middle |
|---|---|---|---|---|---|---|---|
| 0 | 12.6 | 862 ohm | 29.1 ohm | 12.8 | 478 ohm | 22.8 ohm | 32 ohm |
| 1 | 12.9 | 478 ohm | 22.1 ohm | 12.6 | 259 ohm | 20.4 ohm | 16 ohm |
| 2 | 12.7 | 257 ohm | 18.9 ohm | 13.1 | 129 ohm | 13.4 ohm | 8 ohm |
| 3 | 13.1 | 129 ohm | 12.9 ohm | 13.1 | 59.4 ohm | 4.52 ohm | 4 ohm |
| 4 | 13.2 | 59.2 ohm | 4.25 ohm | 13.6 | 29.4 ohm | 2.68 ohm | 2 ohm |
| 5 | 13.9 | 30.7 ohm | 2.57 ohm | 13.6 | 15.5 ohm | 1.61 ohm | 1 ohm |
| 6 | 14.0 | 15.5 ohm | 1.54 ohm | 13.6 | 7.89 ohm | 0.94 ohm | 0.5 ohm |
| 7 | 14.1 | 7.84 ohm | 0.88 ohm | 13.1 | 4.10 ohm | 0.64 ohm | 0.25 ohm |

On the same netlists the all-on bank has a Q of 15.4 (end) and 14.6 (middle) against 17.1 and 16.9 with capacitance alone. The wiring misses its aim by a factor of up to 2.6, at the middle MSB. On the earlier drawing a DC solve of Magic's resistor network for that bit (a one-off numpy script over the extraction's node list, not kept in the project) put 0.09 ohm on the rf side, 0.16 ohm on the top side and 0.13 ohm on the vss side, most of it in the 0.2 um Metal2 straps and the device cell's own source and drain metal inside the units, and 0.04 ohm between the two devices. In trials on that drawing that were not adopted, bands 4 um tall instead of 3 um took 0.04 ohm off the path at DC, and the outer straps doubled on Metal3 took 0.07 ohm off the MSB at 2.1 GHz while adding 12 fF to the middle bank's all-off capacitance. The rows do not need the aim, and the worst loss at 2.4 GHz is met with 0.47 dB to spare at slow_hot. The first drawing's wiring had taken the middle MSB's Q to 1.05 (F-34).

### Reduced bank netlists

Magic's resistance netlists have 5,277 elements (bank_end) and 9,665 (bank_mid), and on them the 256-state sparams sweep took 20 minutes at typ on the earlier drawing, more than CI's time allows across every bench and corner, so every vernier row runs on netlists reduced by layout/reduce.tcl. `make extracted` writes build/extracted/bank_end.reduced.spice and bank_mid.reduced.spice, and signoff/vernier.toml gives them to every vernier bench through the cells' `extracted` keys. You can run the reduction by hand:

    tclsh layout/reduce.tcl -share 0.02 -spread 0.2 -control 3 build/extracted/bank_mid.spice build/extracted/bank_mid.reduced.spice

It keeps the resistance on every path that carries current and removes what it can bound. In order, it:

1. drops resistors of 1e12 ohm and over (Magic's ties of floating pieces), unless a piece that carries a device would be left with no DC path;
2. joins the fingers of each device in clusters, so that a cluster becomes one instance with m (areas averaged after each finger is turned to one orientation), as long as the resistance removed from its drain and source nets stays within a share of each net's own resistance, and moves the cluster's gates and bulks to one node each;
3. collapses resistors under 0.01 ohm and eliminates every internal node whose time constant is under 0.1 ps and whose elimination adds no resistors (exact star-mesh elimination, its capacitance handed to its neighbours), and removes a floating piece with capacitance alone as an exact capacitive divider;
4. prunes a resistor whose conductance is under 1e-5 of the total at both of its ends;
5. sends to vss, half at each end, the couplings between two nets other than vss whose sum over all their pieces is under 0.1 fF;
6. gives every wiring resistor a model with the metal's temperature coefficient about 25 C.

Every port and every net's labelled node (xbitK_gate_upper, xbitK_top and so on) keeps its name, so the benches can probe it. Garbled input (no `.subckt` or `.ends`, a value or line that cannot be read) stops the script with an error.

Joining fingers is the step that costs accuracy, because shorting the terminals of the fingers of a device also shorts the wiring between them. The script solves each net with equal currents into the fingers, and groups the fingers whose drain and source potentials for one ampere in all lie in the same step (at most `-spread`) and whose gate and bulk potentials lie in the same step (at most `-control`). The same solve gives the net's own resistance, the sum of each finger's current times its potential, and a bound on what the clusters remove from it: each cluster's nodes are moved to their current-weighted mean potential, and the energy of that move in the resistors around them is at least the resistance lost (Dirichlet principle). While the bound on a drain or source net exceeds `-share` of its own resistance, that net's step is halved. Drains and sources are then joined, and gates and bulks are moved to the node of the cluster nearest its mean potential without being joined, because the bulk net is vss and joining it would short the wiring that carries the lower devices' source current. A fixed step alone took 1.3 % off the middle bank's MSB. A share of 0.5 % on every net tripled the middle bank's devices, and on the drain and source nets alone it still cost every bench about 1.7 times its CPU time (doc/failures.rst, F-39), so `make extracted` sets a share of 2 % with steps of at most 0.2 ohm and 3 ohm. The options set every limit:

| Option | Default | Sets |
|---|---|---|
| -share | 0.005 | largest bound on the resistance that joining removes from a drain or source net, as a fraction of the net's own |
| -spread | 0.05 ohm | largest step of drain and source potentials within which fingers are joined |
| -control | 1 ohm | the same step for gate and bulk |
| -fingers | 1 | 0 keeps every finger |
| -short | 0.01 ohm | resistors collapsed into one node |
| -tau | 1e-13 s | largest time constant of an eliminated node |
| -degree | 30 | most neighbours of an eliminated node |
| -prune | 1e-5 | conductance share under which a resistor is pruned |
| -float | 1e12 ohm | resistors treated as floating ties |
| -coupling | 0.1 fF | couplings sent to vss |
| -ground | vss | ground net |
| -bias | rhigh,rppd,rsil | device models that carry bias current only, never a sink of a net's current |
| -keep | | glob pattern of further nodes to keep (repeatable) |
| -tc | 3.5e-3 per K | temperature coefficient of the wiring about 25 C |
| -rename | | only renames the subcircuit and gives its resistors the coefficient |

The script prints one line with the element and node counts before and after, and the largest share bound of any net.

Magic writes its resistors without a temperature coefficient, so they would keep their 25 C value at 125 C. The script writes a `wiring` model with tnom=25 and tc1 from `-tc` into the subcircuit and gives it to every resistor, and `make extracted` passes Magic's full netlists through `-rename` (bank_end_full and bank_mid_full) to do the same. The coefficient is the coils' 3.5e-3 per K, an assumption, because the kit's documents on this machine give no readable figure for the metals. At slow_hot it raises the worst insertion loss at 2.4 GHz from 3.975 dB to 4.032 dB and the loss spread from 3.108 dB to 3.160 dB, and lowers the range at 1.8 GHz from 55.93 to 55.87 deg (sparams bench run twice on one build of commit 556ff80, with the coefficient and with `-tc 0`).

The reduced netlists have 2,296 elements, 478 nodes and 99 devices for 324 fingers (end) and 3,515 elements, 665 nodes and 131 devices for 648 fingers (middle) in the six-core CI run of commit 556ff80 (a few elements move between builds, F-40), against 2,178 and 458, and 2,879 and 539, with the steps alone on the same extraction. Parallel fingers joined with m share one mismatch draw, so the switches' own mismatch in the step row's samples is that of fewer, larger devices, which is pessimistic. Each bank's own settling row runs on Magic's full netlist. The sweeps, the settling decks and the IIP3 deck factor the matrix with KLU, which is two to three times faster on the banks' resistor meshes and left every state file the same.

The reduction is held to Magic's netlists by the rows of the reduce_compare bench (benches/reduce_compare.sp) at every corner. The bench places each bank alone, and a line of end bank, coil, middle bank, coil and end bank, on the reduced netlists beside the same on Magic's, with the gate and channel lines driven from DC sources through 100 ohm and each state set by alter. On bank words 0 and 255 and each bit alone it compares the two lines' S21, S11 and S22 at 1.8, 2.1 and 2.4 GHz, and each bit's series resistance at 2.1 GHz on each bank alone, found as in the bit bench from the top node with every bit off and with the bit alone on, but with the top node read at the plate of the bit's first capacitor. layout/reduce.tcl adds that test point (NET_plate, on a resistor that carries no current) to the full and the reduced netlists, because the net's own node lies wherever Magic put the label, and there the reduction's error moved between 0.11 and 0.82 % from one extraction of the drawing to another (doc/failures.rst, F-44). Each state is one `sp` analysis, and the banks alone hang from port 5 because sp leaves the node voltages of the last port driven. S11 and S22 agree because the line is symmetric. The S11 and S22 limit is a vector error of 0.005, which moves the least return loss (about 14 dB against 10 dB) by at most 0.25 dB. From the two-core CI run of commit 5f49e9b:

| Row | Limit | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| reduce_rs | 0.75 % | 0.164 % | 0.146 % | 0.144 % | 0.176 % |
| reduce_loss | 0.05 dB | 0.0017 dB | 0.0027 dB | 0.0015 dB | 0.0013 dB |
| reduce_phase | 0.02 deg | 0.0040 deg | 0.0052 deg | 0.0041 deg | 0.0040 deg |
| reduce_s11, reduce_s22 | 0.005 | 0.00015 | 0.00020 | 0.00013 | 0.00011 |

These figures come from the CI run of commit 5f49e9b held to two cores, with each bit read at its capacitor plate. Read at the label's point, reduce_rs had varied with the extraction: 0.17 to 0.19 % and 0.22 to 0.34 % in the two CI runs of commit 6fbecec, and 0.51 to 0.75 % in the CI run of commit 3fa76fb, where it failed at fast_cold (doc/failures.rst, F-40 and F-44).

The worst series resistance is the middle bank's MSB at every corner. Two extractions of the same drawing differ by about 0.3 % on that bit (F-40), but the reduced and the full netlists of one build always come from one extraction. A planted fault enters the share as 2 where the option takes a fraction, and the reduce_rs row catches it. Read at the capacitor plates, six extractions of one drawing gave the correct reduction 0.15 to 0.18 % and the fault 1.10 to 1.23 % (on three of them) at typ, slow_hot and fast_cold, with the deck run outside signoff (F-44).

The reduce_check bench (`make reduce_check`, benches/reduce_check.sp) is kept as a design bench for the settling times. It places a whole line with its shifters on the reduced banks beside one on Magic's netlists and compares the settling time of every gate, top and mid node over the 0x7F to 0x80 step and back, besides S21 on the same words. It takes about 4 CPU minutes a corner and was not run again on the present netlists. On the earlier drawing it gave settling times within 0.35 % at typ and 0.54 % at slow_hot (commit 584f992).

### Shifter

The gate line comes from a cross-coupled sg13_hv_pmos latch with sg13_hv_nmos pull-downs, an inverter, and a last stage of 16 um (pmos) and 6 um (nmos) on one gate. A bit's turn-on edge waits for a replica of a bank gate falling from vddh (rhigh of 8 um into a 10 x 3.4 um hv gate, detected by an hv device at its threshold) and then reaches the gate line through a rise resistor outside the cell, sized for each bit's switch width in spice/vernier.spice (3.26 kohm for bit 7, about 10.5 kohm x mm for bits 3 to 7), so that the switches' gates rise through threshold more slowly. The turn-off edge passes through neither and pulls the line down at once. Because the pull-up and pull-down share one gate, the gate line is driven at every moment, and the rise resistor limits the current while both conduct. Once the gate line is high, a hold device of 16 um ties it to vddh directly, and a weak pull-up on that device's gate lets it go only while the pull-down already pulls the line down. The channel line comes from a chain of three sg13_hv inverters on vdd driven by the gate line itself, so it rises only once the gate line is low and falls as it starts up; the last inverter is 40 and 16 um, so the line never carries vddh and leaks little when hot. Neither state draws static current. At slow_cold the latch still flips with its pull-downs at half their size, so it has at least twice the pull-down current that it needs (`make shifter`).

### Calibration map

rtl/vernier_map.sv holds the 128-entry trim table and the registered bank word. Each register has its own enable, and in the flow the table and the output register sit behind three sg13g2_lgcp_1 clock gates, which flow/place_gates.tcl places beside the clock pin, so that with codes static only those three cells and a short wire see the clock. The flow (flow/, driven by flow/run_flow.tcl) runs the kit's stock OpenROAD flow at 50 MHz with a 5 % derate on both its slow and fast Liberty corners. tb/map_tb.sv checks the map around the real-number model, and its reset test starts from the unknown state that power-up leaves.

## Crossings

The shortest bench of each block was run once at the crossings that the specification's ranges allow, on the banks' reduced resistance netlists (`make -k -j3 crossings`, crossings/crossings.toml, run once from a tree whose circuits, benches and netlists are those of commit 556ff80, from its own extraction). The slow and cold crossing is the slow_cold corner. The quiescent bench prints the map's share at the typical corner alone, so its record at each crossing holds the transistors' part and is marked incomplete for the total, which is a row at typ only.

| Crossing | Process, passives | Temperature, vdd, vddh | Range at 1.8 GHz | Worst loss at 2.4 GHz | Least return loss | Settling error at 500 ns | Slowest node to 1 % | Iq, transistor part | Q all on, end bank | Line's carry overlap | Latch at half pull-down | Gate line with vdd absent |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss, wcs | -40 C, 1.08 V, 3.0 V | 57.0 deg | 2.38 dB | 14.1 dB | 0.094 % | 341 ns | 0.000001 uA | 16.1 | 1.33 LSB | flips | 100 % |
| ff_bcs_hot_low | ff, bcs | 125 C, 1.08 V, 3.0 V | 46.8 deg | 2.82 dB | 14.6 dB | 0.0000006 % | 138 ns | 0.24 uA | 12.7 | 1.23 LSB | flips | 100 % |
| ff_wcs_hot_low | ff, wcs | 125 C, 1.08 V, 3.0 V | 57.0 deg | 3.79 dB | 14.5 dB | 0.0038 % | 242 ns | 0.24 uA | 10.4 | 1.20 LSB | flips | 100 % |
| ss_bcs_cold | ss, bcs | -40 C, 1.08 V, 3.0 V | 46.6 deg | 1.75 dB | 14.1 dB | 0.00021 % | 192 ns | 0.000001 uA | 19.7 | 1.39 LSB | flips | 100 % |
| ss_bcs_hot | ss, bcs | 125 C, 1.08 V, 3.0 V | 45.9 deg | 3.00 dB | 14.6 dB | 0.000001 % | 143 ns | 0.017 uA | 11.3 | 1.22 LSB | flips | 100 % |
| ff_wcs_cold | ff, wcs | -40 C, 1.32 V, 3.6 V | 58.1 deg | 2.16 dB | 14.0 dB | 0.079 % | 333 ns | 0.00036 uA | 19.1 | 1.31 LSB | flips | 100 % |
| ff_wcs_hot | ff, wcs | 125 C, 1.32 V, 3.6 V | 57.5 deg | 3.61 dB | 14.5 dB | 0.0033 % | 239 ns | 0.27 uA | 11.4 | 1.22 LSB | flips | 100 % |

Every row holds at every crossing. The least range is 45.9 deg, at ss with bcs passives and 125 C, 0.9 deg of margin over the 45 deg limit, against 47.6 deg at fast_cold, the least of the four corners. It was 46.1 deg there on the drawing before (commit 584f992): cutting the end bank's bits 5 to 7 back to their overlap cost about 0.2 to 0.3 deg at each crossing that bounds the range (46.8 and 47.1 deg then at ss_bcs_cold and ff_bcs_hot_low, 46.6 and 46.8 deg now), more than the middle MSB's full weight gave back. The loss-spread stretch row is missed at every crossing but ss_bcs_cold.

## Sign-off and open items

CI installs what it uses, runs `make all` (the netlists, the map for d_cosim, the sweeps' initial guess, both bank layouts with their extraction, and the routed map), runs the reduction tests and then `signoff run` on each configuration in signoff/. Both banks end SIGNOFF PASS, with drc, lvs, pex and their settling row. Six planted faults are patches under tests/faults/, each applied by signoff to a copy of the project:

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| gate_line_short | bank_end | the lower gate line of each row of units stops one unit short in layout/banks.tcl | lvs |
| msb_gate_resistor | bank_end | the end bank's most significant gate resistors entered as 37 um instead of 3.7 um, which the schematic and the drawing both take | the settling row (bank_settle) |
| mid_bit6_mim | vernier | the middle bank's bit 6 MIM entered as 25.165 um square instead of 21.565 um, which the drawing takes too | the model's largest step along the table, from its block runs (model_step) |
| map_write_reload | vernier | a write to the entry that the phase word selects never marks the output stale | the map bench (map_bench) |
| reduce_share_percent | vernier | the reduction's share entered in the Makefile as 2, the percent figure, where the option takes a fraction | the reduced netlists' series resistance against Magic's (reduce_rs, whose bar is 0.75 %, doc/failures.rst, F-40 and F-44) |
| replica_resistor | vernier | every shifter's replica resistor entered as 1.8 um, the middle bank's MSB gate resistor, instead of 8 um | the midscale step's excursion (midscale_excursion), which fails without it too, so the catch is pending with that row |

Rows of the project's own, in signoff/vernier.toml, hold the whole-circuit run to the bank word that reached the shifters and to the phase of three middle words, the power-on state of the shifters, the model's largest step, the line's carry overlap at bits 5 to 7 (carry_overlap), the reduced netlists against Magic's (reduce_rs, reduce_loss, reduce_phase, reduce_s11 and reduce_s22), and the switching transient on the midscale bench: the largest excursion of the phase at the midscale step (midscale_excursion, at most 10 deg) and the largest rise of a gate line above on-chip vddh while switching (gate_kick, at most 20 mV).

signoff/pending holds two items. The midscale step's excursion (midscale_excursion, a row of the project's own, at most 10 deg) is unmet at every corner after three recorded designs of the shifter's turn-on edge (doc/failures.rst, F-41), with its best figures in the datasheet (Switching). The planted fault replica_resistor, which that row catches, stands with it, because signoff credits a catch only where the row passes without the fault. Every row of the specification runs in CI on the banks' resistance extraction and is met. The records too long for CI are built as make targets. The model's records (datasheet, Model records; one run of `make model_records` at commit 55bdd2e) come from the drawing before the banks were redrawn, extracted with capacitance alone, and have not been run again on the present drawing: they gave a largest step at 2.1 GHz of 0.618 to 0.749 deg over the four corners with each corner's own table, at most 0.756 deg with the typical table held at every corner, and at most 0.753 deg over 200 mismatch parts at slow_cold, each with its own table. With the 2.1 GHz table the step at 2.4 GHz reached 0.950 deg at slow_cold, where no row limits it.

The drawing misses the wiring resistance that it aimed at (Drawn banks), by a factor of up to 2.6 at the middle MSB, although every row is met with it. No row holds that figure, so it is recorded here and in the bit table and not in signoff/pending. The package sweep (`make package`), the input power at junction onset (`make onset`), the quiescent current at every corner (`make quiescent`) and the crossings were run again once on the present drawing, from a tree whose circuits, benches and netlists are those of commit 556ff80. The model records were not.

## Run times

Every bank state's operating point now converges directly. ngspice restarts each operating point from its junction guess, from which the shifter latches sent every state into gmin stepping (doc/failures.rst, F-20), and it reads node sets only when it parses. The state sweeps therefore place a small Verilog-A element (benches/word_guess.va, compiled by OpenVAF) on each shifter node and line, which pulls the node to the level that the bit's source gives on the first Newton iteration alone and carries no current afterwards, so the guess follows the word without a new parse and the converged point is the circuit's own (F-32). The trim sweep also keeps glibc from handing large blocks back to the kernel around each analysis, which had cost a third of its time in page faults (F-33). The state files compared with earlier runs were the same to the printed digit.

The banks' reduced resistance netlists have about five times the nodes of the capacitance-only netlists that the benches ran on before, so the sweeps, the settling decks and the IIP3 deck now factor the matrix with KLU. On a reduced netlist a trim run took 27.6 s with KLU against 60.5 s without and the settle bench 20 s against 59 s, and every state file and figure compared was the same to the printed digit. The function deck already used KLU.

The reduced netlists that join fewer fingers (Reduced bank netlists) make every bench slower than on the earlier drawing. From the CI run of commit 556ff80 held to two cores (a clean clone with an empty HOME, `CI=true HOME= taskset -c 0,1 /usr/bin/time -v bash .ci/run`, beside the six-core run below on the other cores), one run of each bench took this wall time, with two runs sharing the two cores. The figures of the run of commit 343d6a0 on six cores, on the earlier drawing, are beside them:

| Bench | typ | fast_cold | Earlier drawing, typ |
|---|---|---|---|
| Newton iterations of one operating point of the sweep | 8.0 (2,054 over 257) | 8.0 (2,056 over 257) | 8.0 |
| sparams (256 states, 13 frequencies) | 70 s | 76 s | 50 s |
| trim (256 states at 2.1 GHz, one part) | 39 s | 48 s | 27 s |
| iip3 (two states, 120 ns each at a fixed 10 ps step) | 282 s | 257 s | 237 s |
| settle | 20 s | 25 s | 22 s |
| function (720 ns at a 10 ps step, with the map in d_cosim) | 811 s | 732 s | 704 s |
| reduce_compare | 87 s | 90 s | |
| bit | 6 s | 6 s | |
| the map through the stock flow, once in `make all` | 781 CPU s | | 673 CPU s |

All 84 trim runs (four corners, each nominal and with 20 mismatch samples) took 166,523 Newton iterations, and not one operating point needed gmin or source stepping.

That run took 5,501 s (1 h 32 min) of wall time and 10,383 s of CPU time, and every configuration ended SIGNOFF PASS. The CI run of commit 6fbecec, with the new shifter and the midscale bench, held to two cores in the same way (a clean clone with an empty HOME, `CI=true HOME= taskset -c 0,1 /usr/bin/time -v bash .ci/run`) took 5,270 s (1 h 27 min 50 s) of wall time and 9,862 s of CPU time (9,755 s user and 107 s system), inside CI's 120 minutes; the vernier's spec took 3,793 s and its faults 876 s, both banks ended SIGNOFF PASS and the vernier SIGNOFF OPEN with the items of signoff/pending. A run of the same commit on a clean clone held to the other six cores (`taskset -c 2-7`) took 2,729 s (45 min 29 s) of wall time and 10,008 s of CPU time (9,895 s user and 113 s system), with the vernier's spec at 1,395 s and its faults at 844 s, and ended the same way. Beside the 556ff80 run, the midscale bench adds four runs of about 200 s each at 20 ps steps (3 min 20 s at typ by `signoff sim`) and the planted replica fault four more, while the function bench fell from about 13 to about 9.5 minutes a corner (9 min 26 s at typ by `signoff sim`). The CI run of commit 5f49e9b, which reads the reduction check at the capacitor plates, held to two cores in the same way, took 4,440 s (1 h 14 min) of wall time and 8,397 s of CPU time (8,312 s user and 86 s system), with the vernier's spec at 3,282 s and its faults at 712 s, and ended the same way (the other cores were busy with layout and sign-off runs of less load than a second CI run). The CI run of commit 3e74071, whose circuits, benches and netlists are those of 5f49e9b, held to two cores in the same way on another machine, took 14,093 s (3 h 55 min) of wall time and 26,250 s of CPU time (25,913 s user and 338 s system), over CI's 120 minutes, with the vernier's spec at 10,067 s and its faults at 2,363 s; it ended the same way, with midscale_excursion, gate_kick and settle as in that run and reduce_rs at 0.168, 0.148, 0.147 and 0.180 % against 0.164, 0.146, 0.144 and 0.176 %, since Magic's extraction differs from run to run (doc/failures.rst, F-40), so that machine's cores took 3.1 times the CPU time for the same work. The runs miss the 30 minutes aimed at for CI.

Commit 3398daf, with a share of 0.5 % in the reduction, took 13,704 s of CPU time in its six-core CI run, and its two-core run, stopped after 60 minutes with the trim and sparams benches done, could not have ended inside 120 minutes (doc/failures.rst, F-39).

Before this drawing, the CI run of commit 343d6a0 took 2,032 s of wall time and 7,891 s of CPU time on six cores, and a run of commit 1becbf1, with the same circuits, 4,150 s (1 h 09 min) held to two cores. Before the banks were redrawn, the CI run of commit fd6ed23 took 3,132 s of wall time and 12,125 s of CPU time on eight cores, and a run of commit 23f0175 held to two cores 5,756 s (1 h 36 min).

## References

- R. Amirkhanzadeh Antiohos, High Resolution Integrated Passive Phase Shifters for Future Wireless Communications, PhD thesis, Victoria University, 2015: chapter 7 (capacitor-loaded line, unit cell and switch sizing).
- R. Eslampanah, Adaptive Duplexer Control for Wireless Transceivers, PhD thesis, Victoria University, 2016: chapter 4 (adaptive duplexer and its step size).

Design review findings are in doc/design_review.rst, and design failures met on the way in doc/failures.rst.
