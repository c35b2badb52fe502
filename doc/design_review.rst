Design review
=============

This table holds one row for each finding of the plan's design review and
for each case of the second review of the plan. For every row it gives the
failing case, its severity, the fix or the reason there is none, and the
test or run that covers it. A row whose part is not built yet names the
step of the plan's order of work that builds it.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 8 30 30

   * - #
     - Finding
     - Severity
     - Fix or reason
     - Test or run
   * - 1
     - Waffle switches miss both Ron rows after extraction
     - serious
     - Kiesa keeps its own model for the style choice, and the schematic of
       a waffle switch carries the extractor's W and L so that LVS matches.
       Measured on the generated cells, Magic's W/L is 0.696 to 0.781 of
       Kiesa's (W/L)eff. The Ron items of the waffle switches are ``tool:``
       rows of ``signoff/pending``, and a resistive-sheet model of the drawn
       gate stands in. The kit's poly.11 forbids the gate crossings anyway,
       so no waffle cell can be signed off in this kit and Kiesa chooses the
       finger style.
     - ``kiesa ratios`` (``reports/ratios.txt``), ``signoff run
       signoff/switches.toml -D style=waffle`` and ``-D
       style=asymmetric_waffle``, and the stand-in
       ``tests/test_sheet.py::test_standin_for_every_generated_waffle_switch``
   * - 2
     - The quarter-width fault is not a legal device
     - serious
     - Fixed. Kiesa's sizing of ``sar10_sample`` bounds the switch at
       1.68 um or wider, and the drawn switch is 2.06 um, so the fault
       ``sampling_switch_quarter_width`` draws a legal 0.515 um device. It
       fails spec:track_error at 13.45 LSB at ss 2.5 V 125 C.
     - ``tests/test_sampling.py`` (the quarter width is a legal device) and
       ``signoff run signoff/sar10.toml`` (faults check)
   * - 3
     - The unbalanced comparator never reaches the simulated netlist
     - serious
     - Fixed as the plan says. The fault ``comparator_pair_unbalanced``
       patches ``design/sar10.toml`` so that ``input_p`` is 7.5 um wide
       against 5 um for ``input_n``, and its build is ``make all``, which
       writes the schematic, the Magic Tcl and the GDS again. Sign-off then
       extracts the faulted layout. The layout generator draws the pair
       unequal, so LVS still matches.
     - ``signoff run signoff/sar10.toml`` catches it in
       ``spec:offset_yield`` at 0.025 against the 0.95 it needs, 1 of 40
       samples at tt_3v3_27c.
   * - 4
     - Capacitor weights read from the netlist carry no mismatch
     - serious
     - Fixed as the plan says. The bench ``linearity_mc`` measures each
       group's weight on the extracted array with the kit's mismatch drawn
       by ngspice for the sample's seed, 40 samples at ss_2v5_125c.
     - ``tests/test_linearity_bench.py::test_msb_spread_over_forty_seeds_matches_the_fit``
       runs the deck on the extracted array for seeds 1 to 40. Two seeds
       give different weights, and the MSB group's ratio to the rest of its
       side spreads by 0.0257 % against 0.0290 % from the fitted
       coefficient.
   * - 5
     - The last decisions are taken near VDD
     - minor
     - Fixed. The noise bench runs at VDD/2 and at the last decision's
       common mode and prints the worse. The offset bench finds the
       threshold at the common modes of decisions 1, 2, 3, 4 and 10 and
       judges the one of largest magnitude.
     - ``signoff run signoff/sar10.toml -v`` (``noise_d1_lsb`` and
       ``noise_d10_lsb`` at each corner), and the runs at every corner and
       crossing in the comparator guide (Results)
   * - 6
     - Wildcard pending rows hide regressions
     - serious
     - Fixed. The row ``switches:*`` was removed as soon as the first
       sign-off run of the switches passed, ``sar10:*`` was replaced by one
       row for each specification row still open once the array's rows
       passed, and ``kiesa:*`` by one row for each known miss of Kiesa's
       own cases. Every met item now fails CI when it is missed.
     - The fault ``switch_undersized`` of ``signoff/switches.toml`` sizes
       every switch 20 % above its target. ``signoff run
       signoff/switches.toml`` catches it in ``spec:ron_target``.
   * - 7
     - The device-voltage bench misses gate-drain stress and full scale
     - serious
     - Fixed. The soa bench of the sampling switch covers a DC full-scale
       input on each side, a full-scale change between two samples and a
       full-scale step in track at the 5 ns edge of the datasheet, and
       ``kiesa check soa`` holds |Vgs|, |Vgd| and |Vds| of every device to
       5.5 V, 5.5 V and 10.5 V. The largest is 4.97 V from gate to drain at
       ff 3.6 V -40 C. The fault ``sampling_cascode_missing`` drives the
       cascode from SAMPLEB and fails at 7.07 V.
     - ``tests/test_soa.py``, and the device_voltages row of ``signoff run
       signoff/sar10.toml`` with its fault
   * - 8
     - ENOB is judged without noise
     - serious
     - Fixed. The fft deck adds the sampled kT/C noise in series with each
       input and the comparator's input-referred noise of the noise bench
       at the same corner on each top plate, a new value for each decision
       (converter guide, The fft bench).
     - ``tests/test_fft_bench.py::test_doubling_the_comparator_noise_lowers_enob``
       (8 points at tt, the comparator's noise at 1 and at 2 LSB rms) and
       ``tests/test_fft_bench.py::test_full_form_enob_against_the_hand_estimate``,
       which holds at ss and is a listed miss at tt
   * - 9
     - The DNL budget leaves out offset against common mode
     - serious
     - Fixed. The linearity deck holds the extracted comparator with the
       array and finds its threshold at decisions 1, 2, 3, 4 and 10 in the
       same run, so each mismatch sample converts with its own offsets. The
       budget is now finding 15's.
     - ``tests/test_linearity_bench.py::test_deck_converts_with_its_own_comparator_mismatch``,
       and ``signoff run signoff/sar10.toml``, where ``linearity_mc`` gives
       a dnl_yield of 1 (40 of 40 samples) at ss_2v5_125c
   * - 10
     - Array settling leaves no time for the logic
     - serious
     - Fixed. Kiesa sizes each group's step, counting the return of its
       current through the other groups' pull-downs, to 3.0 ns at ss 2.5 V
       125 C, inside the plan's 3.5 ns, since the pull-ups' saturated start
       and the input inverter take about 2 ns. The step bench drives an MSB
       step through both bridges, the input inverter, the driver and the
       drawn wiring of the extracted sar10 and leaves 0.175 LSB on the top
       plate 25 ns after the pin's edge. In an earlier form of the bench,
       whose settled value came 400 ns after the edge and held the
       comparator's creep of about 0.28 LSB, a step sized to 3.5 ns with
       the return path left 0.61 LSB, and pull-downs sized for the reset
       alone 1.55 LSB.
     - ``tests/test_drivers.py`` (MSB step through the nine driver
       schematics) and the msb_settling row of ``signoff run
       signoff/sar10.toml``
   * - 11
     - CI time is budgeted on 8 cores
     - serious
     - ``.ci/run`` is timed under ``taskset -c 0,1`` and prints the time of
       each stage. The time table under finding 16 adds every bench up.
     - ``bash .ci/run`` on a clean clone under ``taskset -c 0,1`` (CI time
       table below)
   * - 12
     - A full-scale tone of plus and minus VDD cannot be converted
     - minor
     - Fixed. The fft bench takes its full scale from the weights of the
       extracted sar10, 1024 LSB from the loop's levels of transitions 1 and
       1023, and converts a tone 0.5 dB below it. ENOB is not normalised.
     - The fft bench prints the measured full scale, 4826.5 mV peak to
       peak at ss_2v5_125c against 2 VDD = 5000 mV (``signoff sim
       signoff/sar10.toml fft``), and the enob row of ``signoff run
       signoff/sar10.toml`` holds it at every corner.
   * - 13
     - Track settling counted one side
     - minor
     - Fixed. The track bench drives both sampling switches with a
       differential step and reads the held differential sample, as LATCH
       first crosses half of VDD, against the source voltage at the sampling
       edge, so that both sides' settling counts. It fits the differential time
       constant, 9.89 ns at ss 2.5 V 125 C against 10.55 ns from Kiesa's
       equation for the slower side.
     - ``signoff run signoff/sar10.toml`` (track_error row) and
       ``tests/test_sampling.py`` (time constant against the bench)
   * - 14
     - The missing MSB unit sits exactly on the DNL limit
     - note
     - The fault ``cdac_missing_msb_unit`` is assigned to
       ``spec:dnl_yield``. Without mismatch the missing unit gives DNL
       -0.501 LSB at the major carry, just past the limit, by hand and by
       the loop. On the drawn array, with the comparator's offsets, the
       linearity deck gives -0.555 LSB at ss_2v5_125c (converter guide,
       Results).
     - ``signoff run signoff/sar10.toml`` (faults check) and
       ``tests/test_sar.py``

Cases of the second review of the plan
--------------------------------------

The second review read the plan and the specification and simulated
nothing. Each case below held for the plan as written. A case whose part is
not built yet stands as a ``kiesa:`` row of ``signoff/pending`` with the
rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - #
     - Case
     - Severity
     - Rule for the part
     - Test or run
   * - 1
     - The carry bench measures only transitions that the late decisions
       never touch. With top-plate sampling the transition into code 512 is
       set by decision 1 alone, while the transitions into 511 and 513 are
       set by decision 10. A shift of decisions 3 to 10 therefore changes
       the widths of codes 511 and 512 without moving any transition that
       the carry bench compares.
     - serious
     - Built. The carry bench locates transitions 255 to 257, 511 to 513
       and 767 to 769 from transistor-level conversions with the SAR logic
       in d_cosim and holds the widths of codes 255, 256, 511, 512, 767 and
       768 to the DNL rows. At ss 2.5 V 125 C it locates 8 of the 9, and the
       widths it takes with the comparator's threshold at zero give DNL from
       -0.070 LSB to -0.008 LSB, leaving out the threshold shift after an
       MSB step. The one it misses stands open, since the decision after an
       MSB step took 1 on a residue of -0.64 LSB.
     - the carry rows of ``signoff run signoff/sar10.toml`` and
       ``tests/test_carry.py``; ``kiesa:carry_transitions`` and
       ``kiesa:carry_difference`` stand in ``signoff/pending``
   * - 2
     - The .noise analysis needs a DC operating point that a dynamic
       preamplifier never has, so the bench must invent a bias. A pair held
       in saturation gives a noise bandwidth of gds/4C where a real decision
       integrates over T = C dV/I, so the noise can read about four times
       low.
     - serious
     - Built. The noise bench takes the mean gm of each pair and latch
       device over a noiseless decision of 0.5 LSB, places a random current
       of 4 k T gamma gm across each in a copy of the extracted netlist,
       with a 200 ps step against an integration of 4 to 16 ns, and fits an
       S-curve of 5 levels of 100 decisions. No .noise analysis is run.
     - ``tests/test_noise.py::test_s_curve_returns_the_injected_input_noise``
       (4 mV rms placed in series with INP comes back 0.36 % low from 5 levels of 500 decisions) and
       ``tests/test_noise.py::test_bench_pair_noise_agrees_with_the_hand_calculation``
       (the pair alone against sqrt(4 k T gamma / (gm T)))
   * - 3
     - The first comparison starts on the clock edge that opens the sampling
       switches. SAMPLE falls at the end of cycle 3 and cycle 4 compares on
       its high phase, so the preamplifier can fire while the boosted gate
       still conducts and kickback reaches the input.
     - serious
     - SAMPLE falls at the middle of cycle 3, and the datasheet states a
       smallest delay from SAMPLE low to LATCH high of 0 ns. The delay bench
       at ss 2.5 V 125 C, with the comparator connected and firing, shifts
       the held sample by 0.007 LSB at 0 ns and 0.163 LSB at -5 ns, so the
       track error still holds 5 ns before the sampling edge and fails at
       -10 ns.
     - ``signoff sim signoff/sar10.toml delay --corner ss_2v5_125c``
       (sampling switch guide, Timing)
   * - 4
     - An extracted waffle switch has about half its drawn gate area. A cell
       with d1 = 0.5 um and d5 = 0.28 um draws 2 (0.78^2 - 0.28^2) = 1.06 um2
       of gate, while the extracted device has W/L = 2.24 at L = 0.5 um, which
       is 0.56 um2. Channel charge, gate load and bootstrap current are
       understated after extraction.
     - serious
     - Closed, since no waffle switch is used in the converter. The kit's
       poly.11 in Magic's full rules flags every gate crossing over
       diffusion, so no waffle cell passes DRC (the plan, Magic and the
       waffle gate), and the sampling switch, the drivers and the comparator
       are finger devices. A later waffle switch in the converter must still
       pass the track, fft and power benches with each waffle cell modelled
       as W = 1.89 um and L = 0.56 um, which has its effective W/L and its
       drawn gate area.
     - ``kiesa ratios`` shows the case on the generated waffle switches,
       whose extracted gate area is 0.57 to 0.67 of the drawn one
       (``reports/ratios.txt``).

Findings of the review of the updated plan
------------------------------------------

The review of the updated plan found three more gaps. Each row gives the
fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - #
     - Finding
     - Severity
     - Fix or reason
     - Test or run
   * - 15
     - The budget of 0.13 LSB rms of offset over the ten decisions lets
       o1 - o10 reach 0.43 LSB, and dnl_yield fails.
     - serious
     - Fixed. ``kiesa size`` bounds the spread of o1 - o10 at 0.2 LSB
       (0.98 mV at 2.5 V) at ss 2.5 V 125 C. The comparator has PMOS
       release devices, whose firing point is the same at every common
       mode, and a mirrored tail, so that the latch's share of the offset
       changes little with the common mode. The offset bench prints
       ``offset_dK_less_d10_mv`` for K = 1 to 4, and the linearity benches
       convert each sample with its own offsets.
     - The offset runs at every corner and crossing in the comparator guide
       (Results): the largest sigma of oK - o10 is 0.155 mV at ss 2.5 V
       125 C and 0.300 mV at the ss 2.5 V -40 C crossing. ``signoff run
       signoff/sar10.toml`` gives a dnl_yield of 1 at ss_2v5_125c.
   * - 16
     - The noise and fft short forms alone exceed the CI time.
     - serious
     - Each bench's CI form is timed on the extracted netlists under
       ``taskset -c 0,1`` as it is built, in the table below. The noise
       S-curve takes 5 levels of 100 decisions at each common mode, with
       LATCH at a 50 ns period. The plan's 10 ns period would cut off the
       16 ns decisions of the extracted comparator at ss 2.5 V 125 C. The
       fft bench's CI form converts 24 points, since 128 points at three
       corners would take about 3700 s of core time. The plan's 128-point
       form stands as ``kiesa:fft_ci_points``.
     - CI time table below
   * - 17
     - The sampling switch exceeds 5.5 V from gate to channel on a
       full-scale change.
     - serious
     - Fixed. Kiesa bounds the boosted gate edge to at least 3 ns at ff
       3.6 V -40 C, and the track bench measures 3.41 ns there. With that
       edge and a 5 ns input edge, the soa bench gives at most 4.97 V from
       gate to drain at ff 3.6 V -40 C and 5.25 V at its crossing with high
       passives.
     - The soa and track benches of ``signoff run signoff/sar10.toml``, and
       the crossing runs of the sampling switch guide

CI time
~~~~~~~

The time of each bench's CI form comes from ``signoff sim
signoff/sar10.toml BENCH -j 2`` under ``taskset -c 0,1``, with the CI
form's samples.

.. list-table:: Benches of the converter, CI form, 2 cores
   :header-rows: 1

   * - Bench
     - CI form
     - Time (s)
   * - linearity
     - 3 corners
     - 19
   * - linearity_mc
     - 40 samples at ss 2.5 V 125 C
     - 166
   * - offset
     - 40 samples at tt 3.3 V 27 C
     - 105
   * - noise
     - 3 corners, 2 common modes, 5 levels of 100 decisions
     - 741
   * - current
     - 3 corners at 3.3 V
     - 14
   * - track
     - 3 corners
     - 13
   * - soa
     - ff 3.6 V -40 C
     - 10
   * - balance, on the extracted sar10
     - 3 corners
     - 16
   * - step, on the extracted sar10
     - ss 2.5 V 125 C
     - 23
   * - linearity_top, on the extracted sar10
     - 3 corners
     - 50
   * - power, on the extracted sar10
     - 3 corners at 3.3 V, 2 conversions each
     - 69
   * - carry, on the extracted sar10
     - ss 2.5 V 125 C, 9 transitions
     - 167
   * - fft, on the extracted sar10
     - 3 corners, 24 points each
     - 407
   * - all benches
     -
     - 1800

The noise row was timed with the earlier 100 ps noise step. The bench now
steps its noise every 200 ps, which took tt alone from 622 s to 342 s on
one core (``signoff sim signoff/sar10.toml noise --corner tt_3v3_27c``).

The stages of ``.ci/run`` come from its own stage lines, in a run of commit
5180e77 on a clean clone with an empty HOME under ``taskset -c 0,1``, with
nothing else running on the machine. The whole run takes 41.3 minutes,
within the 45 minutes that the plan allows. Benches that run together on
both cores take longer than alone, so this table, not the one above, sets
the budget.

.. list-table:: Stages of .ci/run, clean clone, 2 cores
   :header-rows: 1

   * - Stage
     - Time (s)
   * - set-up and build, with the SAR logic's shared object
     - 47
   * - extraction, pytest with the noise tests and the fft bench's test in
       processes of their own, guard rings and the five sign-off runs of
       the switches on one core
     - 590
   * - sign-off of the converter, spec (1387 s) and faults (452 s)
     - 1839
   * - comparing committed views with the build
     - 0
   * - total
     - 2476

Findings of the review of the landed switches
----------------------------------------------

A review of the landed switch library found four gaps. Each row gives the
fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run
   * - S1
     - Kiesa predicted Ron from the device alone. The contacts and straps
       of the finger switches add 6.1 % to 9.9 % of the target at
       ss_2v5_125c, more than the 3.6 % to 4.0 % margin that sign-off
       reported there.
     - serious
     - Kiesa counts the diffusion contacts, mcons, via1 cuts, diffusion and
       metal straps of every strip from the drawn geometry, with the
       resistances of the Magic technology file at each corner's
       resistance corner, and sizes the switches with them. The ron bench
       puts the same resistances in series with each extracted switch,
       written from the kit's resistor parameters. Magic's wire extraction
       reads an end strip six times too high, so that run is a ``tool:``
       row.
     - ``tests/test_contacts.py`` (hand calculation, cut counts read back
       from the GDS, comparison with the rc extraction), ``signoff run
       signoff/switches.toml`` and ``signoff run signoff/switches_rc.toml``
   * - S2
     - Ron was the slope of a line through the 0 to 20 mV sweep, which is
       the slope at 10 mV and reads 0.5 % to 1.1 % high.
     - minor
     - Ron is the inverse of the linear term of a quadratic fit, the slope
       at VDS = 0.
     - ``tests/test_ron_bench.py``, which also compares one real sweep with
       a sweep from 0 to 1 mV
   * - S3
     - The absolute value of the sweep current let a bench wired backwards
       pass.
     - serious
     - The post script checks the sign of the current against the device
       and fails on the wrong one.
     - ``tests/test_ron_bench.py`` with a reversed nfet and a reversed pfet
       sweep
   * - S4
     - The waffle rows had two recorded attempts, where a row out of reach
       needs three.
     - note
     - The third attempt is the cut waffle, whose diffusion is cut away
       0.075 um beyond every crossing. It is clean in both decks and signs
       off, at 74.74 % more cell area than the finger. Each waffle row
       records the three attempts and the best figure.
     - ``signoff run signoff/switches.toml -D style=cut_waffle`` and
       ``kiesa laplace --cut 0.15 --arm-length 0.57``
   * - S5
     - Three changes of a random fault draw passed every test: a doubled
       balance tolerance of the Laplace solver, and two changes to the
       finger layout's gate contact and body metal1.
     - minor
     - Tests now catch all three. The gate contact change as written makes
       an empty box, which the Tcl writer refuses.
     - ``tests/test_laplace.py`` (imbalances of 0.8e-9 and 1.2e-9) and
       ``tests/test_finger_layout.py`` (the kit's enclosures of the gate
       contact and body tap, read from the generated Tcl)

Findings of the review of the landed array
------------------------------------------

A review of the landed capacitor array found three gaps. Each row gives
the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run
   * - A1
     - The units of different groups did not see the same neighbours. Units
       sat 0.84 um apart in a row, the ring columns 3.60 um from the outer
       column, the inner columns faced the 9.20 um central channel, and the
       central rows had 1.76 um between blocks. Edge etch and fringe then
       weigh the groups unequally, which the common centroid does not
       cancel and which Magic's extraction, one w and l for every MiM,
       cannot show.
     - serious
     - Every MiM lies on one grid with 1.48 um between neighbours in both
       directions, the least gap between units on different bottom plates
       (capm.11 and capm.3). The central rows put five groups side by
       side, so the 0.84 um of one plate cannot be kept there, and the grid
       takes 1.48 um everywhere. A dummy ends every row on each side of the
       channel and at the outer edge, and ring rows close the grid above
       and below. The LSB and the dummy move to the ends of the central
       rows, where a lone unit finds a unit of its own plate for its via2.
     - ``tests/test_cdac.py::test_every_unit_sees_the_array_gap_on_every_side``
       reads ``layout/sar10_cdac.tcl`` and checks all 1024 units.
       ``signoff run signoff/sar10.toml -v`` passes DRC and LVS.
   * - A2
     - The drawn array loaded each top plate with 0.263 fF of wiring a unit
       against the 0.199 fF (5 %) that sized the unit.
     - serious
     - The routing bound takes its wiring from the extracted array. The
       top-plate strips moved from over the bottom plates into the gap
       between the rows of a pair, the plates became islands joined by
       necks, and the unit and the routing were iterated until the unit
       that the wiring sizes is the unit it was extracted from: 1.43 um,
       0.24939 fF of wiring against 0.2494 fF. ``kiesa build cdac``
       refuses a design whose wiring was extracted from another unit.
     - ``tests/test_cdac.py::test_top_plate_wiring_within_the_routing_budget``
       on ``signoff extract signoff/sar10.toml sar10_cdac``, and the
       attempts in the converter guide (Unit capacitor, Routing bound)
   * - A3
     - The converter guide did not say which INL the benches report.
     - note
     - The guide states that INL is the end-point INL.
     - ``kiesa/analysis/sar.py`` (``linearity``)

Findings of the top cell's benches
----------------------------------

The benches of the extracted sar10 found five gaps. Each row gives the fix
and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 30 30

   * - #
     - Finding
     - Severity
     - Fix
     - Test or run
   * - T1
     - The drivers' pull-downs were sized for the reset alone, 22.5 ns,
       but each step kicks every lower bottom plate through the top plate,
       and the current of a step returns through the other groups'
       pull-downs. An MSB step left 1.55 LSB on the top plate 25 ns after
       the pin's edge, against its value 400 ns later.
     - serious
     - Kiesa takes a step's time constant from a network of every bottom
       plate and the top plate, searches the pull-downs' common hold time
       constant with Optuna, and sizes each step to 3.0 ns inside the
       plan's 3.5 ns. The step bench leaves 0.175 LSB.
     - ``tests/test_drivers.py`` and the msb_settling row of ``signoff run
       signoff/sar10.toml``
   * - T2
     - In a stream of conversions the comparator's first decision was
       still regenerating when LATCH fell, on residues of up to +1.5 LSB at
       ss 2.5 V 125 C, because its first-stage tail kept the charge of the
       last decisions' high common mode.
     - serious
     - The SAR logic pulses LATCH once more in cycle 16, a clearing
       decision that nothing reads, so the tail discharges before each
       track. With the pulse the comparator draws 26.03 uA at ff -40 C,
       over its 25 uA share, which stands as
       ``kiesa:comparator_share_with_clearing_pulse`` in
       ``signoff/pending``.
     - ``tests/test_sar_logic.py`` with the deliberate missing-pulse bug,
       and the carry bench of ``signoff run signoff/sar10.toml``
   * - T3
     - The carry bench's weights depended on which side stepped first: the
       first side's MSB read 0.25 % above the second's, as the
       comparator's input pair and tail follow the first top plate to
       rise. The loop then showed DNL -0.63 LSB at code 512 that the
       converter does not have.
     - serious
     - The bench steps each group alone from a held mid-scale sample,
       each side first once, and takes the mean of the two runs.
     - ``tests/test_carry.py`` (weights of single steps and their mean)
   * - T4
     - Two sampling switches, the comparator and the routing load the top
       plates, and the sides must stay within 0.8 fF of each other.
     - serious
     - The top cell routes the sides as mirror images, and the balance
       bench prints both sides' whole top-plate capacitance. They differ
       by 0.137 fF at every corner.
     - ``tests/test_top.py`` (mirror images) and the side_balance row of
       ``signoff run signoff/sar10.toml``
   * - T5
     - The guides claimed that the track error holds both switches' whole
       pedestal and that the carry bench gives the converter's own code
       widths, and named no input source.
     - minor
     - Guides and pending rows corrected.
     - Documents only
