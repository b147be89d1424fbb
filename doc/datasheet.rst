samite-vernier datasheet
========================

samite-vernier is a 7-bit fine phase vernier for the cancellation loop of an
adaptive duplexer, on IHP SG13G2. It shifts the phase of a 50 ohm path by at
least 45 degrees anywhere from 1.8 to 2.4 GHz, in steps below one degree, and
you set it with a 7-bit phase word through an on-chip calibration map.

Design
------

The vernier is a capacitor-loaded lumped line of two pi sections. Each of the
three shunt arms is an 8-bit bank of switched cap_cmim cells, and the series
arms are coils of 3.0 nH with a Q of 15, outside the drawn core. Each bank bit
is switched by a stack of two sg13_hv NMOS devices, whose gate and channel are
biased through rhigh resistors from a gate line (0 or vddh) and a channel line
(vdd or 0). Eight level shifters drive these lines, one per bank bit, and the
three banks share them. The calibration map turns the 7-bit phase word into
the 8-bit bank word through a trim table of 128 entries, so the banks'
square-root law, parasitics and mismatch are absorbed by the table.

::

    rf_in ──┬──[ coil 3.0 nH ]──┬──[ coil 3.0 nH ]──┬── rf_out      50 ohm
        bank_end            bank_mid             bank_end
            └──────────┬────────┴─────────┬─────────┘
           g0..g7 (0 or vddh) and c0..c7 (vdd or 0), shared by the banks
                    [ shifter x8 ]  one per bank bit
                    b0..b7 (vdd domain)
                    [ vernier_map ]  trim table 128 x 8, registered output
     clk, rst_n, phase[6:0], trim_we, trim_addr[6:0], trim_data[7:0]

The middle bank carries twice the capacitance of an end bank. Bits 0 to 4 are
binary, and bits 5, 6 and 7 are each 1.5 LSB smaller than one LSB plus the sum
of the bits below, so a carry overlaps instead of leaving a gap. A bit that is
on holds its channel nodes at 0 V with its gates at vddh. A bit that is off
holds its gates at 0 V and its channel nodes at vdd, which keeps every channel
junction reverse biased under RF swing.

Sources of the figures
~~~~~~~~~~~~~~~~~~~~~~

Every figure below names its source:

- **extracted** figures come from the banks as drawn in Magic and extracted
  with their wiring resistance, through the reduced netlists that the README
  describes, with the shifters, coils and top-level routing as schematic
  (transistors with junction areas and 120 fF of estimated wire on each
  line);
- **schematic** figures come from the xschem netlists alone;
- **model** figures come from the real-number model, whose parameters come
  from block runs on the extracted banks at the same corner.

Unless a table says otherwise, figures come from the CI run of commit
6fbecec on a clean clone held to two cores (its six-core run gives the same
figures to the digits printed here), in which the banks ended SIGNOFF PASS and the
vernier SIGNOFF OPEN, with the midscale row and its planted fault on
signoff/pending (README, Run times). The shifter was redesigned after commit
556ff80: tables that name that run come from the same banks and line with the
earlier shifter, whose levels in a static word are the same, and the rows
that both runs hold agree to the printed digit but for the mismatch ranges of
the step (a few thousandths of a degree), the settling error and the IIP3
(0.1 dB, now with trapezoidal integration, doc/failures.rst, F-43). A table that still comes from an earlier drawing says
so, with the commit of its run. The banks of commit 584f992 had the same
rails but a longer middle MSB of one plate, larger bits 5 to 7 in the end
bank and the gate lines grouped side by side. The drawing before that was
extracted with capacitance alone, and its figures do not hold for the banks
as drawn now (doc/failures.rst, F-34).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Function
   * - rf_in, rf_out
     - RF
     - 50 ohm
     - line ports, DC at 0 V, either can face the source
   * - clk
     - in
     - vdd
     - map clock, 50 MHz
   * - rst_n
     - in
     - vdd
     - asynchronous reset, active low
   * - phase[6:0]
     - in
     - vdd
     - phase word
   * - trim_we
     - in
     - vdd
     - trim table write enable, one clock a write
   * - trim_addr[6:0]
     - in
     - vdd
     - entry to write
   * - trim_data[7:0]
     - in
     - vdd
     - bank word to write
   * - vdd
     - supply
     -
     - logic, shifter inputs and channel lines
   * - vddh
     - supply
     -
     - gate lines
   * - vss
     - ground
     -
     - RF ground and substrate

Each bank has its rf pin on TopMetal2 over its MSB, where the coils' ends
meet it, and vss on its TopMetal2 plane at both sides and under the MSB.
Bring every vss pin to the package's ground bonds, and place the bonds next
to the banks' bottom edge, because the vss lead is in series with every
shunt arm (S-parameters in the package).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
   * - vdd
     - 1.08 V
     - 1.32 V
   * - vddh
     - 3.0 V
     - 3.6 V
   * - Junction temperature
     - -40 C
     - 125 C
   * - Frequency
     - 1.8 GHz
     - 2.4 GHz
   * - Input power, two tones, every junction reverse biased
     -
     - 6 dBm per tone

The corners of the tables are typ (tt, 1.2 V, 3.3 V, 25 C), slow_hot (ss, wcs
passives, 1.08 V, 3.0 V, 125 C), slow_cold (ss, wcs, 1.08 V, 3.0 V, -40 C) and
fast_cold (ff, bcs, 1.32 V, 3.6 V, -40 C).

Electrical characteristics
--------------------------

Extracted banks with wiring resistance (the reduced netlists, held against
Magic's own by rows at every corner, see the README), CI run of commit
6fbecec. The step rows hold over 20 mismatch samples at each corner, each
with its own trim table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Phase range at 1.8 GHz (deg)
     - at least 45
     - 52.2
     - 55.9
     - 57.0
     - 47.6
   * - Phase range at 2.1 and 2.4 GHz (deg)
     -
     - 64.2, 78.3
     - 68.7, 83.2
     - 70.9, 87.3
     - 58.4, 70.9
   * - Largest step after the map, 2.1 GHz (deg)
     - at most 0.9
     - 0.640
     - 0.690
     - 0.706
     - 0.577
   * - Same, 20 mismatch samples (deg)
     - at most 0.9
     - 0.640 to 0.648
     - 0.684 to 0.696
     - 0.700 to 0.712
     - 0.575 to 0.582
   * - Largest step of the reset table, before the map (deg)
     -
     - 0.696
     - 0.751
     - 0.768
     - 0.627
   * - Worst insertion loss at 2.4 GHz (dB)
     - at most 4.5
     - 2.46
     - 4.03
     - 2.38
     - 1.60
   * - Least return loss, both ports, 1.8 to 2.4 GHz (dB)
     - at least 10
     - 14.2
     - 14.6
     - 14.1
     - 14.0
   * - Loss spread over all states, 2.4 GHz (dB)
     - 1.5, stretch
     - 1.79
     - 3.16
     - 1.84
     - 1.03
   * - Settling error 500 ns after 0x7F to 0x80 and back (%)
     - at most 1
     - 0.0018
     - 0.0045
     - 0.092
     - 0.00012
   * - Slowest gate or channel node to 1 % (ns)
     -
     - 225
     - 245
     - 340
     - 182

IIP3 (two tones at 2.1 GHz, 0 dBm per tone, extracted banks, same run):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - IIP3, every bit off (dBm)
     - at least 20 (stretch 30)
     - 41.4
     - 39.8
     - 41.0
     - 42.7
   * - IIP3, every bit on (dBm)
     - at least 20 (stretch 30)
     - 55.4
     - 49.8
     - 51.9
     - 60.3

The loss spread is a stretch figure and is missed at every corner but
fast_cold, where the switches' on-resistance and the wiring's are lowest.

Curves
~~~~~~

Phase lag from bank word 0 and insertion loss against the bank word, at 1.8,
2.1 and 2.4 GHz (extracted banks, typ, CI run of commit 556ff80):

.. image:: plots/phase_loss.png
   :alt: phase and loss against bank word

S21 and S11 against frequency for five bank words (same run):

.. image:: plots/frequency.png
   :alt: S21 and S11 against frequency

Steps at 2.1 GHz
~~~~~~~~~~~~~~~~

The reset table maps phase word p to bank word {p, p[6]}. It works at once
after reset, with steps up to 0.77 deg at slow_cold, because the carries of
bits 5 to 7 overlap by 1.2 to 1.8 LSB of the line (README, Bank cells), so
every reset step is positive. The trimmed table picks 128 of the 256 bank
states with the phase rising, so the largest step falls to the figures above
(extracted banks, typ, same run):

.. image:: plots/steps.png
   :alt: steps before and after the map

Switching
---------

The map loads all eight bank lines on one clock edge. In each shifter the
turn-off edge pulls the gate line down at once, while the turn-on edge waits
for a replica of a bank gate falling from vddh and then reaches the gate line
through a rise resistor sized for the bit, so that the bits that turn on close
about when those that turn off open (README, Shifter). The bank still passes
through states that neither end word holds: a bit that turns off loses its
capacitance gradually as its gate falls, while one that turns on gains most
of it at once, when its channel, precharged to vdd, discharges
(doc/failures.rst, F-41).

The whole-circuit run (function bench: the map in Icarus through ngspice's
d_cosim, kit buffers, shifters and extracted banks, with the package, CI run
of commit 6fbecec) gives, at each transition, the largest swing of the
cycle-by-cycle phase beyond its settled end values, the time that the phase
spends more than 1 deg from its new settled value, and the latency from the
clock edge that loads the word to the end of the last two-cycle window that
is more than 1 deg away:

.. list-table::
   :header-rows: 1

   * - Transition (phase words)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 0 to 127
     - 2.0 deg, 42 ns, 42 ns
     - 2.0 deg, 52 ns, 52 ns
     - 0.8 deg, 51 ns, 51 ns
     - 2.0 deg, 27 ns, 27 ns
   * - 127 to 0
     - 0.2 deg, 39 ns, 39 ns
     - 0.2 deg, 43 ns, 43 ns
     - 0.2 deg, 40 ns, 39 ns
     - 0.3 deg, 36 ns, 36 ns
   * - 0 to 85
     - 1.6 deg, 40 ns, 40 ns
     - 1.6 deg, 50 ns, 50 ns
     - 1.3 deg, 49 ns, 48 ns
     - 1.9 deg, 26 ns, 26 ns
   * - 85 to 63
     - 5.1 deg, 29 ns, 29 ns
     - 4.7 deg, 42 ns, 43 ns
     - 6.9 deg, 43 ns, 43 ns
     - 12.9 deg, 25 ns, 25 ns
   * - 63 to 64, midscale
     - 9.9 deg, 26 ns, 33 ns
     - 18.2 deg, 39 ns, 46 ns
     - 13.7 deg, 37 ns, 45 ns
     - 16.1 deg, 17 ns, 23 ns

Each cell gives the excursion, the time outside 1 deg and the latency. The
function run's 10 ps step reads the phase about 0.5 deg high, as a run at typ
with finer steps showed on an earlier drawing.

The midscale bench (phase words 85, 63, 64 and 63 of the reset table through
kit buffers, shifters and extracted banks, with the package, without the map,
at a 20 ps step that reads the excursions about 2 % high) holds the midscale
step to at most 10 deg, a row of the project's own (midscale_excursion). It is
not met at any corner, and stands in signoff/pending after three recorded
designs (doc/failures.rst, F-41). Same run:

.. list-table::
   :header-rows: 1

   * - Transition (phase words)
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - 85 to 63 (excursion, time outside 1 deg, latency from the word edge)
     - 4.9 deg, 27 ns, 29 ns
     - 4.7 deg, 41 ns, 42 ns
     - 6.8 deg, 40 ns, 42 ns
     - 13.0 deg, 24 ns, 25 ns
   * - 63 to 64 (excursion, time outside 1 deg, latency from the word edge)
     - 10.1 deg, 26 ns, 33 ns
     - 19.0 deg, 40 ns, 47 ns
     - 15.6 deg, 38 ns, 45 ns
     - 16.1 deg, 18 ns, 22 ns
   * - 64 to 63 (excursion, time outside 1 deg, latency from the word edge)
     - 10.8 deg, 19 ns, 33 ns
     - 8.5 deg, 34 ns, 45 ns
     - 12.5 deg, 30 ns, 47 ns
     - 21.5 deg, 10 ns, 25 ns

With the first shifter, which turned a bit on in about 6 ns and off in about
25 ns, the same bench read 27.2 and 30.4 deg for the two midscale directions
at typ, and the function run 24.2 to 29.5 deg for 63 to 64 over the corners
(CI run of commit 556ff80). A control loop that steps the phase word should
allow for the figures above: stepping one entry at a time does not avoid
them, because words 63 and 64 are neighbouring entries.

Supply current while switching, from the function run. The package is one
bond wire of 1 nH and 0.1 ohm on vdd and on vddh, two in parallel on vss,
with 100 pF (vdd) and 200 pF (vddh) of on-chip MIM decoupling:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Charge from vddh, midscale step
     - 48.0 pC
     - 41.8 pC
     - 40.9 pC
     - 55.7 pC
   * - Peak current from vddh, midscale step
     - 16.3 mA
     - 12.6 mA
     - 13.0 mA
     - 23.4 mA
   * - Ground bounce on vss, whole run
     - 29.8 mV
     - 26.9 mV
     - 26.4 mV
     - 39.8 mV
   * - Droop of vdd and of vddh
     - 31.2, 43.8 mV
     - 28.4, 31.7 mV
     - 30.5, 32.7 mV
     - 44.0, 62.5 mV

The shifter now lets its drivers overlap: at turn-off the pull-down starts
while the hold device is still letting go, and at turn-on the pull-up starts
through the rise resistor while the pull-down lets go. Each step therefore
draws more from vddh than the first shifter's break-before-make did (33.1,
29.3, 29.7 and 37.5 pC and 9.0, 6.2, 6.4 and 13.3 mA at the midscale step,
with droops of 27.6, 27.1, 22.7 and 33.9 mV on vddh, CI run of commit
556ff80); the two overlaps were not measured apart. Decouple vddh as the
Supplies section asks.

Gate lines while switching. An on switch holds vddh from gate to channel by
design, 3.6 V at fast_cold, the top of the vddh range, and with two tones of
0 dBm its upper device's gate peaks 3.605 V against its channel
(iip3 bench, same run; Input power). The sg13_hv devices are 3.3 V devices,
and the kit's documents on this machine give no absolute maximum that could
be read. Switching adds almost nothing to that: the shifter drives each gate
line at every moment and lets its hold device go only while the line is
already being pulled down, so no line floats to be kicked. The midscale bench
gives the largest rise of any gate line above on-chip vddh at the same moment
(row gate_kick, at most 20 mV), and of the switches' own gate nodes inside the
middle and input banks, which includes the RF share of the bench's -10 dBm
tone:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Largest rise of a gate line above on-chip vddh (gate_kick)
     - at most 20 mV
     - 3.2 mV
     - 5.5 mV
     - 5.6 mV
     - 2.7 mV
   * - Same, over the function run
     -
     - 3.2 mV
     - 4.2 mV
     - 4.3 mV
     - 5.2 mV
   * - Largest rise of a switch's own gate node above on-chip vddh
     -
     - 14.2 mV
     - 17.6 mV
     - 13.3 mV
     - 19.8 mV

With the first shifter the gate lines floated for its dead time and rose 62
to 88 mV above on-chip vddh over the corners (function bench, CI run of
commit 556ff80; doc/failures.rst, F-42).

The vss bond wires carry the banks' RF return current as well, so they sit in
series with every shunt arm and add to the span (68.5 deg at typ with two
wires, against 64.2 deg on an ideal ground). You must trim the part in the
package it works in, and give vss as many bond wires as the package allows.

S-parameters in the package
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same package changes the line's match as well as its span, because the
vss lead is in series with every shunt arm. The sparams_package bench runs
the 256-state S-parameter sweep with the package above, the ports and the bank
word referenced to the board, and the vss lead's inductance as its parameter
``lgnd`` (0.5 nH by default, 0.05 ohm in series). Extracted banks with
wiring resistance, ``make package`` run once from a tree whose circuits and
netlists are those of commit 556ff80:

.. list-table::
   :header-rows: 1

   * - Figure, vss lead 0.5 nH
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Phase range at 1.8 GHz (deg)
     - 55.7
     - 59.6
     - 60.5
     - 51.0
   * - Worst insertion loss at 2.4 GHz (dB)
     - 2.51
     - 3.96
     - 2.38
     - 1.72
   * - Least return loss, both ports, 1.8 to 2.4 GHz (dB)
     - 11.3
     - 11.8
     - 11.1
     - 11.0
   * - Loss spread over all states (dB)
     - 1.85
     - 3.07
     - 1.84
     - 1.18
   * - Largest vss inductance that meets the return loss and range rows (nH)
     - 1.79
     - 5.86
     - 1.30
     - 1.30

The return loss falls by about 3 dB against an ideal ground, while the range
only grows with the lead's inductance, so the return loss sets the largest
inductance at every corner. The sweep steps the lead by 0.25 nH up to 2 nH and
more coarsely above, and the largest inductance is interpolated linearly
between the two swept points around the 10 dB crossing. With vdd and vddh
each bonded through about 1 nH and decoupled on chip as above, you must keep
the vss lead below 1.3 nH, counting the bond wires and the package together,
because those supply leads carry part of the RF return.
Two bond wires in parallel (0.5 nH) meet this with a margin of 2.6. On the
drawing of commit 584f992 the limit was 2.17 nH: the shields between the
control lines, the larger middle MSB and the smaller end-bank bits moved the
least return loss in the package at fast_cold from 11.5 to 11.0 dB.

Supplies and power-up
---------------------

Bring vdd up first and take vddh down first. If vddh comes up while vdd is
absent, a power-on clear in the vddh domain (a cap_cmim on each side of each
shifter's latch) sets every gate line high. With the channel lines at 0 this
is the on state, in which no junction is forward biased and no current flows.
Power-sequence bench, CI run of commit 6fbecec: one schematic shifter drives a
gate line and a channel line that are separate rhigh-and-MIM networks to
ground, without the bank switches that couple them; vddh comes up, then vdd,
and vddh goes down before vdd:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Gate line with vddh up and vdd absent, share of vddh
     - at least 95 %
     - 100 %
     - 100 %
     - 100 %
     - 100 %
   * - Channel line then
     - within 0.05 V of 0
     - below 0.00001 V
     - below 0.00001 V
     - below 0.00001 V
     - below 0.00001 V
   * - Static current from vddh with vdd absent
     - at most 1 uA
     - 0.0002 uA
     - 0.0007 uA
     - 0.0001 uA
     - 0.0003 uA
   * - Largest static current of any later phase
     - at most 1 uA
     - 0.0033 uA
     - 0.0045 uA
     - 0.0027 uA
     - 0.0026 uA
   * - Lowest gate or channel line voltage, one shifter into the lumped lines
     - at least -0.3 V
     - -0.037 V
     - -0.019 V
     - -0.038 V
     - -0.043 V

In the whole vernier, with vddh taken down before vdd, the bound is not met:
once vddh is down nothing drives the gate lines, and as vdd falls the channel
lines can pull them below -0.3 V through the switches' gate-to-channel
capacitance.

After reset the map drives bank word 0 (every bit off) and holds the linear
table, so the vernier works uncalibrated until you write the trim table.
Decouple vdd with at least 100 pF and vddh with at least 200 pF on chip, close
to the shifters.

Quiescent current
-----------------

With codes static and the clock running at 50 MHz, the current from both
supplies is the transistors' leakage and the map's clock gates. The map's
share comes from its routed netlist, with its clock tree and extracted wire
capacitance, at the typical Liberty (OpenROAD's power report through
flow/map_power.tcl, CI run of commit 6fbecec):

.. list-table::
   :header-rows: 1

   * - Part
     - typ
   * - Transistors, worst static word (extracted banks)
     - 0.00019 uA
   * - Map cells (three clock gates take the clock, 2.0 uA, and leakage 0.9 uA)
     - 2.90 uA
   * - Free-running clock net into the gates, 20.5 fF at 50 MHz
     - 1.23 uA
   * - Total, limit 5 uA
     - 4.13 uA

The transistor part at every corner (quiescent bench, extracted banks, run
once with `make quiescent` from a tree whose circuits and netlists are those
of commit 6fbecec; the crossing comes from `make crossings` on commit
556ff80, with the earlier shifter):

.. list-table::
   :header-rows: 1

   * - Corner
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
     - ff, bcs, 125 C, vdd 1.08 V
   * - Transistors, worst static word (uA)
     - 0.00019
     - 0.019
     - 0.000002
     - 0.00056
     - 0.24

Word 0 draws the most at typ, slow_hot and fast_cold, because with every bit
off the channel lines hold all the banks' channel junctions reverse biased at
vdd; at slow_cold, where every word draws about 2 pA, word 85 does.

Input power
-----------

An off stack holds the RF swing of its node across two devices, with its
channel nodes reverse biased by vdd. As the drive rises, the lowest channel
node of the port-end bank falls until its junction to the substrate conducts.
Two tones at 6 and 8 dBm per tone, extracted banks (`make onset`, run once
from a tree whose circuits and netlists are those of commit 556ff80):

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - Off stack, lowest channel node at 6 dBm per tone
     - 0.216 V
     - 0.108 V
     - 0.099 V
     - 0.326 V
   * - Same, at 8 dBm per tone
     - -0.034 V
     - -0.139 V
     - -0.152 V
     - 0.073 V
   * - Drive at which it first falls below ground (interpolated)
     - 7.7 dBm
     - 6.9 dBm
     - 6.8 dBm
     - above 8 dBm
   * - Drive at which it is forward biased by 0.3 V
     - above 8 dBm
     - above 8 dBm
     - above 8 dBm
     - above 8 dBm
   * - On stack, lowest channel node at 8 dBm per tone
     - -0.127 V
     - -0.197 V
     - -0.122 V
     - -0.087 V

Keep the drive below 6 dBm per tone to hold every junction reverse biased at
every corner.

In the on state the channel nodes sit at 0 V and swing by only the
on-resistance drop. At fast_cold the upper device's gate holds 3.60 V to its
channel and peaks at 3.605 V with two tones of 0 dBm (iip3 bench). The sg13_hv
devices are 3.3 V devices, and the kit's documents on this machine give no
absolute maximum that could be read; the held value is the top of the vddh
range. An off stack holds at most 1.43 V drain to source on its lower device
at fast_cold, and its channel nodes stay at least 0.59 V above ground at
slow_cold (iip3 bench, CI run of commit 556ff80).

The third-order slope was checked between -10 and 0 dBm per tone at typ
(`make iip3slope`, on the schematic banks before they were drawn): the all-on
products rise 2.99 dB per dB and the all-off products 3.21 dB per dB, so the
all-off IIP3 falls slowly with drive (39.6 dBm at -10 dBm, 38.5 dBm at 0 dBm
per tone).

Calibration map
---------------

The map registers the entry that the phase word selects, on one rising edge
for all eight lines, whenever the phase word differs from the one last loaded
or that entry has just been written. The table and the output register sit
behind the kit's clock gates (sg13g2_lgcp_1), so with codes static only the
three gates see the clock. Reset loads the table with the linear map and
clears the bank word.

Through the kit's stock OpenROAD flow at 50 MHz with a 5 % derate
(flow/map_flow.tcl, CI run of commit 556ff80):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Worst slack, slow corner (1.08 V, 125 C)
     - 0.375 ns (hold; setup 10.24 ns)
   * - Worst slack, fast corner (1.32 V, -40 C)
     - 0.126 ns (hold; setup 13.50 ns)
   * - Routing and DRC violations
     - 0 (the chip's density rules are left to the chip)
   * - Cells
     - 4,477, of which 1,040 flip-flops
   * - Core area
     - 200,397 um2 (die with power ring 234,958 um2)

Production trim
---------------

Build the trim table of each part from its own sweep, with the part in its
package:

1. Measure S21 at 2.1 GHz for all 256 bank words, forcing each bank word
   through the table (write it to one entry and select that entry).
2. Take the phase lag of each state relative to bank word 0. Bank 0 must have
   the least lag and bank 255 the most.
3. Pick 128 states with the lag rising, entry 0 = bank 0 and entry 127 = bank
   255, so that the largest step between neighbouring entries is as small as
   it can be. `build/venv/bin/python -m vernier_rf.trim DIR` does this on a
   folder of Touchstone files and writes the table as 128 hex lines.
4. Write the 128 entries after every power-up, one clock each with trim_we
   high.

The table is searched at 2.1 GHz, where the step is specified. For a band at
another frequency, sweep at that frequency in step 1 and keep a table for each
band (Model records gives the steps at 1.8 and 2.4 GHz with the 2.1 GHz
table).

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Size
     - Source
   * - bank_end (two instances)
     - 39,502 um2
     - 245.0 x 161.2 um
     - drawn
   * - bank_mid
     - 50,168 um2
     - 297.6 x 168.6 um
     - drawn
   * - vernier_map
     - 200,397 um2 core
     -
     - routed by the stock flow
   * - coils
     - outside the drawn core
     -
     - lumped model

The shifters are not drawn yet.

.. image:: plots/bank_end.png
   :alt: end bank layout

.. image:: plots/bank_mid.png
   :alt: middle bank layout

Real-number model
-----------------

model/vernier_model.sv gives the phase lag and loss of S21 and the return loss
at both ports against the bank word, the frequency and the corner. Each bank
is its all-off admittance plus, for each bit that is on, that bit's change
from the all-off state, the coils are series impedances with their Q and end
capacitance, and the two pi sections are cascaded as ABCD matrices into 50
ohm. Its parameters come from block runs of the extracted banks and the coil
at the corner in hand (benches/model.tcl, reduced by vernier_rf/model.py), on
the sweep's 13 frequencies from 1.8 to 2.4 GHz, with linear interpolation
between them.

.. code-block:: systemverilog

    vernier_model model (.bank(bank), .frequency(2.1e9), .phase_deg(lag),
                         .loss_db(loss), .return_in_db(rl_in),
                         .return_out_db(rl_out));

Run it with `+model_params=FILE`. Against the transistors over the 128 trim
table entries at 2.1 GHz (model bench, CI run of commit 556ff80, extracted
banks):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typ
     - slow_hot
     - slow_cold
     - fast_cold
   * - RMS phase error (deg)
     - at most 0.3
     - 0.0032
     - 0.0071
     - 0.0025
     - 0.0019
   * - Largest phase error (deg)
     -
     - 0.0079
     - 0.019
     - 0.0067
     - 0.0037
   * - Largest loss error (dB)
     -
     - 0.0040
     - 0.0060
     - 0.0038
     - 0.0026
   * - Model's largest step along the table (deg)
     -
     - 0.640
     - 0.690
     - 0.705
     - 0.576

The error is larger than on the capacitance-only banks (0.0010 to 0.0017 deg
RMS). The model adds each bit's change from the all-off state on its own,
which probably holds less exactly now that the bits share resistive wiring
(the rf band and the vss plane).

On the drawing before the banks were redrawn, over all 256 states and 13
frequencies at typ, the model was within 0.0025 deg of phase, 0.0014 dB of
loss and 0.026 dB of return loss of a sweep of the whole vernier (one
comparison run beside the CI runs). The model leaves out the shifters' own output impedance, which
the banks' bias resistors isolate from the RF path.

Model records
~~~~~~~~~~~~~

`make model_records` runs the model where a transistor sweep would take too
long (records/model.toml, bench benches/model_record.tcl). Each run makes the
model's parameters from block runs of the extracted banks at its corner or
mismatch sample, sweeps the model over the 256 bank words at 1.8, 2.1 and 2.4
GHz, searches that run's own table at 2.1 GHz and takes the largest step
along it at each frequency. The figures below are the model's, from one run of
the target at commit 55bdd2e, on the drawing before the banks were redrawn
(capacitance-only extraction); the records are in build/records.

Largest step with each corner's own 2.1 GHz table (deg):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.8 GHz
     - 2.1 GHz
     - 2.4 GHz
     - Range at 2.1 GHz
   * - typ
     - 0.568
     - 0.679
     - 0.848
     - 66.9 deg
   * - slow_hot
     - 0.613
     - 0.727
     - 0.897
     - 71.6 deg
   * - slow_cold
     - 0.621
     - 0.749
     - 0.950
     - 73.3 deg
   * - fast_cold
     - 0.515
     - 0.618
     - 0.765
     - 61.0 deg

The table trimmed at typ, held at every corner (deg):

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.8 GHz
     - 2.1 GHz
     - 2.4 GHz
   * - typ
     - 0.568
     - 0.679
     - 0.848
   * - slow_hot
     - 0.613
     - 0.741
     - 0.930
   * - slow_cold
     - 0.619
     - 0.756
     - 0.952
   * - fast_cold
     - 0.521
     - 0.622
     - 0.763

Over 200 mismatch parts at typ and 200 at slow_cold, each part with its own
2.1 GHz table, the largest step at 2.1 GHz was 0.673 to 0.686 deg at typ and
0.742 to 0.753 deg at slow_cold (limit 0.9 deg); at 2.4 GHz with the same
tables it was 0.843 to 0.855 deg and 0.884 to 0.959 deg. In each part the two
end banks share one mismatch draw, as the block run holds one bank of each
kind.

The step limit is specified at 2.1 GHz, where it holds at every corner with
either table. The step grows with frequency as the line's phase does, and
with a 2.1 GHz table it passes 0.9 deg at 2.4 GHz at both slow corners. A
loop that needs the finer step across the band should hold a table for each
band, each searched from the sweep at its own frequency (Production trim).
