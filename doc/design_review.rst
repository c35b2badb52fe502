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
     - WAFFLE_FIX
     - WAFFLE_RUN
   * - 2
     - The quarter-width fault is not a legal device
     - serious
     - Not built yet. The bootstrapped switch comes with step 5 of the order
       of work (the bootstrapped switch with its track bench). Its sizing
       must keep the switch at least 1.68 um wide.
     - None yet. The row stays under ``sar10:*`` in ``signoff/pending``.
   * - 3
     - The unbalanced comparator never reaches the simulated netlist
     - serious
     - Not built yet. The comparator comes with step 4 (the comparator with
       its noise and offset benches). Its fault will patch the design file
       and rebuild every view.
     - None yet, under ``sar10:*``.
   * - 4
     - Capacitor weights read from the netlist carry no mismatch
     - serious
     - CDAC_FIX4
     - CDAC_RUN4
   * - 5
     - The last decisions are taken near VDD
     - minor
     - Not built yet (step 4). The noise and offset benches will run at VDD/2
       and at the last decision's common mode.
     - None yet, under ``sar10:*``.
   * - 6
     - Wildcard pending rows hide regressions
     - serious
     - Fixed for the switch library. The row ``switches:*`` was removed as
       soon as the first sign-off run of the switches passed, so every met
       item now fails CI when it is missed. ``kiesa:*`` was replaced by one
       row for each known miss of Kiesa's own cases.
     - The fault ``switch_undersized`` of ``signoff/switches.toml`` sizes
       every switch 20 % above its target. ``signoff run
       signoff/switches.toml`` catches it in ``spec:ron_target``.
   * - 7
     - The device-voltage bench misses gate-drain stress and full scale
     - serious
     - Not built yet (step 5, with the bootstrapped switch and its
       discharge cascode).
     - None yet, under ``sar10:*``.
   * - 8
     - ENOB is judged without noise
     - serious
     - Not built yet (step 6, the whole converter with its fft bench).
     - None yet, under ``sar10:*``.
   * - 9
     - The DNL budget leaves out offset against common mode
     - serious
     - Partly built. The behavioural SAR loop takes one comparator offset a
       decision. Until the comparator exists (step 4) the offsets are zero,
       and that gap is a ``kiesa:`` row of ``signoff/pending``.
     - CDAC_RUN9
   * - 10
     - Array settling leaves no time for the logic
     - serious
     - Not built yet (step 6, drivers and the bridge timing).
     - None yet, under ``sar10:*``.
   * - 11
     - CI time is budgeted on 8 cores
     - serious
     - ``.ci/run`` was timed under ``taskset -c 0,1``.
     - CI_TIME
   * - 12
     - A full-scale tone of plus and minus VDD cannot be converted
     - minor
     - Not built yet (step 6, fft bench at -0.5 dB of the measured range).
     - None yet, under ``sar10:*``.
   * - 13
     - Track settling counted one side
     - minor
     - Not built yet (step 5, track bench).
     - None yet, under ``sar10:*``.
   * - 14
     - The missing MSB unit sits exactly on the DNL limit
     - note
     - CDAC_FIX14
     - CDAC_RUN14
