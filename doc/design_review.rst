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
       Measured on the generated cells, Magic's W/L is 0.702 to 0.781 of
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
     - Not built yet. The bootstrapped switch comes with step 5 of the order
       of work (the bootstrapped switch with its track bench). Its sizing
       must keep the switch at least 1.68 um wide.
     - None yet. The rows stand in ``signoff/pending``.
   * - 3
     - The unbalanced comparator never reaches the simulated netlist
     - serious
     - Not built yet. The comparator comes with step 4 (the comparator with
       its noise and offset benches). Its fault will patch the design file
       and rebuild every view.
     - None yet. The rows stand in ``signoff/pending``.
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
     - Not built yet (step 4). The noise and offset benches will run at VDD/2
       and at the last decision's common mode.
     - None yet. The rows stand in ``signoff/pending``.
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
     - Not built yet (step 5, with the bootstrapped switch and its
       discharge cascode).
     - None yet. The rows stand in ``signoff/pending``.
   * - 8
     - ENOB is judged without noise
     - serious
     - Not built yet (step 6, the whole converter with its fft bench).
     - None yet. The rows stand in ``signoff/pending``.
   * - 9
     - The DNL budget leaves out offset against common mode
     - serious
     - Partly built. The behavioural SAR loop takes one comparator offset a
       decision. Until the comparator exists (step 4) the offsets are zero,
       and that gap is a ``kiesa:`` row of ``signoff/pending``.
     - ``tests/test_sar.py`` feeds the loop one offset a decision. No run
       with real offsets exists yet.
   * - 10
     - Array settling leaves no time for the logic
     - serious
     - Not built yet (step 6, drivers and the bridge timing).
     - None yet. The rows stand in ``signoff/pending``.
   * - 11
     - CI time is budgeted on 8 cores
     - serious
     - ``.ci/run`` was timed under ``taskset -c 0,1``.
     - ``bash .ci/run`` on a clean clone under ``taskset -c 0,1`` took
       210 s before the mismatch-spread test was added.
   * - 12
     - A full-scale tone of plus and minus VDD cannot be converted
     - minor
     - Partly built. The linearity bench takes its LSB from the measured
       weights, which include the top-plate parasitic, so the measured
       range is known. The fft bench at -0.5 dB of that range comes with
       step 6.
     - The post script of ``linearity`` prints the measured LSB, 4.847 mV
       at ss_2v5_125c against VDD/512 = 4.883 mV (``signoff run
       signoff/sar10.toml``). The fft row stands as
       ``sar10:spec:enob``.
   * - 13
     - Track settling counted one side
     - minor
     - Not built yet (step 5, track bench).
     - None yet. The rows stand in ``signoff/pending``.
   * - 14
     - The missing MSB unit sits exactly on the DNL limit
     - note
     - The fault ``cdac_missing_msb_unit`` is assigned to
       ``spec:dnl_yield``. Without mismatch the missing unit gives DNL
       -0.501 LSB at the major carry, just past the limit, by hand and by
       the loop.
     - ``signoff run signoff/sar10.toml`` (faults check) and
       ``tests/test_sar.py``

Cases of the second review of the plan
--------------------------------------

The second review read the plan and the specification and simulated
nothing. Each case below held for the plan as written. None of the parts it
concerns is built yet, so each stands as a ``kiesa:`` row of
``signoff/pending`` with the rule that the part must follow.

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
     - The carry bench also measures the transitions just below and above
       each carry it checks (511, 512 and 513, and so on), and holds the
       resulting code widths to the DNL rows. Built with step 6.
     - ``kiesa:carry_code_widths``
   * - 2
     - The .noise analysis needs a DC operating point that a dynamic
       preamplifier never has, so the bench must invent a bias. A pair held
       in saturation gives a noise bandwidth of gds/4C where a real decision
       integrates over T = C dV/I, so the noise can read about four times
       low.
     - serious
     - The noise bench injects a white trnoise current at each input pair
       and latch device, sized from its gm during a noiseless decision with
       a time step well below the integration time, and fits the S-curve to
       that. Built with step 4.
     - ``kiesa:noise_decision_injection``
   * - 3
     - The first comparison starts on the clock edge that opens the sampling
       switches. SAMPLE falls at the end of cycle 3 and cycle 4 compares on
       its high phase, so the preamplifier can fire while the boosted gate
       still conducts and kickback reaches the input.
     - serious
     - SAMPLE falls at the middle of cycle 3, and the macro states a
       minimum delay from SAMPLE low to LATCH high. About 144 ns of tracking
       remains against the 91 ns needed at 11 ns. Built with steps 5 and 6.
     - ``kiesa:first_decision_timing``
   * - 4
     - An extracted waffle switch has about half its drawn gate area. A cell
       with d1 = 0.5 um and d5 = 0.28 um draws 2 (0.78^2 - 0.28^2) = 1.06 um2
       of gate, while the extracted device has W/L = 2.24 at L = 0.5 um, which
       is 0.56 um2. Channel charge, gate load and bootstrap current are
       understated after extraction.
     - serious
     - A waffle switch in the converter also passes the track, fft and power
       benches with each waffle cell modelled as W = 1.89 um and L = 0.56 um,
       which has its effective W/L and its drawn gate area. Both runs must
       pass. Built with step 5.
     - ``kiesa:waffle_gate_area``. ``kiesa ratios`` shows the case on the
       generated waffle switches, whose extracted gate area is 0.57 to 0.67
       of the drawn one (``reports/ratios.txt``).
