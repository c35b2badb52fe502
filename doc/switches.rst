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

Kiesa sizes each switch at the corner where k' (VDD - Vt) is smallest, which
is ss_2v5_125c for both devices. It aims 5 % below the target so that fit
error and wiring leave the target met. It tries every finger width of the
allowed range on a 10 nm grid, each with the fewest fingers that reach the
needed width, and keeps the one with the smallest drawn area. The drawn area
is the bounding box of every layer that Magic writes, including the
thick-oxide marker and the n-well.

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

(W/L)B is the conductance that a crossing of two gate lines adds. Kiesa
solves it on a finite-difference grid (``kiesa laplace``) over the cross of
one crossing and its four arms, with the arm sides held at the source and
drain potentials and no current through the arm ends. Richardson
extrapolation over grids of 64, 128 and 256 cells a line width gives
(W/L)E = 1.1396821 and (W/L)B = 0.5587285. The second reference document,
"Waffle MOS channel aspect ratio calculation with Schwarz-Christoffel
transformation", gives 1.1396783 and 0.55871. Kiesa sizes with the
published 0.55871.

From the lambda rules of Table 2 of the first reference document, Kiesa's
model gives the area increments of its Table 3 (-39.01 % for the waffle,
-29.75 % for the dual-oxide waffle and -33.85 % for the asymmetric waffle)
and the crossover aspect ratio d1/d5 = 2.26608, which sympy derives as
1/(1 - (W/L)B). ``tests/test_ron.py`` holds these cases.

Style choice
~~~~~~~~~~~~

``kiesa style`` compares the three styles for the rule file. The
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
rule poly.11, and Kiesa then chooses among the legal styles only, which
leaves the finger.

Both deck checks accept 45-degree metal1 (Magic's ``angles allm1 45`` and
the KLayout deck's x.3a), so the symmetric waffle with diagonal source and
drain metal would be drawable if the gate were legal.

Waffle switches
~~~~~~~~~~~~~~~

Kiesa still draws waffle and asymmetric waffle switches for the same targets
as the finger switches, so that the study runs through extraction. They are
sized by Kiesa's (W/L)eff of the drawn array, which counts each inner arm
as d5/d1, each edge arm as its edge margin over d1 and each crossing as
(W/L)B.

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
     - 11 x 4
     - 82.56
     - 57.98
     - 0.702
     - 25.50 um2
     - 14.50 um2
   * - nfet, 400 ohm
     - 5 x 2
     - 20.85
     - 15.26
     - 0.732
     - 6.32 um2
     - 3.82 um2
   * - nfet, 2000 ohm
     - 2 x 1
     - 5.097
     - 3.98
     - 0.781
     - 1.50 um2
     - 1.00 um2
   * - pfet, 1000 ohm
     - 7 x 2
     - 28.72
     - 20.90
     - 0.728
     - 8.73 um2
     - 5.23 um2

The figures come from ``kiesa ratios`` as recorded in ``reports/ratios.txt``.
The finger switches extract at a ratio of 1.000.

Because of this, the extracted waffle switches miss both Ron rows, and
``signoff/pending`` holds those items as ``tool:`` rows with the measured
ratio. A second simulation stands in for them. ``kiesa sheet`` meshes the
drawn gate into a resistive sheet whose resistance per square is
1/(k' (VDD - Vt)) at each corner, with every opening held at its terminal's
potential, and solves it in ngspice. For every generated waffle switch the
sheet model agrees with Kiesa's prediction within 0.74 % at all three
corners (``tests/test_sheet.py``). The drawn waffle switches are 5 % to 30 %
larger than the finger switches for the same target, because the poly
frame, the buses and the edge openings cost more than the 7 % that the
elementary cell saves.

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

Each sign-off run takes the switches of one style. The first takes the
finger switches, which is the default of the variable ``style``.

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
     - the ron bench of the switches of one style

A cell is named for what it is. ``sw_nfet_finger_r400`` is an nfet finger
switch for 400 ohm.

The ron bench
~~~~~~~~~~~~~

The ron bench sweeps VDS of every switch of its style from 0 to 20 mV with
its gate at the rail, on the extracted netlist. Its post script,
``benches/ron.py``, takes the
resistance as the inverse slope of the sweep and prints two figures for each
switch.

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
     - 5 x 7.86 um
     - 42.34 um2
     - 94.93 ohm, 96.38 ohm
     - 1.50 %
     - 3.62 %
   * - ``sw_nfet_finger_r400``
     - 2 x 4.99 um
     - 14.24 um2
     - 379.8 ohm, 385.8 ohm
     - 1.54 %
     - 3.56 %
   * - ``sw_nfet_finger_r2000``
     - 1 x 2.08 um
     - 5.05 um2
     - 1896 ohm, 1924 ohm
     - 1.47 %
     - 3.78 %
   * - ``sw_pfet_finger_r1000``
     - 3 x 4.19 um
     - 18.95 um2
     - 949.9 ohm, 959.7 ohm
     - 1.01 %
     - 4.03 %

The finger switches pass DRC in both decks, LVS and both Ron rows at all
three corners, and the run ends in ``SIGNOFF PASS``. Two faults prove the
checks. ``ratio_b_055`` sets (W/L)B to 0.55, and the area-increment test
fails. ``switch_undersized`` sizes every switch 20 % above its target, and
``spec:ron_target`` fails.

Wiring resistance
~~~~~~~~~~~~~~~~~

Sign-off extracts wiring capacitance only (``parasitics = "c"``), so the
ron bench sees the channel and the device model's own series resistance. A
trial run of ``signoff run signoff/switches.toml`` with ``parasitics = "rc"``
gave Ron 10 % to 40 % above the prediction. In that extracted netlist each
device terminal meets its net's resistor mesh at a single node, with mesh
resistors of tens to hundreds of ohms between that node and the port. The
drawn strips are contacted along their whole length and strapped in
metal1, so the current of a finger does not crowd through one point, and
Kiesa does not take that figure as the switch's wiring resistance. The run
with ``parasitics = "rc"`` is not part of sign-off, and the wiring
resistance of the switches is not measured yet.
