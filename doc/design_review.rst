Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a
failing case worked by hand or with a small lumped-line model, the fix taken,
and the bench or run that now covers it. Findings DR-12 and DR-13 came from a
second reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - blocker
     - With codes static and the 50 MHz clock running, 1,050 ungated flops
       draw about 1.5 mA from vdd against the 5 uA quiescent limit, and the
       map's 0.8 uA of leakage was left out of the figure.
     - The table and the output register sit behind clock gates, and the
       output register loads only when the phase word changes or its entry is
       written. The quiescent figure adds the map's power to the transistor
       part.
     - quiescent bench (transistor part). The map's share and row iq are
       pending until the map is synthesised.
   * - DR-2
     - blocker
     - Range at 1.8 GHz at fast_cold came out 44 to 46 deg, because
       compounded overlaps summed to 229 LSB and the MIM corner scales Ct but
       not the switch Coff.
     - Overlap of 1.5 LSB on bits 5 to 7 only (sum about 244.5 LSB), LSB of
       7.9 fF (middle) and 3.95 fF (end), cell ratio of at least 5.
     - sparams at every corner (row range_1g8). The ss switch and bcs MIM
       crossing is still to be run.
   * - DR-3
     - blocker
     - Settling at slow_cold from 0x80 to 0x7F: a bit turning off discharges
       its gate below threshold before its channel nodes rise, so the delays
       add and the error at 500 ns is 1.6 to 2.2 %.
     - Gate nodes at most 20 ns and channel nodes at most 40 ns at typ. The
       settle bench runs both directions and probes the gate, top and middle
       node of every bit of every bank.
     - settle bench at every corner (row settle). The settle fault is not
       built yet.
   * - DR-4
     - major
     - With c at vddh in the off state the lower device holds 3.75 to 3.9 V
       at fast_cold, over the 3.3 V rating.
     - The off level of c is vdd from an sg13_lv driver, so off devices see
       at most about 1.9 V.
     - iip3 bench prints the peak device voltages at every corner.
   * - DR-5
     - major
     - With vddh up and vdd absent the shifter latch has both pull-downs off
       and each bit powers up in an undefined state.
     - Supply order is vdd up first and vddh down first. A power-on clear in
       the vddh domain sets g high (the on state).
     - ``make powerseq`` at slow_cold and fast_cold, recorded in the README.
   * - DR-6
     - major
     - Insertion loss at 2.4 GHz at slow_hot reaches 3.9 to 4.7 dB with a
       cell Q of 12 at typ, because Ron is 1.6 to 1.9 times typical there.
     - Cell Q of at least 14 at typ and 8 at slow_hot.
     - sparams at slow_hot (row il_2g4), ``make bits`` at slow_hot.
   * - DR-7
     - major
     - A third stack device does not lower Coff per um, because the gates sit
       near AC ground, and costs Q and loss.
     - Not a default remedy. Any change of stack depth is budgeted again.
     - ``make bits`` at slow_hot and fast_cold.
   * - DR-8
     - major
     - The CPU budget left out the faults and the drawn banks, and the
       two-tone transient needs at least 48k steps on extracted banks.
     - iip3 uses one coherent 100 ns window after 20 ns. The function bench
       is kept short. One run of each transient bench is timed.
     - Timed runs of iip3 and function at typ, recorded in the README.
   * - DR-9
     - minor
     - For a one-LSB step at midscale the bank passes through the all-on
       state for about 80 ns and the phase swings 30 deg.
     - Gate nodes at 20 ns cut this to about 25 ns (40 ns at slow_cold).
     - function bench prints the excursion of every transition, 63 to 64
       among them.
   * - DR-10
     - minor
     - Loss spread at 2.4 GHz is 1.6 to 1.8 dB at typ and up to 3.9 dB at
       slow_hot, where 1.0 dB at 2.1 GHz was quoted.
     - The budget is stated at 2.4 GHz and slow_hot. The stretch row is
       expected to be missed.
     - sparams (stretch row loss_spread).
   * - DR-11
     - minor
     - The map is about 0.1 mm2 of cells and 0.14 mm2 placed, not 0.06 mm2.
     - Area corrected. A latch-based table is left open.
     - The map flow, not built yet.
   * - DR-12
     - major
     - The quiescent figure would take the map's power from a synthesised
       netlist, which has no clock tree and no clock wiring. The 4.2 uA left
       after leakage is only 70 fF switched at 1.2 V and 50 MHz, which a root
       clock buffer and a few hundred um of wire can use up.
     - The map's share is taken from the routed netlist with its clock tree
       and extracted wire capacitance, the clock at 50 MHz and every other
       input static. The few root clock gates are placed beside the clock
       pin.
     - Not built yet. Row iq stays pending, and the quiescent bench prints
       only its transistor part.
   * - DR-13
     - major
     - The function run used only phase words 0 and 127 (bank words 0x00 and
       0xFF), which are unchanged by a reversed bank bus, and a bit stuck low
       still leaves more than 45 deg of span.
     - The function bench also runs words 85, 63 and 64 (bank words 0xAB,
       0x7E and 0x81, which together switch every bit). A reversed bus
       changes 0xAB. It reads
       the word on b0 to b7 in every segment against the reset table, and
       compares the phase of the middle words with the expected shape of the
       line.
     - function bench, rows function_bank_word and function_word_share.

Review of the first circuit
---------------------------

The first schematic vernier, which met every transistor row at the four
corners, was read again from its netlists, its benches and its waveforms at
slow_cold, slow_hot, fast_cold and at crossings of the supply and temperature
ranges, and the reduction was put through a separate set of broken inputs.
Each finding below gives the failing case, the fix and the test or run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-14
     - major
     - CI takes 75 to 80 minutes on 8 cores, 56 of them in the trim bench,
       whose 21,504 operating points each fall into gmin stepping. On 2
       cores the run would not fit CI's 120 minutes.
     - Not fixed. A guess for each gate-line node from the bank word
       converges a state in 9 iterations, but ngspice takes node sets only
       when it parses, and a parse for each state costs more than the gmin
       stepping that it saves (F-20).
     - CI wall and CPU time in the README, recorded at each landing.
   * - DR-15
     - major
     - A midscale step at fast_cold drew 319 mA peak and 64 to 70 pC from
       vddh and 84 mA from vdd through the shifters' last stages, into a vss
       that is RF ground and substrate, and no bench had a supply or ground
       impedance.
     - Gate-line last stage cut to 16 and 6 um, channel line 40 and 16 um.
       The break-before-make of the first cut is gone since the shifter was
       redesigned (DR-25): pull-up and pull-down share one gate, and the
       rise resistor limits the current while both conduct. The midscale
       step draws 40.9 to 55.7 pC and at most 23.4 mA from vddh (function
       bench, CI run of commit 6fbecec on six cores). The function bench
       carries bond wires (1 nH each, two on vss) and 100 pF and 200 pF of
       MIM decoupling on vdd and vddh.
     - function bench (vss_bounce_mv, vddh_droop_mv, vddh_midscale_pc),
       ``make shifter``.
   * - DR-16
     - major
     - At ff, bcs, 125 C and vdd 1.08 V word 255 drew 13.7 uA, mostly the
       leakage of the sg13_lv output inverter of the channel line.
     - Channel-line chain made of sg13_hv devices, which cut the figure to
       0.243 uA.
     - ``make quiescent`` at the four corners and ``make crossings``.
   * - DR-17
     - minor
     - The settle figure compared each node with its line's voltage at the
       same instant, so it read a leakage offset (0.18 % at ff, wcs, 125 C)
       as error, while the slowest node reached 1 % only at 262 ns at
       slow_cold.
     - Each node against its own final value from an operating point of the
       static word, with the time to 1 % and the static offset printed
       apart.
     - settle and bank_settle (settle_err_pct, settle_time_ns,
       settle_offset_pct).
   * - DR-18
     - minor
     - The range is least at ff, bcs, 125 C and vdd 1.08 V (50.9 deg), a
       crossing that CI does not run.
     - The shortest bench of each block runs at the crossings.
     - ``make crossings``, table in the README.
   * - DR-19
     - minor
     - Every switched MIM put its bottom plate, the one nearer the
       substrate, on the switch node, where its substrate capacitance adds to
       Coff.
     - Bottom plate on rf in the schematic and the drawing.
     - bit bench, extracted sparams.
   * - DR-20
     - minor
     - The coil's series resistance had no temperature coefficient, so the
       loss read about 0.17 dB low at 125 C.
     - 3.5e-3 per K about 25 C, Q 15 at 2.1 GHz and 25 C.
     - sparams at slow_hot.
   * - DR-21
     - minor
     - At slow_hot an off stack's channel node reached -0.43 V at +8 dBm per
       tone, and no drive limit was stated.
     - The drive at which a junction starts to conduct is stated for each
       corner.
     - ``make onset``, README.
   * - DR-22
     - minor
     - The IIP3 reduction took the input as 0 dBm without reading it, and
       an adaptive time step laid a comb on the product bins that it could
       not tell from a product (a tighter reltol read 41.6 dBm all-on
       against 58).
     - Tone level read from the source node, a fixed 10 ps step in the deck,
       uneven records refused, third-order slope checked at -10 dBm.
     - tests/test_iip3.py, ``make iip3slope``.
   * - DR-23
     - minor
     - The reduction accepted a state file cut short (trim, plots), printed
       or dropped NaN from a dead output, and accepted copied or stray state
       files.
     - One reader checks every state file's whole grid, and no entry point
       prints a figure that is not finite.
     - tests/test_sparams.py, tests/test_trim.py, tests/test_plots.py,
       tests/test_function.py.
   * - DR-24
     - blocker
     - Extracted with wiring resistance, the first drawn banks gave a worst
       loss at 2.4 GHz of 7.65, 8.85 and 6.55 dB and a range at 1.8 GHz of
       40.3, 40.1 and 38.8 deg at typ, slow_hot and fast_cold. The rf rail was
       3 um of Metal5 fed from one end, the ground one 2 um Metal2 rail with
       a single pin, and each bit reached them through thin spines.
     - Banks drawn again for their current (rf band on both thick metals fed
       over the MSB, top-plate sheets, via arrays in every band, a TopMetal2
       vss plane with three pins), and every block on the RF path signed off
       with parasitics = "rc". The MSB's wiring is 0.56 ohm against the 0.25
       ohm aimed at, and the rows are met with it.
     - bank_end and bank_mid configurations (drc, lvs, pex, settle on Magic's
       resistance netlist), every vernier row on the reduced resistance
       netlists, and ``make bits`` for each bit's Q and series resistance.
   * - DR-25
     - major
     - Midscale step (phase words 63 to 64, bank 0x7E to 0x81): the bits that
       turn on closed in about 6 ns and those that turn off opened at about
       25 ns, so the phase swung 26 to 31 deg and stayed more than 1 deg off
       for 19 to 25 ns at every corner, about 6 dB of cancellation meanwhile.
       One entry at a time does not avoid it.
     - The turn-on edge waits for a replica of a bank gate falling from vddh
       (rhigh into an hv gate, detected by an hv device at its threshold)
       and reaches the gate line through a rise resistor sized for each
       bit's switch width; the turn-off edge passes through neither. The
       excursion fell to 10.8 deg at typ and 21.5 at worst
       (fast_cold), not to 10: a bit that turns off loses its
       capacitance gradually as its gate falls, one that turns on gains most
       of it at once when its precharged channel discharges, and where each
       happens moves differently with the corner (doc/failures.rst, F-41,
       three designs recorded).
     - Row midscale_excursion on the midscale bench at every corner, pending
       with its best figure; the function bench prints every transition's
       excursion, its time outside 1 deg and its latency from the clock
       edge; planted fault replica_resistor (pending with the row).
   * - DR-26
     - major
     - With the function bench's package (0.5 nH on vss) the return loss fell
       from 14.3 to 11.2 to 11.9 dB, and ground bounce reached rf_out at each
       update.
     - vss pins on both sides of each bank and under its MSB. The datasheet
       states the largest vss inductance that keeps the return loss at 10 dB
       and the range at 45 deg.
     - ``make package`` (the sparams_package bench at every corner and a
       sweep of the vss lead), recorded in the datasheet.
   * - DR-27
     - major
     - The gate and channel lines ran on a 1 um pitch with every gate line
       beside a channel line (16 to 19 fF of coupling per bank), and a
       channel edge kicked a floating gate line to 3.707 V at fast_cold.
     - A vss track runs between every two control lines in the banks
       (DR-49). The shifter no longer leaves g floating: its pull-up and
       pull-down share one gate (the rise resistor limits the current while
       both conduct), c follows g so that it rises only once g is low, and
       the hold device lets go slowly. The keeper of the plan was not built,
       since g no longer floats (doc/failures.rst, F-42).
     - Row gate_kick on the midscale bench at every corner: 2.7 to 5.6 mV
       above on-chip vddh; the function bench prints each gate line's peak
       too.
   * - DR-40
     - major (plan)
     - On Magic's full resistance netlists the transient benches would have
       added about 17,000 CPU s, past 120 minutes on 2 cores, and four bank
       states do not test the bits that set the step.
     - Every vernier bench runs on netlists reduced by layout/reduce.tcl
       (internal nodes eliminated exactly, fingers joined as DR-45 sets),
       which the reduce_compare rows hold against Magic's netlists on words
       0 and 255 and each bit alone. The sweeps, settling and IIP3 decks
       factor with KLU. The map is routed before the sign-off starts.
     - reduce_compare rows at every corner (DR-45), ``make reduce_check`` at
       typ and slow_hot for the settling times, and CI's CPU time in the
       README.

Review of the redrawn banks
---------------------------

The banks redrawn for their RF current were read again with their reduced
netlists and the switching waveforms, and the rows were run on Magic's full
netlists over all 256 states at every corner. Each finding below gives the
failing case, the fix and the row or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-42
     - minor (plan)
     - A 3.6 V limit at any time is exceeded by design: an on switch holds
       vddh from gate to channel, 3.6 V at fast_cold, plus its RF share.
     - The row limits what switching adds (a gate line at most 20 mV above
       on-chip vddh), and the datasheet states the held and RF figures
       against the device's rating.
     - Row gate_kick (2.7 to 5.6 mV over the corners); datasheet
       (Switching, Input power).
   * - DR-43
     - minor (plan)
     - A delay aligns the edges' midpoints, but a rising gate passes
       threshold about three times faster than a falling one, which would
       leave about 10 deg.
     - The turn-on edge passes through the rise resistor, about
       10.5 kohm x mm of the switch width that its line drives, so the
       switches' gates rise through threshold more slowly. Resistors of
       0.5 to 2 times these did not bring both directions under 10 deg at
       typ either (doc/failures.rst, F-41). 10 deg is not reached (DR-25),
       and the goals of 5 and 2 deg are not either.
     - Row midscale_excursion (pending).
   * - DR-45
     - major
     - The reduced netlists were held only by a make target. Joining fingers
       within a fixed 0.2 ohm step took 1.3 % off the middle MSB's series
       resistance (4.051 against 4.104 ohm), and joining every finger still
       passed CI while it took 0.33 ohm off the middle bank's bit 2.
     - Finger joining on the drain and source nets stops where a bound from
       the script's DC solve reaches 2 % of the net's own wiring resistance,
       and gates and bulks are moved to one node of their cluster without a
       short (doc/failures.rst, F-39). The reduce_compare bench compares
       each bit's series resistance on each bank alone and the line's S21,
       S11 and S22 on words 0, 255 and each bit alone, reduced against
       Magic's netlists.
     - Rows reduce_rs (1 %), reduce_loss (0.05 dB), reduce_phase (0.02
       deg), reduce_s11 and reduce_s22 (0.005) at every corner, and the
       planted fault reduce_share_percent, which the reduce_rs row catches.
   * - DR-46
     - minor
     - The README's bit table came from the reduced netlists, which read the
       middle MSB's wiring as 0.56 ohm where Magic's netlist reads about
       0.61 ohm, and its element counts and the middle bank's height differed
       from what make printed.
     - The bit table is taken from Magic's full netlists, against the same
       drawing extracted with capacitance alone, and every figure names the
       run that made it.
     - Reading of the README against the runs it names.
   * - DR-47
     - major
     - Magic's wiring resistors keep their 25 C value at 125 C, where the
       coils carry 3.5e-3 per K. Scaling the wiring by 1.35 at slow_hot
       raised the worst loss at 2.4 GHz from 3.983 to 4.040 dB.
     - The reduced netlists and the full ones that reduce_compare reads give
       every wiring resistor a model with tnom 25 C and the coils'
       coefficient, an assumption stated beside it.
     - Every vernier row. At slow_hot the worst loss at 2.4 GHz is
       4.032 dB against 3.975 dB with plain wiring.
   * - DR-48
     - major
     - The enlarged MIMs closed the carries: the end bank's bits 5 to 7
       overlapped by 0.68, 0.35 and -0.20 LSB at slow_hot, and the middle MSB,
       stopped at the MIM generator's 30 um side, by 7.3 LSB.
     - The end bank's bits 5 to 7 were cut back to the plan's 1.5 LSB at
       slow_hot, and the middle MSB is two plates centred under the feed at
       its full weight (doc/failures.rst, F-37).
     - Row carry_overlap: the line's least overlap at bits 5 to 7, at least
       1 LSB at every corner (1.17 LSB at slow_hot, bit 6).
   * - DR-49
     - major
     - The eight gate lines ran side by side, so a gate line that stays on
       between two that rise was kicked to 3.79 V at fast_cold, 211 mV above
       on-chip vddh.
     - A vss track runs between every two control lines of the banks, 31
       tracks in all (62 to 88 mV left over the corners, from the driver's
       dead time). The shifter now drives g at every moment and lets its
       hold device go slowly (DR-27).
     - Row gate_kick: 2.7 to 5.6 mV above on-chip vddh over the
       steps 85 to 63, 63 to 64 and 64 to 63, at every corner.
   * - DR-50
     - minor
     - Two datasheet figures held only on their benches: the lowest line
       voltage (one shifter, lumped lines) and the 1.3 nH vss limit (supply
       leads share the RF return).
     - Both statements name their conditions.
     - powerseq and ``make package`` as they stand.

