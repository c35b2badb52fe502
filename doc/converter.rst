Converter
=========

The converter is a 10-bit, 1 MS/s differential SAR ADC with top-plate
sampling and monotonic set-and-up switching, on one supply of 2.5 V to
3.6 V that is also its reference. Kiesa sizes, draws and signs off the
capacitor array here, the comparator in the comparator guide and the
bootstrapped sampling switch in the sampling switch guide. This guide also
covers the SAR logic, which runs in ngspice through d_cosim, the group
drivers and the top cell ``sar10`` that joins them all, with the benches
that convert on its extracted netlist.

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
   * - 15
     - the bottom plates stay at VSS
   * - 16
     - LATCH pulses once more, in the high phase, a clearing decision that
       nothing reads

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
1023, and for each it checks the code, ten LATCH pulses for the decisions,
one clearing pulse before the next track, the 156.25 ns track window and
the 31.25 ns from SAMPLE low to the first LATCH edge.
``tests/test_sar_logic.py`` runs it, and runs it again on copies with the
deliberate bugs of ``tests/faults/sar_logic_wrong_side.patch``, which
raises the wrong side, and ``tests/faults/sar_logic_no_clearing.patch``,
which drops the clearing pulse. Both must fail. The test also lints the
logic with Verilator.

The clearing pulse of cycle 16 keeps the comparator from carrying one
conversion into the next. During the last decisions both top plates sit
near VDD, and the comparator's first-stage tail rises with them. Without
the pulse the tail keeps 1.1 V through the idle cycles and the track, since
it floats while LATCH is low, and at ss 2.5 V 125 C it then takes about
17 ns of the next first decision's 31 ns high phase to discharge. In a
stream of conversions on the extracted sar10 the first decision was still
regenerating when LATCH fell on residues of up to +1.5 LSB, and the logic
read it as 0. The pulse discharges the tail once more before the track, and
with it the same stream decides every first decision with its residue (carry
bench).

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
group's bottom plates in a decision's low phase. Its pull-down returns them
to VSS in cycles 14 to 16, and it also holds them at VSS while another
group steps, because each step moves the floating top plate and kicks every
lower bottom plate through its own units.

``kiesa build drivers`` sizes both devices at ss 2.5 V 125 C with the
finger on-resistance model of the switches, contacts counted. A step's
current returns through the top plate's own capacitance to ground and
through every other group and the pull-down that holds it, so Kiesa takes
the time constant of a step as the slowest mode of a network with a node
for each bottom plate and one for the top plate. Each pull-up is the
narrowest whose step settles within 3.0 ns. That target lies inside the
plan's 3.5 ns, because the saturated start of each pull-up and the input
inverter take about 2 ns of the 25 ns that an MSB step has. Sized to
3.5 ns, a step left 0.61 LSB on the top plate in an earlier form of the
step bench, which took the settled value 400 ns after the edge and so
also counted the comparator's creep of about 0.28 LSB. A faster
hold lets every pull-up be narrower, so Optuna (seed 12, 40 trials) searches
the pull-downs' common hold time constant from 0.3 ns to 3.0 ns for the
least total width.

The load of group K is its 2^K units at the cap-high corner in series
with the rest of its side's top plate, plus the wiring of its bottom
plates from the extracted array.

.. list-table:: Group drivers, L = 0.5 um, from ``kiesa build drivers``
   :header-rows: 1

   * - Group
     - Load (fF)
     - Pull-up W (um)
     - Step (ns)
     - Pull-down W (um)
     - Hold (ns)
   * - 0
     - 10.1
     - 0.42
     - 2.55
     - 0.42
     - 0.11
   * - 1
     - 27.2
     - 0.42
     - 2.55
     - 0.42
     - 0.29
   * - 2
     - 39.6
     - 0.42
     - 2.55
     - 0.42
     - 0.42
   * - 3
     - 64.8
     - 0.42
     - 2.56
     - 0.42
     - 0.69
   * - 4
     - 117.7
     - 0.575
     - 3.00
     - 0.42
     - 1.26
   * - 5
     - 217.7
     - 1.01
     - 3.00
     - 0.575
     - 1.73
   * - 6
     - 409.8
     - 1.965
     - 3.00
     - 1.025
     - 1.73
   * - 7
     - 712.7
     - 3.815
     - 3.00
     - 1.735
     - 1.74
   * - 8
     - 1024.9
     - 5.76
     - 3.00
     - 2.485
     - 1.74

The search chose a hold of 1.74 ns, at 22.725 um of total width. The small
groups' steps read 2.55 ns, the mode in which the large groups' pull-downs
restore their plates. A transient of the MSB step through all nine driver
schematics into the side's capacitances at ss 2.5 V 125 C fits 2.84 ns over
the top plate's last settling from 99 % to 99.9 %, against Kiesa's 3.00 ns
(``tests/test_drivers.py``). Each driver is one pull-down in a p-tap ring
and one pull-up in an n-tap ring under four metal3 tracks. DRC in Magic and
KLayout and LVS in netgen are clean on all nine (``signoff run
signoff/sar10.toml``).

Top cell
--------

``kiesa build top`` places the cells of the converter in the top cell
``sar10`` and writes its schematic ``cells/sar10.spice`` and its Magic Tcl
``layout/sar10.tcl``. It reads the placed cells' boxes and port labels from
their own Magic Tcl, so the top cell follows any change of a cell.

Each input reaches its side's top plate through a bootstrapped switch
``sar10_sample``. The two top plates are the array's and the comparator's
inputs. Each group pin drives an input inverter, a ``sar10_driver0``, whose
output drives the group's driver, so that a high pin raises the group's
bottom plates to VDD as the plan's pin table states. The SAR logic is not
part of the cell.

.. list-table:: Pins of sar10
   :header-rows: 1

   * - Pin
     - Direction
     - Purpose
   * - VDD, VSS
     - supply
     - the only supply, on metal3 rails below the comparator
   * - VINP, VINN
     - analog in
     - differential input, on each sampling switch's VIN track. The rows
       hold with each input driven through 50 ohm, the source of the
       track, power, carry and fft benches.
   * - SAMPLE
     - in
     - bootstrapped switches on while high
   * - LATCH
     - in
     - comparator clock
   * - DP8 to DP0, DN8 to DN0
     - in
     - group drivers of each side, high raises the group to VDD
   * - OUTP, OUTN
     - out
     - comparator decision

Floorplan
~~~~~~~~~

The array sits in the middle. The P side's driver rows stand left of it
and the N side's right, one row of input inverter and driver a group, and
the N side is the mirror image of the P side throughout. Each driver's
output runs in metal3 to its own metal4 vertical in a channel beside the
array, and from there in metal2 to its group's metal1 trunk, at a height
that clears every metal2 line of the array. The sampling switches lie below
the array, mirrored about its centre, and the comparator lies below them
with the middle of its input tracks on the centre line. The supply rails
run below the comparator, and metal4 straps join every cell's supply
tracks to them.

Each top plate leaves its trunk in metal5, because the array's lower ring
row joins its dummies with VSS strips in metal3 and metal4 right across the
centre. Below the array it returns to metal4 and runs down to its
sampling switch's TOP track and on to the comparator. Both lines reach the
lower input track, INP, so that they have one length and cross the same
tracks. ``tests/test_top.py`` checks that every box of a P-side net has
its mirror image on the N-side net, but for the via that lands each top
plate on its own input track, since the comparator stacks INN one track
above INP.

The cell is 240.46 um by 182.52 um. It passes DRC in Magic and KLayout and
LVS in netgen, and the guard-ring check finds its 144 transistors in closed
tap rings. Sign-off extracts it with wire resistance (``parasitics =
"rc"``), since the routing of the drivers and bottom plates is part of the
array's settling.

Benches of the top cell
~~~~~~~~~~~~~~~~~~~~~~~

The benches below run on the extracted sar10. Those that convert run the
SAR logic in d_cosim through the bridges of ``benches/sar_logic.spice``,
and all of them use ngspice's KLU solver on the extracted cell's 1370
devices and 7087 resistors.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it runs
     - Figure
   * - ``balance``
     - an AC source on each top plate in hold, 1 MHz, every bottom plate
       held at VSS by its driver
     - ``side_difference_ff``, the difference of the two sides' whole
       top-plate capacitance
   * - ``step``
     - an MSB step of the P side through both bridges, the input inverter,
       the driver and the drawn wiring, at ss 2.5 V 125 C
     - ``msb_settling_lsb``, the differential top plate 25 ns after DP8
       crosses VDD/2 against its value 40 ns after it
   * - ``power``
     - 2 conversions of a sine of one cycle over the record at 3.3 V
     - ``avdd_current_ua``, the mean VDD current
   * - ``linearity_top``
     - group weights on the extracted sar10, as the carry bench measures
       them, and the loop over every code
     - DNL and INL, held to the specification's DNL and INL limits
   * - ``carry``
     - group weights on the extracted sar10 and one conversion near each of
       the transitions 255 to 257, 511 to 513 and 767 to 769
     - the transitions' distance from the loop and the widths of codes 255,
       256, 511, 512, 767 and 768
   * - ``fft``
     - group weights on the extracted sar10 for the full scale, then a
       stream of conversions of a sine near fs/2 with the comparator's and
       the sampled kT/C noise
     - ``enob_bit``, with ``sndr_db``, ``sfdr_db`` and ``thd_db`` beside it

The power bench's CI form converts 2 samples, against the plan's 16, since
one extracted conversion takes about 15 s of one core and CI holds 45
minutes on 2 cores. Its sine visits codes near 737 and 286. The full form
runs the same deck with ``--at conversions=16``.

The carry bench first measures the 18 group weights on the extracted sar10
by raising each bottom plate alone for 2.5 ns from a held mid-scale sample,
forced at the group's labelled node. The first side to step reads its MSB
about 0.25 % above the second, because the comparator's input pair and tail
follow the first top plate to rise, so the bench steps each side first once
and takes the mean. The loop of ``kiesa/analysis/sar.py`` gives every
transition level from these weights, with the comparator's threshold at
zero. The bench then converts 0.25 LSB above each of the nine levels. For a
transition decided at decision d, the conversion takes the decisions before
d that both codes beside it share, and its top plates' difference as LATCH
starts to rise for decision d lies above the level by as much as the input
lies above it. The transition level is the input less that difference. A
conversion that leaves the transition's path runs once more from an input
moved by the error seen where it left, or across the residue where the
comparator decided against it. The bench prints each level, its distance
from the loop and each code width whose two transitions it located.

The bench ``linearity_top`` runs the same weights and the same loop over
every code at every corner, so that the switches, the comparator and the
routing are in the weights that the DNL and INL rows see. It takes the
comparator's threshold at zero, where the bench ``linearity`` on the array
alone adds the comparator's offsets of each decision. With ngspice's
default tolerances its DNL moves by up to 0.065 LSB between time steps of
0.05 ns, 0.1 ns and 0.5 ns at ss 2.5 V 125 C, since the smallest group
steps its top plate by only 1 LSB, and a tighter reltol of 1e-5 took over
ten minutes a run, so the deck runs with 0.5 ns steps.

The fft bench
~~~~~~~~~~~~~

The fft bench (``benches/fft.py``) measures the full scale first. It takes
the 18 group weights as the carry bench does and the loop's levels of
transitions 1 and 1023, whose distance is 1022 LSB. The tone is a
differential sine 0.5 dB below that full scale, centred on the levels'
midpoint, and makes an odd number of cycles in the record, prime to its
length, as near fs/2 as that allows. Each side is driven through 50 ohm.
The analysis of ``kiesa/analysis/fft.py`` takes the tone's bin alone as
signal and every other bin but DC as noise and distortion, with no window.
ENOB is (SNDR - 1.76) / 6.02 and is not normalised to full scale. THD sums
the 2nd to the 10th harmonic, each folded into the first Nyquist zone, and
SFDR takes the largest bin besides DC and the tone.

.. list-table:: Forms of the fft bench
   :header-rows: 1

   * - Form
     - Points
     - Cycles
     - Tone (kHz)
     - Run
   * - CI
     - 24
     - 11
     - 458.33
     - ``signoff run signoff/sar10.toml``
   * - plan's CI form
     - 128
     - 63
     - 492.19
     - ``--at points=128``
   * - full
     - 1024
     - 511
     - 499.02
     - ``--at points=1024 --at chunks=N``

A transient has no device noise, so the deck adds two noise sources, each
drawn by ngspice's ``trrandom`` from the run's seed. ``trnoise`` draws anew
on every run under a fixed seed, and ``trrandom`` repeats, so a run gives
the same codes each time.

* The sampled kT/C noise is a source in series with each input. It holds
  one value a conversion, sqrt(k T / C) rms on the side's capacitance from
  Kiesa's side model, and takes the next value while the switches are
  open.
* The comparator's input-referred noise comes from the noise bench of the
  same corner, listed in ``benches/fft_noise.toml``. Each top plate takes
  half its power through 1 fF from a source behind 2 Mohm, which takes a new
  value 7.7 ns after each decision is read and is switched off from 15 ns
  after SAMPLE falls to 800 ns into the conversion. Each decision thus sees
  its own value and the sample sees none. The bench's weights decks load
  the top plates with the same 1 fF.

The bench gives the SAR logic its clock as digital edges from a file,
placed where the read bridge passes the other benches' analog clock to the
logic. The analog clock's corners cost time steps on a node that only the
bridge sees. In one conversion of the power deck at ss 125 C and 3.3 V, run
outside CI, the digital clock took 0.73 of the time, and a charge tolerance
of 1e-13 C, ten times ngspice's default, 0.65. That tolerance moved the top
plates by 0.18 LSB at decision 1, whose residue is 373 LSB, and by at most
0.07 LSB at decisions 2 to 10, and the fft deck runs with it. A tolerance of
1e-12 C flipped a decision. With the digital clock d_cosim prints "XSPICE
time is behind vtime" at some clock edges, where the logic has run ahead
of ngspice's accepted time, from 25 times in 33 conversions at tt to 138
times at ff 3.6 V -40 C in a 32-point run. The bench counts these lines in
a note.

The CI form converts 24 points, against the plan's 128. One extracted
conversion takes 7.7 s to 10.3 s of a core in this deck, measured in a
32-point run of the three corners. The plan's 128 points would take about
3700 s of core time, where CI's 45 minutes on 2 cores leave about 1000 s,
and 24 points take about 700 s. The plan's CI form stands as
``kiesa:fft_ci_points`` in ``signoff/pending``, and you run it with ``--at
points=128``.

The full form splits its record into runs that each start from a reset and
drop their first conversion, with the tone's phase set so that the runs
join into one coherent record, and runs them side by side. Each run draws
its own noise from its own seed.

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

The figures below come from ``signoff run signoff/sar10.toml`` in the
clean-clone run of ``.ci/run`` on commit 5180e77.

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
     - -0.063
     - -0.067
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

Results of the top cell
~~~~~~~~~~~~~~~~~~~~~~~

The figures of the three corners come from ``signoff sim
signoff/sar10.toml BENCH``, with ``--at vdd=3.3`` for power, on the views
of this commit. The crossings come from the same benches on a development
configuration with the corners ss 2.5 V -40 C, ff 2.5 V 125 C, and ss and
ff with the other corner's passives, run once outside CI. Power there runs
at the crossing's own 2.5 V.

.. list-table:: Rows of the top cell at the corners of the specification
   :header-rows: 1

   * - Figure
     - ss_2v5_125c
     - tt_3v3_27c
     - ff_3v6_m40c
     - Limit
   * - ``power.avdd_current_ua`` at 3.3 V, 2 conversions
     - 26.25
     - 28.02
     - 30.01
     - at most 100
   * - ``balance.side_difference_ff``
     - 0.138
     - 0.137
     - 0.137
     - at most 0.8
   * - ``step.msb_settling_lsb``
     - 0.175
     -
     -
     - at most 0.25
   * - ``linearity_top.dnl_max_lsb``
     - 0.041
     - 0.031
     - 0.127
     - at most 0.5
   * - ``linearity_top.dnl_min_lsb``
     - -0.274
     - -0.069
     - -0.027
     - at least -0.5
   * - ``linearity_top.inl_max_lsb``
     - 0.294
     - 0.081
     - 0.158
     - at most 1.0
   * - ``linearity_top.inl_min_lsb``
     - -0.294
     - -0.081
     - -0.158
     - at least -1.0
   * - ``carry.carry_dnl_max_lsb``
     - -0.008
     -
     -
     - at most 0.5
   * - ``carry.carry_dnl_min_lsb``
     - -0.070
     -
     -
     - at least -0.5
   * - ``carry.carry_difference_lsb``
     - 0.756
     -
     -
     - the plan's 0.1, ``kiesa:carry_difference``
   * - ``carry.carry_unlocated``
     - 1
     -
     -
     - none located off its path, ``kiesa:carry_transitions``

The whole top-plate capacitance of each side is 3415.6 fF and 3415.8 fF at
ss 2.5 V 125 C, 2765.9 fF and 2766.0 fF at tt and 2223.2 fF and 2223.4 fF at
ff. Kiesa's model of a side at ss 2.5 V 125 C, the units at the cap-high
corner and the top plate's own capacitance from the sampling switch's
sizing, gives 3423.5 fF, 0.2 % above the bench.

The step bench prints the creep of the top plate after the bottom plates
have settled, 0.284 LSB over the next 360 ns at ss 2.5 V 125 C. It comes
from the comparator's tail, which keeps charging while LATCH stays low, and
is not counted in the settling.

The power bench's full form of 16 conversions gives 27.41 uA at tt 3.3 V
(``signoff sim signoff/sar10.toml power --corner tt_3v3_27c --at vdd=3.3
--at conversions=16``), against 28.02 uA from the 2 conversions of CI.
``tests/test_power.py`` compares the bench at tt 3.3 V with a hand sum. The
array takes C_R (C_total - C_R) / C_total VDD squared a side a conversion,
with C_R the raised part of the side, which for the two codes converted is
3.80 uA. The comparator takes 20.43 uA for its ten decisions from the
current bench. The bench reads 1.16 times their sum of 24.23 uA, since it
also holds the clearing pulse, the bootstrap, the sampling switches' clock
inverters and the drivers.

The carry bench at ss 2.5 V 125 C locates 8 of its 9 transitions. The
transitions near a quarter of full scale lie 0.60 LSB to 0.76 LSB inside
the loop's, +0.61 to +0.76 LSB at 255 to 257 and -0.60 to -0.71 LSB at 768
and 769, so each side's MSB step in a conversion there is smaller than its
weight from a held mid-scale sample. Transition 767 is not located, since
the second decision after the N side's MSB step took 1 on a residue of
-0.64 LSB. At the crossing ff 2.5 V 125 C the mirror case leaves transition
257 unlocated, the second decision after the P side's MSB step taking 0 on
+0.53 LSB, so the decision after an MSB step favours the side that did not
step. The two misses stand in ``signoff/pending`` as
``kiesa:carry_difference`` and ``kiesa:carry_transitions``.

The carry bench takes the comparator's threshold at zero at each deciding
decision, so its code widths and the carry DNL rows of the table above
leave out that threshold shift after an MSB step. They are not the
converter's own code widths beside the carries, which no bench of the
project measures. The bench's weights also drive the loop over every code
of ``linearity_top``. Its narrowest code at ss 2.5 V 125 C is 512, 0.726 LSB
wide, because the MSB's weight from a 1.2 V step of its top plate lies only
0.726 LSB above the sum of the lower groups' weights.

.. list-table:: Crossings, run once outside CI
   :header-rows: 1

   * - Figure
     - ss 2.5 V -40 C
     - ff 2.5 V 125 C
     - ss, low passives
     - ff, high passives
   * - ``step.msb_settling_lsb``
     - 0.058
     - 0.111
     - 0.118
     - 0.037
   * - ``power.avdd_current_ua`` at 2.5 V
     - 18.06
     - 16.44
     -
     -
   * - ``carry.carry_dnl_max_lsb``
     - 0.006
     - 0.011
     -
     -
   * - ``carry.carry_dnl_min_lsb``
     - -0.075
     - -0.105
     -
     -
   * - ``carry.carry_difference_lsb``
     - 1.073
     - 1.098
     -
     -
   * - ``carry.carry_unlocated``
     - 0
     - 1
     -
     -

Datasheet
---------

This section gives every row of the specification with its figure at each
corner, then the crossings and the full forms that run outside CI. The
figures of the three corners come from ``signoff run signoff/sar10.toml``
in the clean-clone run of ``.ci/run`` on commit 5180e77, where the fft
bench runs its CI form of 24 points. Every row but enob reads as in the
run of commit 44f0e50. A record this short scatters ENOB by a few tenths of
a bit, so ff 3.6 V -40 C reads above the 9.917 bit of an ideal 10-bit
converter at this tone. The dnl and inl rows come from the loop over every
code with one extracted weight a group, and are not the converter's own
code widths beside the carries (Results of the top cell). The rows hold
with each input driven through 50 ohm, the source of the track, power,
carry and fft benches.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - Row
     - ss_2v5_125c
     - tt_3v3_27c
     - ff_3v6_m40c
     - Limit
   * - enob (bit), 24 points
     - 9.766
     - 9.672
     - 10.001
     - at least 9.0
   * - dnl_high (LSB)
     - 0.021
     - 0.026
     - 0.033
     - at most 0.5
   * - dnl_low (LSB)
     - -0.063
     - -0.067
     - -0.079
     - at least -0.5
   * - inl_high (LSB)
     - 0.064
     - 0.079
     - 0.100
     - at most 1.0
   * - inl_low (LSB)
     - -0.064
     - -0.079
     - -0.100
     - at least -1.0
   * - track_error (LSB)
     - 0.037
     - 0.066
     - 0.103
     - at most 0.25
   * - comparator_noise (LSB rms)
     - 0.0328
     - 0.0204
     - 0.0159
     - at most 0.5
   * - supply_current (uA) at 3.3 V
     - 26.25
     - 28.02
     - 30.01
     - at most 100
   * - dnl_yield, 40 samples
     - 1
     -
     -
     - at least 0.95
   * - offset_yield, 40 samples
     -
     - 1
     -
     - at least 0.95

The rows dnl_yield and offset_yield hold at the one corner that the
specification names for each. The SAR logic's own supply is not in the
supply current, since it runs in d_cosim. The area row takes the bounding
box of sar10, 43889 um2 of the 120000 um2 that it allows.

Full forms
~~~~~~~~~~

.. list-table:: fft bench, 1024 points, 511 cycles
   :header-rows: 1

   * - Figure
     - ss_2v5_125c
     - tt_3v3_27c
     - ff_3v6_m40c
   * - ``enob_bit``
     - 9.814
     - 9.429
     - 9.762
   * - ``sndr_db``
     - 60.84
     - 58.52
     - 60.52
   * - ``sfdr_db``
     - 73.11
     - 73.83
     - 69.61
   * - ``thd_db``
     - -70.26
     - -69.88
     - -67.33

The 1024-point figures come from ``signoff sim signoff/sar10.toml fft
--at points=1024``, run once outside CI with ``--at chunks=2`` at ss and tt
and ``--at chunks=4`` at ff, and their codes are committed as
``tests/cases/fft_CORNER_1024.txt``.

.. image:: fft_ss_2v5_125c.png
   :alt: Spectrum of the 1024-point record at ss 2.5 V 125 C

.. image:: fft_tt_3v3_27c.png
   :alt: Spectrum of the 1024-point record at tt 3.3 V 27 C

.. image:: fft_ff_3v6_m40c.png
   :alt: Spectrum of the 1024-point record at ff 3.6 V -40 C

``doc/spectrum.py`` draws each plot from the committed codes, in dB of the
tone against frequency.

The tt record reads 0.39 bit below ss and 0.33 bit below ff, while its THD
and SFDR lie within 0.4 dB of the best of the three. Eight of its 1024 samples hold their
input 1.9 LSB to 3.9 LSB off the sine fitted to the held samples, and each
of their decisions follows its residue. ss and ff have no such sample. The
same failure of one side's boost shows at the crossings below, and the case
stands as ``kiesa:fft_held_sample_outliers`` in ``signoff/pending``.

Figure of merit and noise budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Walden figure of merit, P / (2^ENOB fs), takes the power bench's full
form of 16 conversions at tt 3.3 V (Results of the top cell), 27.41 uA
from VDD or 90.45 uW, and the 1024-point ENOB
at tt, 9.429 bit with its held-sample errors. It is 131.2 fJ a conversion
step. It leaves out the SAR logic, which has no supply in these benches.

The hand estimate of ENOB sums the noise powers of the budget for a tone
0.5 dB below full scale: quantisation, 1/sqrt(12) = 0.289 LSB rms, the
comparator's noise of the noise bench and the sampled kT/C noise of both
sides on Kiesa's side model, in the LSB that the fft bench measures.

.. list-table:: Hand estimate of ENOB against the full form
   :header-rows: 1

   * - Corner
     - Comparator (LSB rms)
     - kT/C (LSB rms)
     - Hand (bit)
     - Measured (bit)
   * - ss_2v5_125c
     - 0.0328
     - 0.0120
     - 9.908
     - 9.814
   * - tt_3v3_27c
     - 0.0204
     - 0.0088
     - 9.914
     - 9.429

``tests/test_fft_bench.py::test_full_form_enob_against_the_hand_estimate``
holds the two within 0.25 bit, half of what a factor of 2 in noise power
moves. At ss they lie 0.094 bit apart, the distortion of the record. At tt
the held-sample errors take 0.49 bit, and that case stands as a listed miss
in ``signoff/pending``.

Crossings
~~~~~~~~~

The crossings run once outside CI. The fft figures come from ``signoff sim
CONFIGURATION fft --corner CORNER --at points=128`` on a development
configuration with the four corners below and the fft bench of
``signoff/sar10.toml``, 128 points and 63 cycles. The
track and noise figures come from the crossing runs of the sampling switch
and comparator guides. The linearity rows and the yields were not run at
the crossings, and the supply current at the crossings ran at their own
2.5 V, where the row holds at 3.3 V.

.. list-table:: Rows of the specification at the crossings
   :header-rows: 1

   * - Row
     - ss 2.5 V -40 C
     - ff 2.5 V 125 C
     - tt, high passives
     - tt, low passives
   * - enob (bit), 128 points
     - 9.295
     - 9.674
     - 9.041
     - 9.299
   * - ``sndr_db``, 128 points
     - 57.72
     - 59.99
     - 56.19
     - 57.74
   * - ``sfdr_db``, 128 points
     - 69.33
     - 69.07
     - 67.81
     - 69.89
   * - ``thd_db``, 128 points
     - -64.34
     - -65.17
     - -65.76
     - -68.66
   * - track_error (LSB)
     - 0.037
     - 0.074
     - not run
     - not run
   * - comparator_noise (LSB rms)
     - 0.0155
     - 0.0337
     - not run
     - not run
   * - supply current (uA) at 2.5 V
     - 18.06
     - 16.44
     - not run
     - not run

Every crossing meets the enob row, the nearest at 9.041 bit at tt with
high passives. In each record but that of ff 2.5 V 125 C one or two of the
128 samples hold their input 2.2 LSB to 4.2 LSB off the sine fitted to the
held samples, and each of their decisions then follows its residue: samples
77 and 104 at ss 2.5 V -40 C, 40 and 108 at tt with high passives and 48 at
tt with low passives. These samples set the records' SNDR, since the THD
stays below -64 dB. A rerun of the first 42 conversions of the tt
high-passives record repeats sample 40 exactly. There the N side's boosted
gate rises only 1.4 V to 1.7 V above VINN through the track, against 2.93 V
to 3.08 V in the 40 conversions before it, so that side tracks through a
higher on-resistance and holds its input about 3.7 ns late. A run of
samples 37 to 41 from a reset boosts sample 40 fully, at both ngspice's
charge tolerance and the bench's, so the failed boost depends on the run's
history or its time steps. Whether the bootstrap or the simulation is at
fault is not found yet, and the case stands as
``kiesa:fft_held_sample_outliers`` in ``signoff/pending``.
