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
