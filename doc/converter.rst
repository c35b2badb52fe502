Converter
=========

The converter is a 10-bit, 1 MS/s differential SAR ADC with top-plate
sampling and monotonic set-and-up switching, on one supply of 2.5 V to
3.6 V that is also its reference. The capacitor array is the first block
that Kiesa sizes, draws and signs off. The comparator, the bootstrapped
switches, the group drivers and the top cell follow, and their rows of
the specification stand open in ``signoff/pending`` until then.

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
     - 3.986 fF
     - 1.262 um
     - 0.199 fF of route a unit kept below 5 % of a unit

The routing bound wins. The array draws the unit as a 1.265 um square, the
bound rounded up to the 5 nm grid.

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
     - bottom plate of each side's dummy unit, the ring of dummy units and
       the substrate taps

Placement and routing
~~~~~~~~~~~~~~~~~~~~~

The two sides lie as mirrored halves of 16 by 32 sites. Within a side each
row belongs to one group, and rows pair point-symmetrically about the
side's centre, so a linear gradient leaves no first-order error in a group.
The MSB takes every other row, group 7 every fourth, and so on. The central
pair of rows holds blocks of groups 4 to 1, the LSB and the dummy. A ring of
132 dummy units surrounds the array.

A row of one group shares one metal3 bottom plate, which keeps the 0.84 um
capm spacing inside the row. Each bottom plate reaches its pin through
metal2 lines that run under the plates and out past the ring. The top
plates join through a metal4 strip along each row and a metal4 trunk for
each side in the central channel, 3 um from the other side's trunk.

Linearity benches
-----------------

The bench ``linearity`` measures the weight of every group on the extracted
array. The top plates float after a reset, each bottom plate steps from 0 to
VDD in turn, and the step of the top plate over the step of the bottom plate
is the group's weight. The 18 weights drive a behavioural set-and-up SAR
loop (``kiesa/analysis/sar.py``), which finds all 1023 transition levels
exactly and prints DNL and INL in LSB of the mean code width. A missing code
counts as DNL -1. The comparator offset of each decision is zero until the
comparator exists.

The bench ``linearity_mc`` runs the same deck with the kit's MiM mismatch
drawn for each of 40 fixed seeds at ss_2v5_125c. It prints ``dnl_pass``, 1
when every DNL lies within 0.5 LSB and no code is missing.

Results
-------

The figures below come from ``signoff run signoff/sar10.toml`` as recorded
in ``reports/sar10.txt``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_2v5_125c
     - tt_3v3_27c
     - ff_3v6_m40c
     - Limit
   * - ``linearity.dnl_max_lsb``
     - 0.012
     - 0.015
     - 0.019
     - at most 0.5
   * - ``linearity.dnl_min_lsb``
     - -0.098
     - -0.123
     - -0.156
     - at least -0.5
   * - ``linearity.inl_max_lsb``
     - 0.109
     - 0.137
     - 0.174
     - at most 1.0
   * - ``linearity.inl_min_lsb``
     - -0.109
     - -0.137
     - -0.174
     - at least -1.0
   * - ``linearity_mc.dnl_pass``, mean of 40 samples
     - 1
     -
     -
     - at least 0.95

The array is 94.39 um by 92.13 um, 8696.2 um2, with 636.35 fF of extracted
wiring. It passes DRC in both decks and LVS, where the 132 ring dummies,
whose plates are both on VSS, are dropped. The negative DNL comes from the
small groups, whose share of the strip and trunk wiring is larger than
their share of units, so they weigh slightly more than binary.

The array loads its top plates with more wiring than the unit size
allowed. Kiesa's test of the extracted array measures 0.263 fF a unit (6.6 %
of a unit) against the 0.199 fF that the routing bound assumed, most of it
between each top-plate strip and its own row's bottom plate. That coupling
lies in parallel with each unit and is nearly the same for every group, so
it adds to the unit rather than to the mismatch. The miss stands as a
``kiesa:`` row of ``signoff/pending``.

The fault ``cdac_missing_msb_unit`` leaves one unit of the P side's MSB
group out of the array's Magic Tcl. Without mismatch that unit gives a DNL
of -0.501 LSB at the major carry. Sign-off catches the fault through
``spec:dnl_yield``.
