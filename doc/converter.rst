Converter
=========

The converter is a 10-bit, 1 MS/s differential SAR ADC with top-plate
sampling and monotonic set-and-up switching, on one supply of 2.5 V to
3.6 V that is also its reference. Kiesa sizes, draws and signs off the
capacitor array here, the comparator in the comparator guide and the
bootstrapped sampling switch in the sampling switch guide. The SAR logic
below runs on its own and in ngspice through d_cosim, and the group
drivers are sized and signed off as cells. The top cell follows, and the rows of the specification that
need it stand open in ``signoff/pending`` until then.

Unit capacitor
--------------

``kiesa size design/sar10.toml`` sizes the unit capacitor as the largest of
four bounds, each a sympy equation from the budget table in
``design/sar10.toml``. Every bound holds at the slow corner at 2.5 V and
125 C.

.. list-table::
   :header-rows: 1

   * - Bound
     - Capacitance
     - Side of a square unit
     - Reason
   * - kT/C
     - 0.360 fF
     - 0.274 um
     - 0.05 LSB rms of sampled noise
   * - matching
     - 1.412 fF
     - 0.690 um
     - 4 sigma of DNL at the major carry within 0.5 LSB
   * - smallest drawable MiM
     - 2.645 fF
     - 1.000 um
     - kit rule capm.1
   * - routing
     - 4.988 fF
     - 1.429 um
     - 0.2494 fF of top-plate wiring a unit kept below 5 % of a unit

The routing bound wins. The array draws the unit as a 1.43 um square, the
bound rounded up to the 5 nm grid.

Routing bound
~~~~~~~~~~~~~

The routing bound holds the wiring that loads the top plates to 5 % of a
unit. That wiring is the top plates' capacitance to ground, to the other
top plate and to the bottom plates in the extracted array, divided by the
1024 binary units. ``design/sar10.toml`` states it as
``route_capacitance_fF``, together with ``route_side_um``, the unit with
which the array was drawn when it was extracted.

The wiring grows with the unit, so the unit and the routing are iterated
together until the unit that the wiring sizes is the unit it was extracted
from. One step of the iteration runs these commands.

.. code-block:: sh

   .venv/bin/kiesa build cdac --side-nm 1385
   make build/gds/sar10_cdac.gds
   signoff extract signoff/sar10.toml sar10_cdac
   .venv/bin/kiesa build cdac --wiring build/extracted/sar10_cdac.spice

The line ``top plate`` of the last command gives the wiring a unit. You
enter it, rounded up to 0.1 aF, and the drawn side in the design file, and
``kiesa size design/sar10.toml`` gives the next side. ``kiesa build cdac``
without ``--side-nm`` refuses to draw a unit other than the one from which
the wiring was extracted, so the committed views always come from a
finished iteration. The test
``tests/test_cdac.py::test_top_plate_wiring_within_the_routing_budget``
holds the extracted array to the bound.

The table lists every attempt. The first row is the array as first drawn,
measured by the same commands. Rows 2 to 4 changed the top-plate routing,
each at the unit shown, and each row keeps the changes above it. They were
drawn from scratch copies of ``kiesa/layout/cdac.py`` and extracted by Magic
with the commands of ``signoff extract``. Rows 5 to 8
are the iteration of the unit with the routing of row 4. The bound is 5 % of
the drawn unit at 2 fF/um2 with 0.15 um of edge growth.

.. list-table::
   :header-rows: 1

   * - #
     - Unit side
     - Top-plate routing
     - Wiring a unit
     - Bound
   * - 1
     - 1.265 um
     - a metal4 strip along the middle of each row, over its bottom plate,
       units 0.84 um apart in a row
     - 0.263 fF
     - 0.2002 fF
   * - 2
     - 1.265 um
     - units 1.48 um apart on every side, one strip in the gap between the
       two rows of a pair and a stub from each unit, each plate an island
       around every unit with a neck to the next
     - 0.2166 fF
     - 0.2002 fF
   * - 3
     - 1.35 um
     - necks that cover the bottom-plate lines on the side away from the
       strip, centre column on VSS, the strip beside the centre dummy of
       row 16 ends short of it
     - 0.2498 fF
     - 0.2250 fF
   * - 4
     - 1.45 um
     - centre column of islands and necks, strips 0.30 um wide
     - 0.2510 fF
     - 0.2560 fF
   * - 5
     - 1.265 um
     - as row 4
     - 0.2355 fF
     - 0.2002 fF
   * - 6
     - 1.385 um
     - as row 4
     - 0.2456 fF
     - 0.2356 fF
   * - 7
     - 1.42 um
     - as row 4
     - 0.2486 fF
     - 0.2465 fF
   * - 8
     - 1.43 um
     - as row 4
     - 0.2494 fF
     - 0.2496 fF

Row 8 meets its bound, and the wiring it measures sizes a 1.4292 um unit,
which the grid draws as 1.43 um again. The strip in the gap of a pair
couples to the bottom plates only through its fringe, where the strip of
row 1 ran over the plate. The necks of row 3 cost wiring. At 1.35 um they
raised it from 0.2282 fF to 0.2495 fF a unit. They keep the bottom-plate
lines of the central rows under metal3 of their own row. Without them those
lines crossed the open gaps between units, and group 3 took 0.15 fF more
wiring than its share of 8 units, against 0.04 fF with them.

The matching bound uses the Pelgrom coefficient that ``kiesa fit mim``
fits to the kit's own Monte Carlo of ``sky130_fd_pr__cap_mim_m3_1``. It
simulates five square sizes from 1 um to 16 um, 200 samples each with a
fixed seed, and fits sigma(C)/C = A / sqrt((w + 0.15 um)(l + 0.15 um)). The
fit gives A = 0.4646 %um, against 0.47 %um from the kit's parameter
``sw_mm_cmim``.

Capacitor array
---------------

The cell ``sar10_cdac`` holds both sides of the array. Each side has nine
binary groups of 256 down to 1 unit and one dummy unit, 512 units in all.
``kiesa build cdac`` writes its schematic and its Magic Tcl.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - TOPP, TOPN
     - metal4
     - top plates (the MiM plate) of the P and N side, the sampled nodes
   * - DP8 to DP0, DN8 to DN0
     - metal1
     - bottom plate (metal3) of group k, 2^k units, of each side
   * - VSS
     - metal4
     - bottom plate of each side's dummy unit, the dummies of the ring rows
       and of the centre columns, and the substrate taps

Placement and routing
~~~~~~~~~~~~~~~~~~~~~

The two sides lie as mirrored halves of 16 by 32 sites. Within a side each
row belongs to one group, and rows pair point-symmetrically about the
side's centre, so a linear gradient leaves no first-order error in a group
of two or more units. The MSB takes every other row, group 7 every fourth,
and so on. The two central rows hold blocks of groups 4 to 1, the LSB and
the dummy. The LSB sits at the outer end of the upper central row and the
dummy at the inner end of the lower one, each the other's point-symmetric
partner, so that the two together have their centroid at the centre.

Every MiM of the array lies on one grid with 1.48 um between neighbours in
both directions. That is the least gap between units on different bottom
plates, capm.11 (1.34 um from a MiM to metal3 of another plate) and capm.3
(0.14 um of metal3 around a MiM). The central rows put five groups side by
side, so no smaller gap could be the same for every unit. Dummies complete
the grid around each side.

.. list-table::
   :header-rows: 1

   * - Dummies
     - Where
     - Plates
   * - end dummy, 64 a side
     - at the outer end of every row
     - both plates on the bottom plate of the row's outermost block
   * - end dummy, 64 a side
     - at the inner end of every row, beside the central channel
     - both plates on VSS, except beside a lone unit, where they lie on the
       lone unit's bottom plate
   * - ring dummy, 72
     - a row below and a row above both sides, 18 sites a side
     - both plates on VSS

Each binary unit therefore sees another MiM 1.48 um away, in line with it,
on each of its four sides. The test
``tests/test_cdac.py::test_every_unit_sees_the_array_gap_on_every_side``
reads ``layout/sar10_cdac.tcl`` and fails when any of the 1024 units has a
neighbour at another gap, out of line or missing. LVS drops the 200
dummies, whose two plates share a net.

A block of one group in a row shares one metal3 bottom plate, an island
around each unit and a neck to the next. Between units the neck reaches
from the row's middle past the bottom-plate lines on the side away from the
top-plate strip, so that every line stays under metal3 of its own row. Each
bottom plate lands a via2 in the gap after its first unit, and a lone unit
in the gap beside its end dummy, the only site of its own plate. Metal2 and
metal1 lines run under the plates and out past the end dummies to a metal1
trunk for each group.

Each top plate has its MiM contact at the edge that faces the top-plate
strip of its pair of rows. Rows 0 and 1 share a metal4 strip in the gap
between them, rows 2 and 3 the next, and so on, and a stub joins each
contact to its strip. The strips run to a metal4 trunk for each side in the
central channel, 3 um from the other side's trunk. The strip beside the
lone unit's end dummy stops short of the centre column and climbs to the
strip of the next pair, so that it does not load that one group.

SAR logic
---------

``rtl/sar_logic.v`` runs one conversion in 16 cycles of the 16 MHz CLK.

.. list-table:: Timing of a conversion
   :header-rows: 1

   * - Cycles
     - Outputs
   * - 1 to the middle of 3
     - SAMPLE high, 156.25 ns
   * - 4 to 13
     - LATCH follows CLK in the high phase, 31.25 ns after SAMPLE falls at
       first. The logic reads OUTP and OUTN as LATCH falls and then raises
       the group of the lower side, DN when OUTP won and DP when OUTN won,
       after each of the first nine decisions.
   * - 14
     - CODE takes the ten decisions, MSB first, and VALID is high for one
       cycle. DP and DN return to VSS.
   * - 15 and 16
     - the bottom plates stay at VSS

.. list-table:: Ports of the SAR logic
   :header-rows: 1

   * - Port
     - Direction
     - Purpose
   * - CLK
     - in
     - 16 MHz clock
   * - RESET
     - in
     - synchronous reset, high; the first conversion starts on the first
       rising edge after it
   * - OUTP, OUTN
     - in
     - comparator decision
   * - SAMPLE, LATCH
     - out
     - sampling switches and comparator clock
   * - DP[8:0], DN[8:0]
     - out
     - group drivers of each side, high raises the group to VDD
   * - CODE[9:0], VALID
     - out
     - the registered code and its strobe

The stand-alone check ``rtl/sar_logic_tb.v`` runs in Icarus with a
behavioural comparator and an ideal binary array. It converts inputs half
an LSB above the lower transitions of codes 0, 1, 511, 512, 513, 1022 and
1023, and for each it checks the code, ten LATCH pulses, the 156.25 ns
track window and the 31.25 ns from SAMPLE low to the first LATCH edge.
``tests/test_sar_logic.py`` runs it, runs it again on a copy with the
deliberate wrong-side bug of ``tests/faults/sar_logic_wrong_side.patch``,
which must fail, and lints the logic with Verilator.

The benches run the same logic in ngspice through d_cosim. ``make rtl``
builds the shared object ``build/rtl/sar_logic.so`` with ngspice's
vlnggen script, and ``benches/sar_logic.spice`` wraps it in the subcircuit
``sar_logic`` with analog ports. The bridges of every bench are stated
there once:

.. list-table:: Bridges of the SAR logic
   :header-rows: 1

   * - Bridge
     - Threshold or levels
     - Delay or edge
   * - inputs CLK, RESET, OUTP, OUTN
     - read at VDD/2
     - 1 ns delay
   * - outputs SAMPLE, LATCH, DP, DN, CODE, VALID
     - VSS and VDD
     - 1 ns rise and fall

``tests/test_sar_logic.py`` converts the seven codes again through the
wrapper, with an ideal binary array and a behavioural comparator, and
checks that each code comes back. The benches of the whole converter come
with the top cell.

Group drivers
-------------

Each group of each side has its own thick-oxide inverter between VDD and
VSS, the cell ``sar10_driverK`` for group K. Its pull-up raises the
group's bottom plates in a decision's low phase, and its pull-down returns
them to VSS in cycles 14 to 16. ``kiesa build drivers`` sizes both devices
at ss 2.5 V 125 C with the finger on-resistance model of the switches,
contacts counted, and writes the schematics and Magic Tcl.

The load of group K is its 2^K units at the cap-high corner in series
with the rest of its side's top plate, plus the wiring of its bottom
plates from the extracted array. Each pull-up is the narrowest device
whose time constant into that load is at most the 3.5 ns of the plan's
array budget. Each pull-down is the narrowest whose time constant is at
most 22.5 ns, since 8.3 time constants of a full-scale reset fit the three
cycles of 187.5 ns.

.. list-table:: Group drivers, L = 0.5 um, from ``kiesa build drivers``
   :header-rows: 1

   * - Group
     - Load (fF)
     - Pull-up W (um)
     - Rise (ns)
     - Pull-down W (um)
     - Reset (ns)
   * - 0
     - 10.1
     - 0.42
     - 0.34
     - 0.42
     - 0.11
   * - 1
     - 27.2
     - 0.42
     - 0.92
     - 0.42
     - 0.29
   * - 2
     - 39.6
     - 0.42
     - 1.33
     - 0.42
     - 0.42
   * - 3
     - 64.8
     - 0.42
     - 2.18
     - 0.42
     - 0.69
   * - 4
     - 117.7
     - 0.48
     - 3.47
     - 0.42
     - 1.26
   * - 5
     - 217.7
     - 0.855
     - 3.50
     - 0.42
     - 2.33
   * - 6
     - 409.8
     - 1.52
     - 3.49
     - 0.42
     - 4.38
   * - 7
     - 712.7
     - 2.61
     - 3.50
     - 0.42
     - 7.62
   * - 8
     - 1024.9
     - 3.715
     - 3.50
     - 0.42
     - 10.95

A transient of the MSB driver into its load at ss 2.5 V 125 C fits 3.45 ns
over the last tenth of its rise, against Kiesa's 3.50 ns
(``tests/test_drivers.py``). Each driver is one pull-down in a p-tap ring
and one pull-up in an n-tap ring under four metal3 tracks. DRC in Magic and
KLayout and LVS in netgen are clean on all nine (``signoff run
signoff/sar10.toml``). The settling of the top plate after an MSB step, with
the bridge's timing, comes with the top cell, where the drivers' wiring to
the array is drawn.

Linearity benches
-----------------

The bench ``linearity`` measures the weight of every group on the extracted
array. The top plates float after a reset, each bottom plate steps from 0 to
VDD in turn, and the step of the top plate over the step of the bottom plate
is the group's weight. The 18 weights drive a behavioural set-and-up SAR
loop (``kiesa/analysis/sar.py``), which finds all 1023 transition levels
exactly and prints DNL and INL in LSB of the mean code width. INL is the
end-point INL, each transition's distance from the straight line through the
first and the last transition. A missing code counts as DNL -1.

The same deck also holds the extracted comparator and finds its threshold at
the common modes of decisions 1, 2, 3, 4 and 10, with the servo of the
offset bench (see the comparator guide). Decisions 5 to 9 take the
threshold of decision 10. The loop adds each decision's threshold to its
input, so the widths of codes 511 and 512 carry o1 - o10 (finding 15 of the
review of the updated plan).

The bench ``linearity_mc`` runs the same deck with the kit's mismatch drawn
for each of 40 fixed seeds at ss_2v5_125c. Each seed draws the MiM mismatch
of the array and the threshold mismatch of the comparator, so the weights
and the offsets of one sample belong together. It prints ``dnl_pass``, 1
when every DNL lies within 0.5 LSB and no code is missing.

Results
-------

The figures below come from ``signoff run signoff/sar10.toml -v``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_2v5_125c
     - tt_3v3_27c
     - ff_3v6_m40c
     - Limit
   * - ``linearity.dnl_max_lsb``
     - 0.021
     - 0.026
     - 0.033
     - at most 0.5
   * - ``linearity.dnl_min_lsb``
     - -0.050
     - -0.063
     - -0.079
     - at least -0.5
   * - ``linearity.inl_max_lsb``
     - 0.064
     - 0.079
     - 0.100
     - at most 1.0
   * - ``linearity.inl_min_lsb``
     - -0.064
     - -0.079
     - -0.100
     - at least -1.0
   * - ``linearity_mc.dnl_pass``, mean of 40 samples
     - 1
     -
     -
     - at least 0.95

The array is 120.76 um by 97.74 um. Sign-off reports 11803 um2 and
695.11 fF of extracted wiring. It passes DRC in both decks and LVS, with
1224 devices before the dummies are dropped. The top plates carry
0.24939 fF of wiring a unit, within the 0.2494 fF (5 %) of the 4.988 fF unit
that this wiring sized.

Without mismatch the comparator's threshold lies 0.21 mV to 0.27 mV above
zero at every corner and moves by at most 0.063 mV (0.013 LSB) over the
decisions. The 40 samples of ``linearity_mc`` give DNL from -0.146 LSB to
0.105 LSB.

The fault ``cdac_missing_msb_unit`` leaves one unit of the P side's MSB
group out of the array's Magic Tcl. Without mismatch that unit gives a DNL
of -0.555 LSB at the major carry at ss_2v5_125c. That figure comes from the
deck of seed 1 of the fault's ``linearity_mc`` run with the kit's mismatch
switched off, run by ngspice on the extracted netlists of the fault's run
and read by ``benches/linearity.py``. Sign-off catches the fault through
``spec:dnl_yield``, at 0.1 against the 0.95 it needs.
