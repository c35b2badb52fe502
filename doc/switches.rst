Switch library
==============

Kiesa sizes on-state switches on the SKY130 5 V thick-oxide devices
``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5`` for a
target on-resistance in the smallest area. You give the targets in
``design/switches.toml``. Kiesa writes each switch's schematic and Magic Tcl,
Magic draws the GDS, and ``signoff run signoff/switches.toml`` judges the
result after extraction.

Design
------

A switch conducts with its gate at the rail. An nfet switch has its gate at
VDD and its source and body at VSS. A pfet switch has its gate at VSS and its
source and body at VDD. Kiesa predicts the on-resistance for VDS near zero as

.. math::

   R_{on} = \frac{1}{k' \, (W/L) \, (V_{GS} - V_t)}

with k' and Vt fitted at each corner of the specification. The fitted
prefactor absorbs the factor of two that the first reference document,
"Comparison of Waffle and standard gate pattern based on specific
on-resistance", writes into its linear-region equation.

Ports
~~~~~

Every switch cell has the same four ports, each labelled on metal in the top
cell. The layers below are those of the finger cell. The waffle cells label
all four on metal1.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - D
     - metal2
     - drain bus, over the upper half of the fingers
   * - G
     - metal1
     - gate bar above the fingers
   * - S
     - metal2
     - source bus, over the lower half of the fingers
   * - B
     - metal1
     - body tap below the fingers, a p tap for the nfet and an n tap in the
       n-well for the pfet

Finger cell
~~~~~~~~~~~

The finger cell is one diffusion crossed by parallel gate fingers of length
d1. Between two fingers lies a diffusion strip of width d5 with one column of
contacts. Each strip carries a metal1 strap with vias to one of the two
metal2 buses, sources and drains in turn. The fingers join in a poly bar
above the diffusion, which carries the gate contacts.

The rules come from ``rules/sky130_g5v0d10v5.toml``. Each entry there names
the kit rule it was read from, and the tests compare every value with the
kit's Magic technology file and Magic device defaults.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Value
     - Kit rule
   * - d1, gate length
     - 0.50 um
     - ``lmin`` of the thick-oxide devices
   * - d5, poly to poly spacing with a contact
     - 0.28 um
     - licon.1 + 2 x licon.11
   * - d6, extra spacing of the asymmetric waffle
     - 0 um
     - metal1 line over the gate line, see below

Device fit
~~~~~~~~~~

``kiesa fit device`` sweeps a reference device of four 5 um fingers at
L = 0.5 um in ngspice, with VDS = 10 mV, at each corner. It fits a line to
the conductance over the last 0.8 V of gate drive below the corner's VDD,
because the switch works at VGS = VDD. The slope is k' and the intercept on
the VGS axis is Vt. The line is a local fit, so its Vt lies below the
device's threshold and is negative at the tt and ff corners, where the
mobility falls off at high gate drive. The data file also keeps the
extrapolated threshold as ``threshold_v`` for reference. Do not use the fitted
line far below VDD, where it overstates the conductance.

Narrow fingers conduct less per um than the reference. The fit therefore
also records the conductance per um of fingers from 0.42 um to 20 um against
the 5 um reference, and Kiesa corrects k' for the finger width it draws.
Fingers from 2 um to 20 um stay within 5 % of the reference, and
``design/switches.toml`` allows 2 um to 10 um.

Sizing
~~~~~~

Kiesa predicts a switch's Ron as its channel with the contact and strap
resistance of both terminals in series, as the next section describes. It
aims 5 % below the target, for the error of the device fit. It tries every
finger width of the allowed range on a 10 nm grid, each with the fewest
fingers whose largest predicted Ron over the three corners meets that aim,
and keeps the one with the smallest drawn area. The drawn area is the
bounding box of every layer that Magic writes, including the thick-oxide
marker and the n-well. The worst corner is the one with the largest
predicted Ron, which is ss_2v5_125c for every switch.

Contacts and straps
~~~~~~~~~~~~~~~~~~~

Each diffusion strip joins its gate edges to its metal2 bus through five
pieces, and ``kiesa/contacts.py`` counts each of them from the drawn
geometry.

.. list-table::
   :header-rows: 1

   * - Piece
     - Resistance of one strip
   * - diffusion between gate and contact
     - sheet resistance times 0.055 um (licon.11) over the finger width, for
       each gate edge the strip feeds
   * - diffusion contacts
     - one contact's resistance over the cuts along the strip
   * - mcon cuts
     - one cut's resistance over the cuts along the strip
   * - metal1 strip
     - the part of the strip outside its via1 column carries its current
       to that column, which gives Rs l^3 / (3 w W^2) for a length l outside
       the column, a strip width w and a finger width W
   * - via1 column
     - one cut's resistance over the cuts of the column

Magic writes each contact box as an array of square cuts, so Kiesa counts
the cuts as Magic's CIF rules place them: 170 nm cuts at a 340 nm pitch
for licon, 170 nm at 360 nm for mcon, and 150 nm at 320 nm with a 55 nm
border for via1. ``tests/test_contacts.py`` reads the cuts back from every
drawn finger switch and finds the same counts.

The channel current is even along every gate edge, so a strip that feeds
two gates carries twice the current of an end strip. Each strip's
resistance therefore counts with the square of its share of the terminal's
current. The metal2 bus adds its sheet resistance times a third of its
length over its height, for current collected along the bus and taken out
at one end.

The resistances come from the extraction section of the kit's Magic
technology file, at the resistance corner of each corner of the
specification.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt_3v3_27c (typical)
     - ss_2v5_125c (high)
     - ff_3v6_m40c (low)
   * - contact on thick-oxide n diffusion
     - 185 ohm
     - 280 ohm
     - 95 ohm
   * - contact on thick-oxide p diffusion
     - 585 ohm
     - 840 ohm
     - 345 ohm
   * - mcon cut
     - 9.3 ohm
     - 23 ohm
     - 1.6 ohm
   * - via1 cut
     - 4.5 ohm
     - 15 ohm
     - 2 ohm
   * - thick-oxide n and p diffusion
     - 114 and 191 ohm/sq
     - 126 and 228 ohm/sq
     - 102 and 160 ohm/sq
   * - metal1 and metal2
     - 0.125 ohm/sq
     - 0.145 ohm/sq
     - 0.105 ohm/sq

For ``sw_nfet_finger_r400`` (two fingers of 5.45 um) at the typical corner
the drain, one inner strip, comes to 13.57 ohm and the source, two end
strips, to 7.09 ohm. The diffusion contacts give 84 % of it. At
ss_2v5_125c the two terminals add 33.4 ohm to a channel of 346.6 ohm,
8.8 % of the predicted 379.9 ohm. ``tests/test_contacts.py`` checks both
terminals against a hand calculation, and ``tests/test_switches.py`` the
whole prediction.

The ron bench puts these resistances in series with the drain and source of
each extracted switch. The bench writes each as an ngspice expression of the
kit's own resistor parameters of the corner (rcn, rcp, rcl1, rcvia, rdn_hv,
rdp_hv, rm1 and rm2), so the simulated switch takes its contact
resistance from the kit's models rather than from the technology file.

Wire resistance in Magic's extraction
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``signoff run signoff/switches_rc.toml`` signs off the same finger cells
extracted with wire resistance (``parasitics = "rc"``) and simulates them
without Kiesa's resistors. Reduced to one resistance from each port to the
device terminals on its net, the extracted netlist of
``sw_nfet_finger_r400`` gives the following.

.. list-table::
   :header-rows: 1

   * - Terminal
     - Strips
     - Magic's extraction
     - Kiesa, typical corner
   * - drain
     - one inner strip
     - 14.86 ohm
     - 13.57 ohm
   * - source
     - two end strips
     - 45.10 ohm
     - 7.09 ohm

The inner strip agrees within 9.5 %. Each end strip reads more than six
times its contacts, because Magic joins all the contacts of an end strip to
one terminal node of its device through the diffusion, so the current runs
along the 0.285 um wide strip instead of across 0.055 um of it. The switches
then read up to 24.2 % above the prediction at ff_3v6_m40c and
``sw_nfet_finger_r400`` 2.0 % over its target at ss_2v5_125c. Both Ron items
of ``switches_rc`` and the test of the end strips stand in
``signoff/pending`` as ``tool:`` rows, and the ron bench of
``signoff/switches.toml`` with the drawn contacts and straps in series
stands in for them.

Waffle cells
~~~~~~~~~~~~

A waffle gate is a mesh of gate lines that cross over one diffusion. Each
opening of the mesh holds one contact, and sources and drains alternate in
a checkerboard. The first reference document gives the elementary cells.

.. list-table::
   :header-rows: 1

   * - Style
     - (W/L) of a cell
     - Area of a cell
   * - finger
     - 2 d5/d1
     - 2 (d1 + d5) d5
   * - waffle
     - 4 d5/d1 + 2 (W/L)B
     - 2 (d1 + d5)^2
   * - asymmetric waffle
     - 2 (d5/d1 + (d5 + d6)/d1 + (W/L)B)
     - 2 (d1 + d5)(d1 + d5 + d6)
   * - cut waffle
     - 4 (d5 - 2 c)/d1
     - 2 (d1 + d5)^2

(W/L)B is the conductance that a crossing of two gate lines adds. Kiesa
solves it on a finite-difference grid (``kiesa laplace``) over the cross of
one crossing and its four arms, with the arm sides held at the source and
drain potentials and no current through the arm ends. Richardson
extrapolation over grids of 64, 128 and 256 cells a line width gives
(W/L)E = 1.1396821 and (W/L)B = 0.5587285. The second reference document,
"Waffle MOS channel aspect ratio calculation with Schwarz-Christoffel
transformation", gives 1.1396783 and 0.55871. Kiesa sizes with the
published 0.55871.

The cut waffle has its diffusion cut away under each crossing and for a
distance c beyond it on every side. ``kiesa laplace --cut 0.15 --arm-length
0.57`` solves that cross at the kit's dimensions, with c and half the
opening in line widths, over grids of 100, 200 and 400 cells a line width.
Each arm comes out as its plain rectangle, (d5 - 2 c)/d1 = 0.84, and the
crossing adds less than 3e-13 (``tests/test_laplace.py``). The cut waffle
cell therefore has no (W/L)B term.

From the lambda rules of Table 2 of the first reference document, Kiesa's
model gives the area increments of its Table 3 (-39.01 % for the waffle,
-29.75 % for the dual-oxide waffle and -33.85 % for the asymmetric waffle)
and the crossover aspect ratio d1/d5 = 2.26608, which sympy derives as
1/(1 - (W/L)B). ``tests/test_ron.py`` holds these cases.

Style choice
~~~~~~~~~~~~

``kiesa style`` compares the four styles for the rule file. The
thick-oxide gate has d1/d5 = 1.79, below the crossover, so the waffle cell
needs 7.07 % less area than the finger cell for the same on-resistance. In
the asymmetric waffle, a metal1 line runs over each 0.5 um gate line and
every contact pad reaches the line of its own kind above or below it. That
routing needs no extra contact spacing here, so d6 = 0 and both waffle
styles tie.

The kit does not allow a waffle gate. Its rule poly.11 forbids any bend in
a transistor, and each crossing of two gate lines over diffusion is such a
bend. Magic's full rules flag every crossing, while the KLayout deck has no
check for it. The rule file records this as ``gate_bends = 0`` with the kit
rule poly.11, and Kiesa then chooses among the legal styles only, the finger
and the cut waffle. Every gate of the cut waffle is a straight rectangle, so
poly.11 allows it. Its opening is 0.57 um wide and each arm loses two cuts,
so its cell needs 74.74 % more area than the finger cell for the same
on-resistance, and Kiesa chooses the finger.

Both deck checks accept 45-degree metal1 (Magic's ``angles allm1 45`` and
the KLayout deck's x.3a), so the symmetric waffle with diagonal source and
drain metal would be drawable if the gate were legal.

Waffle switches
~~~~~~~~~~~~~~~

Kiesa still draws waffle and asymmetric waffle switches for the same targets
as the finger switches, so that the study runs through extraction. They are
sized by Kiesa's (W/L)eff of the drawn array, which counts each inner arm
as d5/d1, each edge arm as its edge margin over d1 and each crossing as
(W/L)B. Each opening holds one diffusion contact and one mcon, so each
terminal adds one contact and one mcon over its number of openings. The
metal1 that joins the openings is not counted. At ss_2v5_125c the contacts
add 17.3 ohm to the 76.3 ohm channel of the 100 ohm nfet switch.

Magic extracts a waffle gate as one device whose W is the sum of the arm
lengths and whose L is the line width, so the crossings add nothing. The
schematic of a waffle switch carries that W and L, and LVS matches sizes.
``kiesa ratios`` extracts every switch and prints Kiesa's (W/L)eff beside
Magic's W/L, and the drawn gate area beside the extracted one.

.. list-table::
   :header-rows: 1

   * - Switch (both waffle styles)
     - Gate lines, horizontal by vertical
     - Kiesa's (W/L)eff
     - Magic's W/L
     - Ratio
     - Drawn gate
     - Extracted gate
   * - nfet, 100 ohm
     - 9 x 6
     - 99.35
     - 69.18
     - 0.696
     - 30.80 um2
     - 17.30 um2
   * - nfet, 400 ohm
     - 4 x 3
     - 24.20
     - 17.50
     - 0.723
     - 7.38 um2
     - 4.38 um2
   * - nfet, 2000 ohm
     - 2 x 1
     - 5.097
     - 3.98
     - 0.781
     - 1.50 um2
     - 1.00 um2
   * - pfet, 1000 ohm
     - 5 x 3
     - 29.82
     - 21.44
     - 0.719
     - 9.11 um2
     - 5.36 um2

The figures come from ``kiesa ratios`` as recorded in ``reports/ratios.txt``.
The finger switches extract at a ratio of 1.000.

Because of this, the extracted waffle switches miss both Ron rows, and
``signoff/pending`` holds those items as ``tool:`` rows with the measured
ratio. A second simulation stands in for them. ``kiesa sheet`` meshes the
drawn gate into a resistive sheet whose resistance per square is
1/(k' (VDD - Vt)) at each corner, with every opening held at its terminal's
potential, and solves it in ngspice. For every generated waffle switch the
sheet model agrees with the channel part of Kiesa's prediction within
0.74 % at all three corners (``tests/test_sheet.py``). The drawn waffle
switches are 2.0 % to 25.4 % larger than the finger switches for the same
target, because the poly frame, the buses and the edge openings cost more
than the 7 % that the elementary cell saves.

Cut waffle switches
~~~~~~~~~~~~~~~~~~~

The cut waffle is a waffle whose diffusion is cut away in a square around
every crossing. Every gate is then a straight arm, between two cuts or
between a cut and the diffusion edge, and Magic extracts each arm as a
device of its own. ``kiesa/layout/cut_waffle.py`` draws it with the poly
frame, contacts, diagonal metal1 and body tap of the waffle switch, and
erases the diffusion of each cut before the gate lines are painted.

Each dimension follows from one kit rule.

.. list-table::
   :header-rows: 1

   * - Dimension
     - Value
     - Kit rule
   * - cut c, from each crossing to the diffusion
     - 0.075 um
     - poly.4, field poly to diffusion spacing
   * - arm width
     - 0.42 um
     - ``wmin`` of the thick-oxide devices, and Magic's diff/tap.2
       (transistor width)
   * - opening d5
     - 0.57 um
     - wmin + 2 x poly.4, the rule file's ``cut_waffle_d5``
   * - edge margin
     - 0.495 um
     - one arm and one cut, so that the end arms are as wide as the inner
       ones
   * - reach of the diffusion from the body tap contact
     - at most 14.915 um
     - LU.2 for the nfet and LU.3 for the pfet

At the waffle's opening of 0.28 um the arms would be 0.13 um wide, below
both the 0.42 um that the device has a model for and the 0.29 um
thick-oxide diffusion width of diff/tap.14. The other rules that touch the
cell hold with room. The poly runs 0.65 um across each cut, above the
0.13 um of poly.8. An opening of 0.57 um (0.495 um at the edge) lies above
the 0.25 um diffusion overhang of poly.7. A cut of 0.65 um lies above the
0.30 um thick-oxide diffusion spacing of diff/tap.15a, and each contact
keeps 0.2 um from its gates, above the 0.055 um of licon.11.

The first drawing of ``sw_nfet_cut_waffle_r100``, 14 x 4 lines, failed only
LU.2 in Magic, with 20 markers, because its diffusion reached 16.06 um from
the body tap contact. Magic grows each tap contact by 14.915 um in steps
and flags any diffusion outside. Kiesa now leaves out every array that
reaches further.

Kiesa sizes a cut waffle switch over arrays of 1 to 40 lines each way and
keeps the smallest drawn area whose largest predicted Ron over the three
corners meets the aim of 5 % below the target. The channel takes k' of the
device fit at the 0.42 um arm width, which at ss_2v5_125c is 10.21 % below
the reference for the nfet and 11.44 % for the pfet. Each opening holds one
diffusion contact and one mcon, so each terminal adds one contact and one
mcon over its number of openings. The schematic has one device for each arm,
``w=0.42 l=0.5``, and ``kiesa ratios`` finds Magic's W/L and gate area equal
to Kiesa's for every cut waffle switch.

You sign off the cut waffle switches with
``signoff run signoff/switches.toml -D style=cut_waffle``. The figures below
come from that run, and the finger areas from the same
``kiesa build switches``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lines, arms and W/L
     - Area, and against the finger switch
     - Ron at ss_2v5_125c, predicted and simulated
     - Largest error, three corners
     - Margin at ss_2v5_125c
   * - ``sw_nfet_cut_waffle_r100``
     - 10 x 6, 136, 114.24
     - 96.48 um2, +107.1 %
     - 89.64 ohm, 90.59 ohm
     - 1.80 %
     - 9.41 %
   * - ``sw_nfet_cut_waffle_r400``
     - 6 x 2, 32, 26.88
     - 28.10 um2, +84.1 %
     - 371.9 ohm, 375.6 ohm
     - 1.60 %
     - 6.10 %
   * - ``sw_nfet_cut_waffle_r2000``
     - 2 x 1, 7, 5.88
     - 9.32 um2, +77.6 %
     - 1638 ohm, 1652 ohm
     - 1.28 %
     - 17.39 %
   * - ``sw_pfet_cut_waffle_r1000``
     - 4 x 4, 40, 33.60
     - 34.89 um2, +73.0 %
     - 936.2 ohm, 930.8 ohm
     - 3.23 %
     - 6.92 %

Every cut waffle switch passes DRC in Magic's full rules and in the kit's
KLayout deck with no marker, LVS and both Ron rows at all three corners.
``switch_undersized`` is caught by ``spec:ron_target`` at -19.0 %, and the
run ends in ``SIGNOFF PASS``. The cut waffle is therefore a signed-off
style, and ``kiesa style`` weighs it with the finger.

Three attempts at a waffle gate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Attempt
     - Gate
     - Sign-off
     - Best figure
   * - waffle
     - lines crossing over diffusion, d5 = 0.28 um
     - poly.11 flags every crossing (432 markers on
       ``sw_nfet_waffle_r100``), and Magic extracts 0.696 to 0.781 of
       Kiesa's (W/L)eff
     - cell 7.07 % smaller than the finger cell, drawn switches 2.0 % to
       25.4 % larger
   * - asymmetric waffle
     - the same, with metal1 over the gate lines and d6 = 0
     - as the waffle
     - as the waffle
   * - cut waffle
     - straight arms, diffusion cut 0.075 um beyond each crossing,
       d5 = 0.57 um
     - ``SIGNOFF PASS``
     - cell 74.74 % larger than the finger cell, drawn switches 73.0 % to
       107.1 % larger

A waffle gate that saves area is out of reach in this kit. The saving comes
from the crossings, and poly.11 refuses every crossing over diffusion. The
cut waffle makes the gate legal by removing the crossings, and with them the
(W/L)B that the saving needs, while poly.4 and wmin widen its opening from
0.28 um to 0.57 um. The best waffle figure that passes sign-off is
therefore the cut waffle's, at 73.0 % more area than the finger switch.

Use
---

Give each switch a device, a style and a target in ``design/switches.toml``,
then run

.. code-block:: sh

   kiesa build switches
   make gds
   signoff run signoff/switches.toml
   signoff run signoff/switches.toml -D style=waffle
   signoff run signoff/switches.toml -D style=asymmetric_waffle
   signoff run signoff/switches_rc.toml

Each run of ``signoff/switches.toml`` takes the switches of one style. The
first takes the finger switches, which is the default of the variable
``style``. ``signoff/switches_rc.toml`` takes the finger switches again with
Magic's wire resistance.

``kiesa build switches`` writes these files, each with a first line that
names it as generated.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``cells/CELL.spice``
     - schematic, one device instance a finger, or for a waffle switch one
       device with the W and L that Magic extracts
   * - ``layout/CELL.tcl``
     - Magic Tcl that draws the cell and writes ``build/gds/CELL.gds``
   * - ``cells/switch_predictions.toml``
     - size, area and predicted Ron of every switch at every corner
   * - ``benches/ron_STYLE.sp``
     - the ron bench of the switches of one style, with each switch's
       contact and strap resistors in series
   * - ``benches/ron_finger_rc.sp``
     - the ron bench of the finger switches without those resistors, for
       the extraction with wire resistance

A cell is named for what it is. ``sw_nfet_finger_r400`` is an nfet finger
switch for 400 ohm.

The ron bench
~~~~~~~~~~~~~

The ron bench sweeps VDS of every switch of its style from 0 to 20 mV in
5 mV steps with its gate at the rail, on the extracted netlist, with the
contact and strap resistors of each terminal in series. Its post
script, ``benches/ron.py``, measures Ron at VDS = 0 as the next section
describes and prints two figures for each switch.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - ``ron.error_pct``
     - magnitude of predicted minus simulated Ron, as a share of the
       simulated Ron
     - at most 15 %
   * - ``ron.target_margin_pct``
     - target minus simulated Ron, as a share of the target
     - at least 0 %

How Ron is measured
~~~~~~~~~~~~~~~~~~~

Kiesa predicts Ron at VDS = 0. In the linear region the channel current
grows as (VGS - Vt) VDS - VDS^2 / 2, so a straight line through the sweep
has the slope at its middle, 10 mV, and reads about 1 % high. The post
script therefore fits a quadratic in VDS through the five points of the
sweep and takes Ron as the inverse of its linear term, which is the slope
at VDS = 0. For ``sw_nfet_finger_r400`` at ss_2v5_125c the line gives
385.18 ohm and the quadratic 381.58 ohm, from the sweep that
``signoff run signoff/switches.toml`` wrote. A sweep of the same deck from
0 to 1 mV in 0.1 mV steps gives 381.55 ohm.

Before the fit, the post script checks the sign of the current at every
point past 0 V against the device that ``cells/switch_predictions.toml``
names.

.. list-table::
   :header-rows: 1

   * - Device
     - The bench reads
     - Sign past 0 V
   * - nfet
     - the current into the drain
     - positive
   * - pfet
     - the current out of the drain
     - negative

A sweep of the other sign, as from a bench wired backwards, fails the
switch's figures. So do a device that is neither an nfet nor a pfet, a
sweep that does not start at 0 V and a sweep with no current.

Results
-------

The figures below come from ``signoff run signoff/switches.toml`` as recorded
in ``reports/switches-finger.txt``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Fingers
     - Area
     - Ron at ss_2v5_125c, predicted and simulated
     - Largest error, three corners
     - Margin at ss_2v5_125c
   * - ``sw_nfet_finger_r100``
     - 5 x 8.79 um
     - 46.58 um2
     - 94.62 ohm, 95.10 ohm
     - 1.02 %
     - 4.90 %
   * - ``sw_nfet_finger_r400``
     - 2 x 5.45 um
     - 15.26 um2
     - 379.9 ohm, 381.6 ohm
     - 0.81 %
     - 4.61 %
   * - ``sw_nfet_finger_r2000``
     - 1 x 2.22 um
     - 5.25 um2
     - 1896 ohm, 1903 ohm
     - 0.70 %
     - 4.86 %
   * - ``sw_pfet_finger_r1000``
     - 3 x 4.56 um
     - 20.17 um2
     - 949.3 ohm, 946.7 ohm
     - 1.42 %
     - 5.33 %

The finger switches pass DRC in both decks, LVS and both Ron rows at all
three corners, and the run ends in ``SIGNOFF PASS``. Two faults prove the
checks. ``ratio_b_055`` sets (W/L)B to 0.55, and the area-increment test
fails. ``switch_undersized`` sizes every switch 20 % above its target, and
``spec:ron_target`` fails.
