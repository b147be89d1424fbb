Design failures
===============

Each entry is a failure met while building the vernier, with its cause and the
fix that was taken.

Bank cells
----------

F-1 Off state read as very lossy (off Q 2.2) with one wide device a switch
   The kit's PSP card scales the bulk resistance as if the whole width were one
   finger. Each switch is now built of units of four 5 um fingers, which gave
   an off-state Q near 20 and Ron times Coff of 1.1 ps.

F-2 Sizing loop ran away
   Width raised the gate capacitance, which shortened the gate resistor to
   keep 12 ns, which added capacitance to ``top``, which asked for more width.
   The resistor lengths are now capped (15, 13 and 20 um for gate, top and
   mid) and the width is set by the larger of the ratio and Q targets.

F-3 The three smallest cells miss Con/Coff of 5
   The rhigh heads and the device edges add about the same fixed capacitance
   to every cell, which weighs most on the LSB. The best found for the LSB at
   a Q of 14.5 was about 3.4. The cells are kept, because the trim map absorbs
   the smaller steps and the range and step rows are met.

F-4 All-on bank capacitance 1.7 % under the line budget
   The bit weights sum to 244.5 LSB while the budget's end values imply 250.6
   LSB. The LSB and the weights were kept, and the range at 1.8 GHz still
   comes to 56.2 deg at typ against a 57 deg budget.

Shifter
-------

F-5 Gate line 1.07 % off at 10 ns at slow_cold
   The last pmos was too weak and the rising edge waited on the weak latch
   pmos. The last stage was widened to 340 um and the chain now starts from
   the node with the fast pull-down.

F-6 Gate line 1.31 % off at 10 ns at slow_hot
   The hv nmos on-resistance nearly doubles at 125 C. The last nmos was
   widened to 90 um.

F-7 Power-on clear left the gate line low at both cold corners
   The first chain stage's pmos gate coupled the latch node up. A second
   cap_cmim from that node to vss was added.

F-8 114 uA from vddh in the cleared state at fast_cold
   With both pull-downs off the latch node floated at 1.17 V and the first
   chain stage conducted. A weak keeper now holds it at 0.

F-9 The keeper cost the latch its flip margin at slow_cold
   A 0.5/1 um keeper held the node against the latch pmos. It was made
   0.3/8 um and the pull-downs were raised from 14 to 20 um.

Calibration map and its hookup
------------------------------

F-10 Map loaded 1.2 ns after the clock edge in d_cosim
   The d_cosim model has its own ``delay`` parameter with a 1 ns default, like
   the bridges. The function bench and the hookup deck set ``delay=300p`` and
   give every bridge its edge and delay times.

F-11 Trim table stayed unknown after reset in a first Icarus run
   The reset input started at 0 with no falling edge, so the asynchronous
   reset never fired. The stimulus now drives reset from X to 0, as a real
   power-up does.

F-12 A local named ``before`` did not parse
   It is a reserved word in SystemVerilog. The signal was renamed.

Reduction
---------

F-13 ngspice wrote no Touchstone file
   ``wrs2p`` needs the vector ``Rbase``, which the .sp analysis does not
   create. Every deck that writes Touchstone files sets it to 50 ohm.

F-14 The swapped-port test passed on a swapped file
   A lossless two-port has equal reflection at both ports, so swapping them
   changes nothing that the reduction reads. The test network now carries a
   20 ohm series loss.

Benches
-------

F-15 The settle and iip3 decks stopped on "vector up is not available"
   An ngspice ``if`` compares vectors, not words, so a loop over the words up
   and down failed. The loops now run over numbers and set the names apart.

F-16 The quiescent maximum kept only the last word
   A vector assigned after an analysis lands in that analysis' plot and is
   lost with it. The running maximum is kept in the constant plot.

F-17 Every bank state took 1.3 s in the S-parameter sweep
   ``alterparam`` with ``reset`` parses the whole netlist again for each state.
   The sweep now steps the bit sources with ``alter``, and each operating
   point, which the shifter latches send into gmin stepping, takes about 110
   iterations with a gmin factor of 1000 instead of 190. A state now takes
   about 0.45 s.

F-18 The two-tone run took 800 s
   A 4 ps step limit gave 120 points a cycle and the eight shifters dominate
   every iteration. A 10 ps limit moves IIP3 of the all-off state by 0.01 dB
   and cuts the run to 260 s.

F-19 The CI run takes 75 minutes on 8 cores
   The trim bench runs 84 times (four corners, each nominal and with 20
   mismatch samples) over 256 operating points, and at fast_cold every
   operating point needs several times the iterations that it needs at typ.
   See F-20 for what was tried.

F-20 No bank state's operating point converges without gmin stepping
   The direct Newton solve fails on every bank word, so each of the 256
   states goes through dynamic gmin stepping (with the first shifter: 105
   iterations a state at typ, 86 at slow_hot, 190 at slow_cold and 656 at
   fast_cold, about 2.6 ms an iteration). Three remedies were tried on the
   trim deck, eight states at a time.

   First, solver options. Larger and smaller gmin factors, a longer first
   attempt (itl1 up to 1000), skipping it (noopiter), source stepping,
   node damping, gshunt from 1e-15 to 1e-7, rshunt, the sparse solver and
   the transient operating point (optran) all still fall into gmin stepping
   or take longer. The best overall, noopiter with a gmin factor of 1e5,
   cuts fast_cold to 284 iterations but raises typ to 178.

   Second, an initial guess. With node sets on every latch and gate-line
   chain node that match the bank word, a state converges directly in 9
   iterations. The guess must change with the word, but ngspice reads node
   sets only when it parses the circuit (alterparam without reset leaves them
   as they were), so each state would need a reset, which takes 0.65 s
   because the kit's MOS wrappers expand to their own model cards for every
   instance. That costs more than gmin stepping at typ. A guess that is the
   same for every state (latch nodes at 0, every node at 0, mid-rail) lets
   one shifter converge directly but not the whole vernier, and node sets
   that are wrong for a single bit cost 65 to 100 iterations.

   Third, the shifter. The present shifter converges directly on its own
   in both states (66 and 99 iterations), but the whole vernier does not:
   only the gate lines need a correct guess (91 iterations with node sets on
   the eight gate lines alone). Its extra devices make an iteration about
   3.7 ms, so a state now takes about 0.88 s at every corner (189 iterations
   at typ, 176 at fast_cold). The four corners together cost about the same
   as with the first shifter.

   Not fixed here. ngspice restarts every operating point from its junction
   guess (a previous solution is never reused), so a sweep that starts each
   state from the last one cannot be written as a deck. F-32 gives the guess
   without a new parse.

F-21 The midscale step drew 319 mA from vddh at fast_cold
   The last stages of the gate line (340 and 90 um) had no break-before-make
   and were sized for a 10 ns line of the project's own, while the bank
   nodes settle through tens of kohm anyway. The gate line's last stage is
   now 16 and 6 um, driven by a NAND and a NOR whose sense inverters are
   skewed, so each output device turns on only after the other is off. The
   peak is now 20.6 mA (36 pC, most of it the lines' own charge) and the
   midscale settling at slow_cold moved from 0.0060 % to 0.0105 %.

F-22 The quiescent current reached 13.7 uA hot at low supply
   At ff, bcs, 125 C and vdd 1.08 V the sg13_lv output inverter of the
   channel line (150 and 40 um) leaked most of it. The channel line's three
   stages are now sg13_hv devices on vdd, the last one 40 and 16 um, which
   leak about a hundredth as much. The figure there is now 0.243 uA, most of
   it the banks' own junctions.

F-23 The settle figure read a leakage offset as settling error
   Each node was compared with its line's voltage at the same instant, so at
   hot corners the static drop across the bias resistors (0.18 % at ff, wcs,
   125 C) read as error, while the slowest node's time to 1 % was not shown.
   Each node is now compared with its own final value, taken from an
   operating point of the static word, and the bench prints the time to 1 %
   and the static offset apart.

F-24 The coil's loss did not rise with temperature
   Its series resistance had no temperature coefficient, so the loss at
   125 C read about 0.17 dB low. The resistance now follows a coefficient of
   3.5e-3 per K about 25 C.

F-25 A planted slip in the shifter did not move the settling figure
   A channel-line pull-down with L 45 um in place of 0.45 um left the
   slow_cold settling error unchanged (0.0104 %), because the bias resistors
   and not the driver set the nodes' time constants, and the typical run
   stopped on "timestep too small". The planted circuit slip is now a bias
   resistor length in the bank sizes, which the schematic and the drawing
   both take.

Drawn banks
-----------

F-26 The range at 1.8 GHz fell from 56.2 to 46.1 deg on the extracted banks
   The kit's device cell couples its Metal1 and Metal2 source and drain
   strips by about 0.59 fF for each neighbouring pair of 5 um fingers, which
   the schematic does not model. Each switch's Coff rose about 1.6 times (Con
   over Coff from 5.4 to 3.3) and the all-off capacitance rose by 176 fF in
   the end bank and 323 fF in the middle bank, while the all-on capacitance
   hardly moved. A lumped line calculation, checked against the 46.1 deg
   measured, set the repair: every bit's MIM was enlarged 12 % and the fixed
   caps cut by 100 fF (end) and 200 fF (middle).

F-27 Each operating point on the extracted banks took three times as long
   Magic extracts every finger as a device of its own (986 hv nmos in the
   three banks against 48 instances in the schematic), and a sparams run took
   1701 s instead of 230 s. The parallel fingers were merged into one
   instance with m (now part of layout/reduce.tcl). The matrix factorization was then still as slow
   as the device evaluation, because about 200 coupling capacitors under
   0.1 fF in each bank filled the factors in. These now go to vss, half at
   each end, which moves about 9 fF a bank and halves the run time.

F-28 One state of one mismatch sample found no operating point
   In the CI run, bank word 28 of sample 16 at slow_cold failed gmin
   stepping, source stepping and the transient operating point in turn, so
   its state file was missing and the step row of that sample gave no value.
   trim.tcl now runs each state that failed again (up to eight), in a deck of
   its own with node sets on every shifter node and line taken from the bank
   word, and fails if that run reports any error or writes no state.

Run time
--------

F-29 The direct operating-point attempt and the first gmin step were wasted
   The direct attempt failed on 225 of the 256 states at typ and cost 100
   iterations each time (151 iterations for word 0 with it, 51 without).
   ngspice's debug output for two states at slow_hot showed the dynamic
   stepping's first step, at 1e-5 S with a gmin factor of 1000, failing as
   well before the stepping went on. The sweep now skips the direct attempt
   (noopiter) and caps the gmin factor at 300, so the stepping starts at
   3.3e-5 S, where that first step converged at slow_hot, typ and
   fast_cold. Over all 256 states of the trim deck, the iterations fell from
   45,447 to 38,648 at typ, 47,504 to 27,945 at fast_cold, 60,622 to 22,666
   at slow_hot and 50,053 to 22,709 at slow_cold, with every state file the
   same as before to the printed digit (typ and slow_hot compared in full).
   Slow_cold sample 16, whose word 28 failed in the CI run, converged in
   every state (28,763 iterations). A factor of 30 did better at typ and
   fast_cold but worse over the six runs compared (202,941 iterations against
   180,001), and a factor of 100 worse still.

F-30 The function run at slow_cold did not finish within an hour
   The map's XSPICE code model makes ngspice cut trtol from 7 to 1 for the
   whole circuit. With a 20 ps step ceiling, truncation error then rejected a
   quarter of the time points at typ, and at slow_cold the first 260 ns had
   not finished after 55 minutes. With the ceiling at 10 ps the step sits at
   the ceiling: the first 540 ns took 54,378 points with 17 rejected at
   slow_cold (13 minutes with five runs sharing the machine). The deck also
   uses KLU, which factors the matrix about 4.6 times faster than SPARSE 1.3
   here. Gear integration reads the line's phase long by about (w h)^2/3;
   over the first 260 ns at typ the span from word 0 to 127 read 73.2 deg at
   a 20 ps ceiling, 71.7 at 10 ps, 71.3 at 5 ps and 71.2 at 4 ps, so the
   10 ps ceiling reads about 0.5 deg high.

F-31 Every function run stopped at 515 ns with trtol set back to 7
   The first repair of F-30 set trtol back to 7 (xtrtol) with a 10 ps
   ceiling. In the CI run of commit 372d3e0 all four corners then stopped at
   515 ns, the falling clock edge after phase word 63 was loaded, on
   "timestep too small" at vdd_wire, with the step cut to 1.25e-23 s. The
   same deck with 50 iterations a step stopped there too, and with trtol 2
   slow_cold stopped while fast_cold went through. With the
   default trtol of 1 the deck passed 540 ns at typ, slow_cold and fast_cold,
   so xtrtol is no longer set.

F-32 Every state's operating point went through gmin stepping (F-20 mended)
   The guess of F-20, which converged a state directly in 9 iterations, needs
   the node sets to change with the word, and ngspice reads node sets only
   when it parses. The state sweeps now place a small Verilog-A element
   (benches/word_guess.va, compiled by OpenVAF) on each of a shifter's
   eleven inner nodes and on its g and c lines. On the first Newton
   iteration of an operating point, where ngspice flags initial limiting,
   it pulls its node to the level that the bit's logic source gives; on
   every later iteration and in the small-signal analysis it carries no
   current, so the converged point is the circuit's own. The guess is linear
   in the bit source, which alter sets before the analysis, so it follows
   the word without a new parse. The direct attempt is no longer skipped.
   Over the 256 states at typ the sweep took 2,054 iterations (8 an
   operating point, against 150) and 31 s instead of 204 s, and all 256
   states of slow_cold sample 16, whose word 28 had failed (F-28), converged
   directly. In the CI run of commit 59559d3 all 84 trim runs (four corners,
   each nominal and with 20 mismatch samples) took 166,539 iterations, about
   7.7 an operating point, and not one operating point went into gmin or
   source stepping. The S-parameter files were the
   same to the printed digit: all 256 at typ, and 3,463 of fast_cold and its
   mismatch samples compared with the CI run of ff7c954. The rerun of a
   failed state from node sets in a deck of its own (F-28) is gone, as the
   sweep itself now starts every state from that guess; a state that still
   fails stops the bench. What remains of a state's 0.12 s is ngspice's own
   work around each analysis, about 90 ms, which neither KLU nor an ac in
   place of the sp analysis changed.

F-33 A third of each sweep's time went to the kernel
   With every state converging directly (F-32), a 256-state trim run at
   typ still took about 31 s, of which 9 s was system time. A profile showed
   page faults and the zeroing of fresh pages: ngspice frees and again
   allocates large blocks around every analysis, and glibc returned them to
   the kernel each time. Neither KLU nor an ac analysis in place of the sp
   one changed the time. trim.tcl now runs ngspice with glibc's mmap and
   trim thresholds at 256 MiB (``MALLOC_MMAP_THRESHOLD_``,
   ``MALLOC_TRIM_THRESHOLD_``), so the blocks stay in the process: 64 states
   took 7.0 s instead of 13.0 s (0.16 s of system time instead of 3.3 s),
   with 80 MB at most and every state file the same. The transient
   function deck gained nothing from it (50 s and 55 s for its first 40 ns),
   so it is set for the sweep alone.

Wiring resistance
-----------------

F-34 The drawn banks lose most of their Q in their own wiring
   Every vernier row was run on the compact netlists, which come from
   Magic's capacitance-only extraction, and every required row was met.
   Extracted with resistance as well, the same drawing (3,983 resistors in
   bank_end and 10,012 in bank_mid, many of them ties of floating pieces)
   fails the loss and range rows at every corner measured.
   The figures below come from ``signoff sim`` runs of commit 31a223e, whose
   drawing is that of fd6ed23, on a copy of the sparams deck limited to bank
   states 0, 127, 128 and 255. The bank cells' ``extracted`` key pointed
   first at bank_end.compact.spice and bank_mid.compact.spice and then at
   Magic's resistance-and-capacitance netlists bank_end.spice and
   bank_mid.spice:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Netlists
        - typ
        - slow_hot
        - fast_cold
      * - Worst loss at 2.4 GHz
        - capacitance only
        - 2.16 dB
        - 3.56 dB
        - 1.40 dB
      * - Worst loss at 2.4 GHz
        - with resistance
        - 7.65 dB
        - 8.85 dB
        - 6.55 dB
      * - Range at 1.8 GHz
        - capacitance only
        - 54.5 deg
        - 58.4 deg
        - 50.0 deg
      * - Range at 1.8 GHz
        - with resistance
        - 40.3 deg
        - 40.1 deg
        - 38.8 deg

   The capacitance-only figures are those of the CI run's 256-state sweeps
   to the printed digit, because states 0 and 255 set both the range and the
   worst loss. The four states took 38 s of wall time for the three corners
   with resistance and 7 s without. The bit bench at typ on the same two sets
   of netlists shows where the loss is. Each bit's on-state Q at 2.1 GHz fell from 13.6 to 16.3 with
   capacitance only to 1.05 to 11.7 with resistance, and the larger the bit,
   the lower its Q. The middle bank's MSB fell from 16.2 to 1.05, and the
   all-on Q from 17.9 to 2.46 (end) and 1.66 (middle).

   The cause is the banks' wiring. The rf rail is a single 3 um Metal5 strip
   246 to 298 um long, fed from one end, with the bits placed in weight order
   so that the largest are farthest from the feed. The ground is one 2 um
   Metal2 rail with a single pin. Each bit's top node and vss reach these
   rails through Metal2 spines 0.6 to 1 um wide and 36 to 131 um long, and
   each MIM has a single small via stack. The middle bank with every bit on
   is about 25 ohm at 2.1 GHz, so each ohm of wiring in series with it limits
   its Q to about 25 by itself.

   The banks were redrawn for their current (README, Drawn banks): an rf
   band on both thick metals fed over the MSB, each MIM's Metal5 plate
   taken up into it through TopVia1 along its whole width, a TopMetal1
   sheet from each large MIM over its switch grid, via arrays in every band
   of the grid, and a slotted TopMetal2 vss plane with three pins. The banks
   and every vernier row are now signed off on the resistance extraction.
   At typ the middle bank's MSB has a Q of 13.6 and the all-on bank 14.9
   (bit bench on Magic's full resistance netlists), and on the same
   netlists the sweep gave a range of 52.5 deg and a worst loss of 2.47 dB
   at typ, and 47.8 deg and 1.63 dB at fast_cold.

F-35 The top-plate sheets took range from the redrawn banks
   The first redrawing met its resistance aims but, on the bit bench at typ,
   the middle bank's all-off capacitance rose from 1032 to 1213 fF and the
   step of bits 3 to 7 fell by 6 to 11 %, so Con/Coff of the large bits fell
   from about 3.6 to 2.6 to 3.1. Each large bit's top node is a TopMetal1
   sheet over its grid, under the TopMetal2 vss plane (13 aF/um2 between the
   two), and the rf band and plates add to the fixed part of each bank.
   The MIMs of bits 3 to 7 (middle) and 4 to 7 (end) were enlarged by 5 to
   9 % in area and the fixed caps cut to 11.16 and 7.09 um square, which
   brought every step back to within 1 % of its earlier value except the
   middle MSB. Its MIM stops at the generator's 30 um side, so its step is
   920 fF instead of 967 fF and the carry at 0x80 overlaps by 6.5 LSB, which
   the map discards.

F-36 The resistance extraction takes one vss label as the port
   With vss labelled at both ends of the bank, the MSB's path to ground was
   taken to the right-hand label only, 150 um away, because Magic's
   resistance extraction puts a port's node at one of its labels (the
   second one drawn, in every case tried) and treats the others as inner
   points of the net. The label under the MSB is now drawn second, so that
   the extraction references the bank's ground where the package's ground
   bonds meet it. The move changed the MSB's path to ground by only 0.002
   ohm, because the plane is wide, but it fixes which point the figures
   refer to.

F-37 The enlarged MIMs closed the carries
   The plan makes bits 5, 6 and 7 each 1.5 LSB smaller than one LSB plus the
   bits below, so that every carry overlaps and the map can discard the
   overlap. F-26 and F-35 enlarged the MIMs of the large bits, and the bit
   bench on the reduced netlists at slow_hot then gave the end bank
   overlaps of 0.68, 0.35 and -0.20 LSB at bits 5, 6 and 7, a gap at its
   MSB, while the middle MSB, stopped at the MIM generator's 30 um side,
   overlapped by 7.3 LSB and gave range away. No row held the overlap. The
   end bank's bits 5 to 7 were cut to 10.76, 15.17 and 21.28 um and the
   middle MSB drawn as two plates side by side under the feed. With plates
   of 21.55 um that gave 1.50, 1.59 and 1.61 LSB (end) and 1.09, 0.74 and
   1.29 LSB (middle) at slow_hot, and plates of 21.535 um then brought the
   middle MSB to 1.57 LSB (CI run of commit 556ff80). A change of MIM area
   moves a large bit's step about 1.3 times as much in relative terms,
   because Coff stays while the on capacitance follows Ct, so the first cut,
   sized for a ratio of 0.6, overshot by a factor of two. The bit bench now
   prints each bank's and the line's overlaps, and the line's least overlap
   is a row at every corner (carry_overlap).

F-38 The two-plate MSB left 35 um of the vss plane without a slot
   With the middle MSB's plates 8 um shorter than the single plate, its grid
   moved up and its keep-out blocked the slot lattice's row at 56 um, so the
   TopMetal2 plane ran solid from 32.5 to 68 um under the grid and KLayout
   reported Slt.c. A lattice slot that a keep-out blocks now moves down by
   up to 9 um before it is given up.

F-39 Joining fingers by a share of each net's resistance tripled the devices
   The first share limit, 0.5 % of each terminal net's own resistance,
   halved the steps of gate and bulk nets as well as drain and source, and
   the middle bank came out with 308 devices instead of 97, so a nominal
   trim run took 72 s of CPU instead of 36 s. Limiting the drain and source
   nets alone, with gates and bulks moved to one node of their cluster
   without a short, gave 190 devices and held every bit's series resistance
   within 0.16 % of Magic's netlist (reduce_compare, CI run of commit
   3398daf on six cores), but that run still took 13,704 s of CPU against
   8,830 s before: the function bench took 1,170 s a corner instead of 700 s,
   and the trim runs 51 s instead of 27 s. The same commit's CI run held to
   two cores had finished only the trim and sparams benches and part of
   iip3 after 60 minutes and was stopped, because it could not have ended
   inside 120 minutes. On the same extraction, reduce_compare at typ gave
   the middle MSB 0.15 %, 0.38 % and 0.60 % low with shares of 2 %, 5 % and
   10 % on the drain and source nets, against 0.14 % at 0.5 %, and a nominal
   trim run took 39.9, 37.0 and 35.4 s. The share is now 2 %.

F-40 Two extractions of the same drawing differ
   Magic's resistance extraction does not split the rf net into the same
   pieces on every run: two runs of `signoff extract` on one GDS named the
   MIMs' rf nodes differently and gave netlists that still differ once the
   node names are set aside, and the middle MSB read 4.095 ohm on
   one and 4.106 ohm on the other (reduce_compare, typ). The reduced
   netlists are always made from the extraction of the same build, so the
   reduce_compare rows compare like with like, but a figure can move by
   about 0.3 % between two builds of one commit. The reduction's own error
   moves with it: the two CI runs of commit 556ff80 read reduce_rs at 0.15 %
   and 0.46 % at typ, while every other row agreed to the printed digit.
   The cause is the address-space layout randomisation of the host: two
   extractions of bank_mid under `setarch -R` gave identical netlists, two
   without it netlists that differ in 3,940 lines, and the drawing built and
   extracted in a clean clone with an empty HOME, also under `setarch -R`,
   gave a third netlist, the same on both of its runs. In the six-core CI
   run of commit e626113 the planted fault reduce_share_percent (the share
   entered in percent) read reduce_rs at only 0.89 to 0.99 % over the
   corners and went uncaught, where earlier runs had caught it, while the
   correct reduction has read 0.13 to 0.52 %. The row's bar is now 0.75 %,
   inside the plan's 1 %, so that it separates the two on every extraction
   seen so far.

F-41 The midscale step could not be brought within 10 deg at every corner
   The first shifter turned a bit on in about 6 ns and off in about 25 ns,
   and the midscale step (phase words 63 to 64 and back) swung 26.6 to
   30.4 deg on the midscale bench (typ, 20 ps step ceiling). Three designs
   of the turn-on edge were run on the midscale bench's deck at the four
   corners, with the shifter netlist replaced in the run folder and the
   banks' reduced netlists of the build:

   1. The turn-on edge waits for a replica of a falling bank gate (rhigh of
      15 um into a 10 x 3.4 um hv gate, detected by an hv device at its
      threshold), and passes through a rise resistor of 1.6 kohm (bit 7)
      to 6.5 kohm (bit 5); c followed pull_up. Excursion 16.6 deg at typ,
      19.4 at fast_cold and 27.7 at slow_hot.
   2. The replica shortened to 8 um, the rise resistors doubled (3.26 kohm
      at bit 7, about 10.5 kohm x mm of switch width for bits 3 to 7), c
      following g, the hold's pull-up weakened: 10.8 deg at typ, 19.0 at
      slow_hot, 15.6 at slow_cold and 21.5 at fast_cold. This is the
      design kept.
   3. The threshold detector replaced by a conductance detector (the hv
      device against an rhigh of 11.7 um, switched in only while turning
      on), so that the trip follows the switches' on-resistance, with a
      13 um replica and rise resistors within 1.3 times of design 2's: 11.6 deg
      at typ and 15.8 at fast_cold, but 38.6 deg at slow_cold, where the
      reference resistor's temperature coefficient and the cold threshold
      delay the turn-on further.

   About thirty runs at typ swept the replica length (3 to 16 um), the rise
   resistors (0.5 to 2 times those of design 2) and where c is taken from
   (d, pull_up or g): none held both directions under 10 deg, the least of
   the larger direction being 10.5 deg.
   Cause: the two edges do not have mirror shapes. A bit that turns off
   loses its capacitance gradually while its gate falls from 3 V to 0.6 V,
   since its on-resistance is not small against the MIM's reactance until
   the gate is well above threshold: in a run at typ with the bank nodes
   saved, the phase had moved 9.7 deg by the time the gates of the bits
   turning off had fallen to 1.44 V. A bit that turns on has its channel
   nodes precharged to vdd, so it gains most of its capacitance at once,
   when the lower device reaches threshold and discharges the MIM's bottom
   plate within 1 to 2 ns. Where the turning-off bits lose capacitance
   depends on their on-resistance, where the turning-on bit gains it depends
   on the threshold, so the best delay moves with the corner: the turn-on
   comes early at fast_cold and late at slow_hot and slow_cold. The row
   midscale_excursion stays pending with its best figure, 21.5 deg
   (fast_cold, design 2).

F-42 Gate lines above vddh while switching
   With the first shifter's break-before-make, a gate line that turned off
   floated for the driver's dead time and was lifted above on-chip vddh:
   73.9 mV at typ on the midscale bench, and 62 to 88 mV over the corners in
   the function bench of the CI runs of commit 556ff80. Driving g at every
   moment (MP10 and MN10 on one gate, the current while both conduct limited
   by the rise resistor) brought it to 22 to 23 mV at typ, slow_hot and
   fast_cold. Taking c from g, so that c rises only once g is low, brought
   it to 17 to 21 mV at the four corners; what was left came just before g
   falls, from the gate edge of the hold device MP15 as it lets go, 16 um
   wide and directly on g. A weak pull-up on its gate (MP17, 0.3 x 1 um)
   lets MP15 go only while MN10 already pulls g down: 2.7 to 5.6 mV at the
   four corners. The keeper that the plan named has nothing to hold, since g
   no longer floats.

F-43 The two-tone run lost its even steps
   The iip3 bench holds every step at 10 ps, since uneven sampling lays a
   comb on the product bins, and its reduction refuses a record whose steps
   differ. In the CI run of commit e626113 on six cores the all-off run at
   typ cut its step to an eighth three times near 100.44 ns, and the row
   could not be read. The same happened in a local build at 31.57 ns; the
   all-off run of that build cut its step at two to five moments however
   the shifter was changed (the earlier shifter put back, the replica or
   the hold removed, the rise resistors made ideal) and with 40 or 100
   Newton iterations allowed a point instead of 10, so the cause lies in
   the banks' reduced netlists of this build with gear integration, not in
   one circuit. With trapezoidal integration the same deck took every step
   at 10 ps, and the bench now uses it.

F-44 The reduction's series-resistance check read the label's point
   The project's CI run of commit 3fa76fb read reduce_rs at 0.51 to 0.75 %
   over the corners and failed it at fast_cold (0.7546 % against 0.75),
   where the CI runs of commit 6fbecec had read 0.17 to 0.19 %. The worst
   bit was the middle MSB. Six extractions of the same bank_mid GDS, run
   one after another with `signoff extract`, gave five different netlists;
   the reduced MSB read 0.11 to 0.71 % low at typ against its own full
   netlist, and 0.82 % at fast_cold on the worst. With finger joining
   turned off every extraction read 0.0735 %, and joining gave the same
   clusters and the same bound on each, so the netlists differ only in
   detail. The check split each bit into its capacitor and its switch at
   the net's own node, which Magic puts where the label lies: a point of
   the wiring between capacitor and switch, reached through 2 to 25 ohm
   pieces from finger terminals. There, at the MSB, the series resistance
   moves by 78 ohm per unit of quadrature in the off-state voltage ratio,
   and that quadrature differed between the reduced and full netlists by
   3e-4 to 5.5e-4, by extraction. Read at the plate of the bit's first
   capacitor instead (a test point that layout/reduce.tcl now adds to the
   full and the reduced netlist, on a resistor that carries no current),
   the same six extractions read 0.15 to 0.18 % at the MSB at typ,
   fast_cold and slow_hot, and the planted fault (the share entered in
   percent) 1.10 to 1.23 % on three of them, against 0.89 to 1.9 % read at
   the label's point. The bar stays at 0.75 %. The bit bench still reads
   its own figures at the label's point, on one netlist at a time.
