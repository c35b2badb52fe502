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
cell.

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

Use
---

Give each switch a device, a style and a target in ``design/switches.toml``,
then run

.. code-block:: sh

   kiesa build switches
   make gds
   signoff run signoff/switches.toml

``kiesa build switches`` writes these files, each with a first line that
names it as generated.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``cells/CELL.spice``
     - schematic, one device instance a finger
   * - ``layout/CELL.tcl``
     - Magic Tcl that draws the cell and writes ``build/gds/CELL.gds``
   * - ``cells/switch_predictions.toml``
     - size, area and predicted Ron of every switch at every corner
   * - ``benches/ron.sp``
     - the ron bench

A cell is named for what it is. ``sw_nfet_finger_r400`` is an nfet finger
switch for 400 ohm.

The ron bench
~~~~~~~~~~~~~

The ron bench sweeps VDS of every switch from 0 to 20 mV with its gate at the
rail, on the extracted netlist. Its post script, ``benches/ron.py``, takes the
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
in ``reports/switches_signoff.txt``.

RESULTS_TABLE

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
