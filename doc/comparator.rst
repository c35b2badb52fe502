Comparator
==========

``sar10_comp`` is the comparator of the converter. It is a double-tail
dynamic latch of 5 V thick-oxide devices, ``nfet_g5v0d10v5`` and
``pfet_g5v0d10v5`` only. You describe its devices in the ``[comparator]``
section of ``design/sar10.toml``, check them against every bound with
``kiesa size design/sar10.toml``, and write the schematic
``cells/sar10_comp.spice`` and the Magic Tcl ``layout/sar10_comp.tcl`` with
``kiesa build comparator``.

Circuit
-------

The first stage is a clocked preamplifier with an NMOS input pair. The
second stage is a cross-coupled latch that the first stage's outputs
release.

.. code-block:: text

                 VDD                              VDD
        LATCH -| reset_p   reset_n |- LATCH       release_p -| DIP   DIN |- release_n
                 DIP ---------- DIN                     MIDP         MIDN
         INP -| input_p   input_n |- INN           latch_pfet_p X latch_pfet_n
                 \__ TAIL __/                          OUTP         OUTN
          BIAS -| tail_source                      latch_nfet_p X latch_nfet_n
                 SOURCE                     LATCHB -| output_reset_p, output_reset_n
         LATCH -| tail_switch                              VSS
                 VSS

While LATCH is low, the PMOS resets hold DIP and DIN at VDD and the output
resets hold OUTP and OUTN at VSS. The tail switch is open, so the first
stage draws no current. When LATCH rises, the tail source draws its
mirrored current through the pair, which discharges DIP and DIN at rates
set by INP and INN. The node that falls first by a PMOS threshold turns on
its release device. That device feeds its side of the cross-coupled pairs
through MIDP or MIDN, and the latch regenerates. OUTP ends high when INP is
above INN.

.. list-table:: Devices, one kit instance a unit
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Units
     - Drain, gate, source
   * - input_p, input_n
     - nfet
     - 5/1
     - 6 each
     - DIP or DIN, INP or INN, TAIL
   * - dummy
     - nfet
     - 5/1
     - 2
     - all on VSS
   * - tail_source
     - nfet
     - 4/1
     - 12
     - TAIL, BIAS, SOURCE
   * - tail_switch
     - nfet
     - 4/0.5
     - 4
     - SOURCE, LATCH, VSS
   * - reset_p, reset_n
     - pfet
     - 2/0.5
     - 1 each
     - DIP or DIN, LATCH, VDD
   * - bias_load
     - pfet
     - 0.42/9
     - 1
     - BIAS, VSS, VDD
   * - bias_mirror
     - nfet
     - 4/1
     - 1
     - BIAS, BIAS, VSS
   * - bias_capacitor
     - nfet
     - 5/4
     - 6
     - VSS, BIAS, VSS
   * - clock_pfet, clock_nfet
     - pfet, nfet
     - 2/0.5, 1/0.5
     - 1 each
     - LATCHB, LATCH, VDD or VSS
   * - release_p, release_n
     - pfet
     - 16/0.5
     - 1 each
     - MIDP or MIDN, DIP or DIN, VDD
   * - latch_pfet_p, latch_pfet_n
     - pfet
     - 1.5/1
     - 1 each
     - OUTP or OUTN, OUTN or OUTP, MIDP or MIDN
   * - latch_nfet_p, latch_nfet_n
     - nfet
     - 2/1
     - 1 each
     - OUTP or OUTN, OUTN or OUTP, VSS
   * - output_reset_p, output_reset_n
     - nfet
     - 0.5/0.5
     - 1 each
     - OUTP or OUTN, LATCHB, VSS

Every body is on VSS for an nfet and on VDD for a pfet.

Why the circuit looks like this
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The common mode of the inputs moves during a conversion. Decision k sees
VDD (1 - 2^-k), so decisions 5 to 10 are taken within 3 % of VDD. The offset
of decision 1 less that of decision 10 enters the DNL at code 511, so it
must stay small (finding 15 of the review of the updated plan). The kit
draws only threshold mismatch for these devices, so that difference comes
from the latch's share of the offset, divided by a first-stage gain that
changes with the common mode.

- **PMOS release devices.** The gain of the integrating stage is about twice
  the voltage the integrating nodes fall before the latch fires, over the
  pair's overdrive. A PMOS release fires after a fall of one PMOS
  threshold at every common mode. At the last common mode the pair itself
  leaves saturation after a fall of one NMOS threshold, which is close. An
  NMOS release, as in the textbook double tail, fires only after a fall of
  VDD less an NMOS threshold, and the pair leaves saturation long before
  that near VDD, so the gain at decision 10 is several times lower than at
  decision 1.
- **Mirrored tail source.** The tail current comes from a mirror, so the
  pair's overdrive is set by the circuit and not by the common mode. The
  pair runs in weak inversion, where the overdrive is its floor of about
  2 n kT/q.
- **Switch below the source.** The clocked switch sits between SOURCE and
  VSS. Above the tail source it would dump the charge of its own node into
  the pair at the LATCH edge, which discharged DIP and DIN by 0.8 V in
  0.5 ns in an early version.
- **Bias.** The tail needs a bias, and no ideal source may stay in the cell.
  ``bias_load``, a long PMOS with its gate on VSS, feeds the diode
  ``bias_mirror``. This branch is the comparator's only static current. The
  gates of ``bias_capacitor`` hold BIAS against the kick of the tail
  source's gate when SOURCE falls.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Use
   * - VDD
     - supply
     - 2.5 V to 3.6 V
   * - VSS
     - supply
     - ground and body of every NMOS
   * - INP, INN
     - input
     - differential input, common mode from VDD/2 to VDD
   * - LATCH
     - input
     - clock, high to decide and low to reset
   * - OUTP, OUTN
     - output
     - decision, valid while LATCH is high, both low while it is low

Sizing
------

``kiesa size design/sar10.toml`` checks the drawn devices against six
bounds, written as sympy equations, and searches the sizes that the
equations leave open. The search is an Optuna run of 300 trials with seed 7
over the pair, the release devices, the cross-coupled devices and the
number of tail units. It keeps the least gate area of those devices that
meets every bound. The equations take their k' and thresholds from
``data/device_fit.toml`` and the threshold mismatch of one device from
``data/mismatch_fit.toml``.

.. list-table:: Bounds at the drawn sizes and at the searched point
   :header-rows: 1

   * - Bound
     - Limit
     - Searched point
     - Drawn
     - Corner and model
   * - noise
     - at most 0.25 LSB rms
     - 0.0487
     - 0.0353
     - ss 2.5 V 125 C, integrating pair over C_D |Vtp| / (I/2)
   * - offset
     - at most 10 mV
     - 9.74
     - 6.81
     - 2.576 sigma at decision 10, the lower gain
   * - difference
     - at most 0.2 LSB
     - 0.0164
     - 0.0258
     - sigma of o1 - o10 from the latch's share, ss 2.5 V 125 C
   * - decision
     - at most 15.62 ns
     - 15.17
     - 8.96
     - half the high phase for 0.5 LSB, last common mode, ss 2.5 V 125 C
   * - current
     - at most 25 uA
     - 11.18
     - 16.45
     - 3.3 V, 10 M decisions/s, tt 3.3 V 27 C, last common mode
   * - headroom
     - at least 0 V
     - 0.088
     - 0.077
     - tail source at VDD/2, ss 2.5 V -40 C

.. list-table:: Searched and drawn devices, W/L in um
   :header-rows: 1

   * - Device
     - Searched
     - Drawn
   * - input_p, input_n
     - 10 x 1/1
     - 6 x 5/1
   * - release_p, release_n
     - 11/0.5
     - 16/0.5
   * - latch_pfet_p, latch_pfet_n
     - 5/1
     - 1.5/1
   * - latch_nfet_p, latch_nfet_n
     - 5.5/1
     - 2/1
   * - tail_source
     - 3 x 4/1
     - 12 x 4/1
   * - gate area of these devices
     - 66 um2
     - 141 um2

The drawn sizes are not the searched point. The equations leave out the
wiring of the layout and the late commit of the latch at the last common
mode, and the searched point sits on the decision bound, so it has no
margin for either. The searched point was built, drawn and extracted once,
outside CI. It is clean in DRC and LVS at 5519 um2 and draws 16.45 uA at
ff 3.3 V -40 C, but after extraction its decisions do not resolve within
the high phase. At ss 2.5 V 125 C all 40 offset runs stop on an unresolved
decision, and at ss 2.5 V -40 C 29 of 40 do. The drawn point keeps those
margins.

.. list-table:: Model against the extracted drawn comparator
   :header-rows: 1

   * - Figure
     - Model
     - Extracted
     - Run
   * - decision of 0.5 LSB, ss 2.5 V 125 C, last common mode
     - 8.96 ns
     - 16.02 ns
     - noise bench, sign-off run
   * - input noise, ss 2.5 V 125 C, VDD/2
     - 0.0353 LSB
     - 0.0328 LSB
     - noise bench, sign-off run
   * - supply current, tt 3.3 V 27 C, last common mode
     - 16.45 uA
     - 20.43 uA
     - current bench, crossing runs
   * - sigma of o1, ss 2.5 V 125 C
     - 2.57 mV
     - 1.95 mV
     - offset bench, crossing runs
   * - sigma of o1 - o10, ss 2.5 V 125 C
     - 0.126 mV
     - 0.140 mV
     - offset bench, crossing runs

The model therefore halves the decision time. The extracted decision of
16.26 ns at ss 2.5 V 125 C lies within the 31.25 ns high phase of LATCH,
but beyond the half of it that the bound allows the model. Kiesa prints both tables on
every run, and ``kiesa size`` exits with status 1 when the drawn sizes miss
a bound.

Layout
------

``kiesa build comparator`` draws the cell as one row of units, each
transistor in its own closed tap ring, in five groups of one kind. The row
is mirror-symmetric about the middle of the input pair. Each P-side device
faces its N-side partner at the same distance from the axis, and the
generator refuses partners of different sizes.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
   * - NMOS, outer ends
     - bias mirror, clock inverter, and the bias capacitor, tail source and
       tail switch split between both ends
   * - PMOS, either side of the centre
     - bias load and clock inverter on the left, then the cross-coupled
       PMOS, the release device and the reset of each side
   * - NMOS, centre
     - cross-coupled NMOS and output resets of each side, and the input
       pair between its dummies

The input pair is drawn in P N N P quads between one dummy at each end, so
that the centroids of both halves lie on the axis and each P drain faces an
N drain. The nets run on metal3 tracks above the row. The eight nodes of the
signal path lie lowest, in a stack that reads the same from either end with
P and N exchanged, and the tracks of each pair mirror each other about the
axis.

The left PMOS group also holds the bias load and the clock inverter's PMOS,
so the two PMOS wells differ in length, and well proximity is not in the
kit's models. Without mismatch the extracted comparator's threshold lies
0.21 mV to 0.27 mV above zero at the three corners (the ``linearity`` runs
of the sign-off), under 0.06 LSB.

The cell is 210.7 um by 23.7 um (6670 um2) and holds 50 transistors.
``signoff run signoff/sar10.toml`` reports it clean in Magic and KLayout DRC
and in netgen LVS, and ``kiesa check guard-ring sar10_comp`` finds every
transistor in its ring.

Benches
-------

The offset, noise and current benches run on the extracted comparator in
``signoff/sar10.toml``. The offset and noise benches follow the plan's
Verification table.

Offset
~~~~~~

``benches/offset.sp`` finds the threshold of the comparator at the common
modes of decisions 1, 2, 3, 4 and 10, one transient each. Decisions 5 to 9
lie within 3 % of VDD of decision 10 and take its offset. LATCH runs at the
converter's 16 MHz clock. A servo in the deck steps the input against each
decision by 32 mV, halving the step each period, so 12 decisions make a
binary search over +/-64 mV that ends on a 31 uV step. A first LATCH period
warms the comparator up and is not read. ``benches/offset.py`` reads the
five searches and prints the figures below. A search that leaves its range,
follows another schedule or ends a decision with the outputs less than 5 %
of VDD apart fails the run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``offset_dK_mv``
     - threshold at the common mode of decision K, for K = 1, 2, 3, 4 and 10
   * - ``offset_dK_less_d10_mv``
     - threshold of decision K less that of decision 10
   * - ``offset_worst_mv``
     - threshold of the largest magnitude
   * - ``offset_pass``
     - 1 when every threshold lies within +/-10 mV, the figure of the row
       ``offset_yield``

The linearity benches run the same servo on the comparator in their own
deck, so that each mismatch sample converts with its own offsets (see the
converter guide).

Noise
~~~~~

``benches/noise.py`` measures the input-referred noise at VDD/2 and at the
last decision's common mode, and prints the worse as ``input_noise_lsb``.
A transient has no device noise, so the bench adds it.

1. A noiseless run searches the threshold and then decides an input 0.5 LSB
   above it. The bench takes the mean gm of each pair and latch device from
   the LATCH edge to the decision.
2. A random current of density 4 k T gamma gm, with gamma = 1, is placed
   from drain to source of each of those devices, in a copy of the
   extracted netlist. The currents are ``trrandom`` sources with a 200 ps
   step, because ngspice seeds ``trnoise`` from its process number. The
   step sets the noise's band to about 2.5 GHz, far above the 30 to
   125 MHz of an integration of 4 to 16 ns, and each step is a breakpoint
   of the transient, so a 100 ps step cost twice the time for the same
   noise within that band.
3. A transient S-curve of 5 input levels of 100 decisions each, about the
   threshold, is fitted to a normal distribution by maximum likelihood.
   Each level has a seed of its own.

LATCH runs with a 50 ns period in this bench, high for 25 ns, and the first
decision of each level is dropped. The extracted comparator needs about
16 ns to resolve 0.5 LSB at ss 2.5 V 125 C, and inputs nearest the threshold
take longer, so the 10 ns phase that the plan names would cut them off.
A decision counts once OUTP and OUTN lie 5 % of VDD apart when LATCH falls,
as in the offset bench. Inputs within a few uV of the threshold may still
be regenerating then, and a run stops on any decision below that share.

The bench also prints the noise of the input pair alone by hand,
sqrt(4 k T gamma / (gm T)) over the integration time T, as ``hand_dK_lsb``,
the time from the LATCH edge to the decision of 0.5 LSB as
``decision_dK_ns``, and the tail source's least headroom early in the
integration as ``tail_headroom_dK_v``.

Current
~~~~~~~

``benches/current.sp`` runs three conversions of 1 us, each of 16 periods
of the 16 MHz clock with LATCH high in ten of them. It averages the supply
current over the last two, once at the common mode of decision 1 and once
at that of decision 10, with an input of 1 LSB. It prints both as
``current_dK_ua`` and the greater as ``comparator_current_ua``. The row
``comparator_current`` of ``signoff/sar10.toml`` holds it to the
comparator's 25 uA of the plan's supply-current budget, at 3.3 V at every
corner. The row is the project's own and not one of the specification.

Results
-------

Every figure below comes from the extracted comparator. The rows of the
specification come from ``signoff run signoff/sar10.toml -v``. The crossings
and the corners outside the specification's three come from ``signoff sim``
runs outside CI with ``offset --samples 40`` and ``noise`` at each corner,
on a configuration that adds the four crossing corners to the three of the
specification (ss 2.5 V -40 C and ff 2.5 V 125 C, each with high and with
low passives). The comparator holds no resistor or capacitor of the kit, so
the passive corners leave its figures unchanged, and both passive settings
of a crossing gave the same figures to the last digit.

.. list-table:: Offset, 40 samples at each corner, in mV
   :header-rows: 1

   * - Corner
     - sigma of o1
     - sigma of o10
     - Range of the worst offset
     - Largest sigma of oK - o10
     - offset_pass
   * - ss 2.5 V 125 C
     - 1.95
     - 2.00
     - -4.51 to 6.02
     - 0.155
     - 1
   * - tt 3.3 V 27 C
     - 1.90
     - 1.94
     - -4.29 to 5.84
     - 0.101
     - 1
   * - ff 3.6 V -40 C
     - 1.88
     - 1.91
     - -4.20 to 5.71
     - 0.087
     - 1
   * - ss 2.5 V -40 C, crossing
     - 1.85
     - 1.95
     - -4.38 to 5.80
     - 0.300
     - 1
   * - ff 2.5 V 125 C, crossing
     - 1.97
     - 2.01
     - -4.51 to 6.09
     - 0.119
     - 1

The bound on the spread of oK - o10 is 0.2 LSB, 0.98 mV at 2.5 V. The
largest spread, at ss 2.5 V -40 C, is 0.31 of it. Sign-off measures
``offset_yield`` at tt 3.3 V 27 C, where all 40 samples pass.

.. list-table:: Noise and decision at each corner
   :header-rows: 1

   * - Corner
     - Noise at VDD/2 (LSB rms)
     - Noise at the last common mode (LSB rms)
     - Pair alone by hand at VDD/2 (LSB rms)
     - Decision of 0.5 LSB, VDD/2 and last (ns)
     - Tail headroom at VDD/2 (V)
   * - ss 2.5 V 125 C
     - 0.0328
     - 0.0274
     - 0.0244
     - 16.26, 16.02
     - 0.167
   * - tt 3.3 V 27 C
     - 0.0204
     - 0.0173
     - 0.0138
     - 6.42, 6.44
     - 0.405
   * - ff 3.6 V -40 C
     - 0.0159
     - 0.0140
     - 0.0106
     - 3.94, 4.24
     - 0.499
   * - ss 2.5 V -40 C, crossing
     - 0.0155
     - 0.0155
     - 0.0164
     - 11.76, 12.02
     - 0.059
   * - ff 2.5 V 125 C, crossing
     - 0.0337
     - 0.0307
     - 0.0246
     - 12.42, 12.14
     - 0.212

The noise of the three corners comes from ``signoff sim signoff/sar10.toml
noise`` with the 200 ps noise step, and that of the crossings from the
crossing runs of the comparator with a 100 ps step, before the step was
widened. The worst noise, 0.0337 LSB rms at ff 2.5 V 125 C, is 0.13 of the
0.25 LSB design target. The slowest decision, 16.26 ns at ss 2.5 V 125 C, takes 0.52
of the 31.25 ns high phase. The headroom figure is the tail source's drain
voltage less its saturation voltage early in the integration. At ss 2.5 V
-40 C it stays positive by 59 mV.

.. list-table:: Supply current at 3.3 V, 10 decisions a conversion, in uA
   :header-rows: 1

   * - Corner
     - At VDD/2
     - At the last common mode
   * - ss 125 C
     - 17.41
     - 17.30
   * - tt 27 C
     - 18.29
     - 20.43
   * - ff -40 C
     - 19.19
     - 24.11

The greatest current, 24.11 uA at ff -40 C, leaves 3.6 % of the 25 uA
budget. The SAR logic also pulses LATCH once in cycle 16 to clear the
comparator's tail between conversions (converter guide, SAR logic). A copy
of the current bench with that eleventh pulse, run once outside CI, gives
26.03 uA at ff -40 C, 4.1 % over the comparator's share. The row keeps the
ten decisions that the plan's budget counts, the excess stands as
``kiesa:comparator_share_with_clearing_pulse`` in ``signoff/pending``, and
the converter's supply_current row holds the pulse with the rest of the
cell. The current figures come from ``signoff sim signoff/sar10.toml
current --at vdd=3.3``, the other rows of this section from the runs named
above. ``linearity_mc`` of the same sign-off run converts each sample with
its comparator offsets and gives a dnl_yield of 1 at ss 2.5 V 125 C.

Operation after a long idle
~~~~~~~~~~~~~~~~~~~~~~~~~~~

While LATCH stays low, TAIL drifts up through the pair towards the input
common mode less a threshold, above the level that a clocked comparator
starts each decision from. The first decision after a long idle therefore
integrates longer. Every bench starts with one warm-up decision for this
reason. In the converter LATCH is low for about four clock periods between
conversions, and the delay from SAMPLE low to the first LATCH edge is
measured with the sampling switch (pending row
``kiesa:first_decision_timing``).

How the design got here
~~~~~~~~~~~~~~~~~~~~~~~

Each step below was judged on the offset deck at 40 samples, on the
schematic unless the step says otherwise. The first probes of v9 used
scripts that are not in the project. One version between v7 and v9 took no
decision at ss, because the kick of the tail source's gate moved BIAS.

.. list-table::
   :header-rows: 1

   * - Version
     - Change
     - Result
   * - v0
     - textbook double tail with NMOS release devices
     - tt: sigma of o1 3.42 mV but of o10 33 mV, offset yield 0.2
   * - v1
     - PMOS release devices, clocked switch above the tail source
     - ss 2.5 V 125 C, 12 samples: sigma of o1 - o10 6.53 mV
   * - v3
     - StrongARM second stage
     - abandoned for its kickback into the first stage
   * - v4
     - clocked switch below the tail source
     - sigma of o1 - o10 4.18 mV
   * - v6
     - pair 4 x 5/1
     - 1.88 mV
   * - v7
     - release devices 8/1
     - 0.72 mV
   * - v9
     - release 8/1, reset 0.5/0.5, bias load 0.42/8
     - ss 2.5 V 125 C: 0.76 mV on the schematic and 1.21 mV extracted,
       which gave a dnl_yield of 0.9. ss 2.5 V -40 C extracted: 3.13 mV
   * - h1
     - release 16/0.5, reset 2/0.5
     - ss 2.5 V -40 C: 0.25 mV on the schematic
   * - drawn
     - h1 with mirrored wiring of each pair and bias load 0.42/9, for the
       current budget
     - the figures of this section

Device mismatch
---------------

The offset of the comparator comes from the mismatch of its input pair and
latch devices. ``kiesa fit mismatch`` fits the mismatch coefficients of
``nfet_g5v0d10v5`` and ``pfet_g5v0d10v5`` to the kit's own Monte Carlo and
writes them to ``data/mismatch_fit.toml``, which you use to size the pair and
the latch. Both coefficients refer to the difference within a pair of
devices of width W and length L in um.

.. code-block:: text

   sigma(dVt)       = A_VT   / sqrt(W L)
   sigma(dbeta/beta) = A_beta / sqrt(W L)

Method
~~~~~~

The fit loads the kit's section ``tt_mm``, which switches the mismatch draw
on and the process draw off, at 27 C. It simulates 200 pairs at each of four
sizes, one ngspice run a size with a seed of its own. A gate loop holds the
drain of each device at 2 V from its source, and a DC sweep forces drain
currents of 0.1, 4 and 16 uA per square (times W/L) in turn. Vt is the gate
voltage at 0.1 uA per square. beta comes from the saturation slope between
the two larger currents, beta = 2 ((sqrt(I2) - sqrt(I1)) / (VG2 - VG1))^2.

A_VT is the least-squares fit of sigma(dVt) against 1/sqrt(W L) over the
sizes, each size weighted by the inverse variance of its sigma. A sigma from
N pairs has a standard error of about sigma/sqrt(2N), so the fit's standard
error is A_VT/sqrt(2 x 796) for 4 sizes of 199 degrees of freedom, 2.5 %.
beta turns out to follow dVt, so the fit splits dbeta/beta of each size into
a line through dVt and a rest. A_beta is the fit of the rest, and the
apparent A_beta is the fit of the whole spread.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
   * - sizes
     - at least 3, spanning a factor of 10 in area
   * - W and L
     - at least 0.42 um and 0.5 um, the smallest the kit models
   * - pairs
     - at least 10 a size
   * - Vt spread against area
     - power -0.5 within 0.1
   * - A_VT against the hand calculation
     - within 10 %
   * - A_beta
     - at most 0.01 %um

Results
~~~~~~~

.. list-table:: sigma(dVt) of 200 pairs at each size, in mV
   :header-rows: 1

   * - W x L (um)
     - nfet
     - pfet
   * - 1 x 0.5
     - 17.55
     - 24.61
   * - 4 x 1
     - 5.77
     - 8.55
   * - 8 x 2
     - 2.55
     - 4.60
   * - 16 x 4
     - 1.49
     - 2.11

.. list-table:: Fitted coefficients of a pair
   :header-rows: 1

   * - Device
     - A_VT (mV um)
     - Standard error (mV um)
     - Power of area
     - A_beta (%um)
     - Apparent A_beta (%um)
   * - nfet_g5v0d10v5
     - 11.51
     - 0.29
     - -0.518
     - 0.00037
     - 0.1145
   * - pfet_g5v0d10v5
     - 17.44
     - 0.44
     - -0.501
     - 0.00018
     - 0.4468

The figures come from ``kiesa fit mismatch``, which took 60 s on one core.
The tests read the data file and simulate only one short run of 20 pairs.

Hand calculation
~~~~~~~~~~~~~~~~

The kit adds ``sw_mm_vth0 x mismatch_factor x MC_MM_SWITCH x
AGAUSS(0,1.0,1) / sqrt(l w mult)`` to ``delvto`` of each device. The draw
has a standard deviation of 1, and ``tt_mm`` sets both switches to 1. The
matching constants of the kit's models set ``sw_mm_vth0`` to 8.2 mV um for
the nfet and 12 mV um for the pfet. These are the slopes of one device. A
pair differs by two independent draws, so its A_VT is sqrt(2) times larger.

.. list-table:: Hand calculation against the fit at W x L = 4 x 1 um
   :header-rows: 1

   * - Device
     - A_VT by hand (mV um)
     - sigma(dVt) by hand (mV)
     - sigma(dVt) fitted (mV)
     - Difference
   * - nfet_g5v0d10v5
     - 11.60
     - 5.80
     - 5.76
     - -0.7 %
   * - pfet_g5v0d10v5
     - 16.97
     - 8.49
     - 8.72
     - +2.8 %

The fit must agree with the hand value within 10 %, about four standard
errors. Half or twice the hand value misses that bound, and so does the slope
of one device taken as the A_VT of a pair. When you size an input pair or a
latch, use A_VT, not ``sw_mm_vth0``.

Current factor
~~~~~~~~~~~~~~

The kit draws no current-factor mismatch for these devices. Its u0 and tox
draws are commented out, and Kiesa checks that the threshold is the only
draw of each device. beta still spreads, by the apparent A_beta above,
because the model's mobility falls as Vt rises. In every size dbeta/beta
follows dVt with a correlation above 0.9999, at -0.09 to -0.11 per V for the
nfet and -0.23 to -0.29 per V for the pfet.

The rest is 0.00037 %um for the nfet and 0.00018 %um for the pfet, below a
three-hundredth of the apparent A_beta. The check holds it at 0.01 %um or
less. A current-factor draw of that size would still show, since the fit
returns a coefficient within about 2.5 % of itself. At 1 V of overdrive it would add (Vov/2) A_beta =
0.05 mV um of offset, under 0.5 % of the A_VT of the nfet.

A Monte Carlo of the comparator with the kit's models therefore holds no
offset from an independent current-factor mismatch, the term that grows
with the overdrive of the input pair in silicon.

Guard-ring check
----------------

Every transistor of the comparator sits inside a closed ring of tap of its
own type. Each NMOS, or each group of NMOS devices, has a ring of p-tap, and
each PMOS or group of PMOS devices has a ring of n-tap in its n-well. Kiesa's
guard-ring check reads the GDS of a cell and fails it when any transistor
lacks such a ring.

The check flattens the cell and reads the SKY130 drawing layers below, whose
numbers match the kit's KLayout layer properties and the GDS output of
Magic's tech file.

.. list-table::
   :header-rows: 1

   * - Layer
     - GDS layer and datatype
     - Use
   * - diff
     - 65/20
     - diffusion of a transistor
   * - poly
     - 66/20
     - gate where it crosses diff
   * - tap
     - 65/44
     - ring
   * - psdm
     - 94/20
     - marks p-tap
   * - nsdm
     - 93/44
     - marks n-tap
   * - nwell
     - 64/20
     - tells PMOS from NMOS
   * - li
     - 67/20
     - covers the ring
   * - licon
     - 66/44
     - joins the ring to li

Each polygon of poly over diff is the gate of one transistor. A gate that
lies wholly in n-well is a PMOS and a gate wholly outside n-well is an NMOS.
P-tap is tap under psdm outside n-well, and n-tap is tap under nsdm inside
n-well. Tap of any other kind belongs to neither.

A ring is closed when the gate lies in a hole of the merged tap of the right
type. Any break opens it, down to one 5 nm grid step, and so does a join
where two parts of the ring touch only at a corner. A closed ring must also
be contacted all the way round, so that it ties the body along its whole
length. li must form a closed loop over the ring, and licon between li and
the ring must run along all of it, so that no point of the ring lies more
than 1 um from a licon along x and along y. A ring that you paint in Magic
with ``mvpsc`` or ``mvnsc`` all the way round meets this, since Magic fills
the contact with licon at a 0.34 um pitch.

Running the check
~~~~~~~~~~~~~~~~~

You run the check on one cell with

.. code-block:: console

   kiesa check guard-ring CELL [--gds PATH]

It reads ``build/gds/CELL.gds`` unless you give ``--gds``. It prints one
line for each transistor with its number, its type, the corners of its gate
in um, PASS or FAIL and the reason, and a last line with the verdict of the
cell. Transistors are numbered from the bottom of the cell up and from left
to right, so the order in which they were drawn does not matter.

.. list-table::
   :header-rows: 1

   * - Exit status
     - Last line
     - Meaning
   * - 0
     - PASS
     - every transistor is enclosed
   * - 1
     - FAIL
     - at least one transistor is not enclosed
   * - 2
     - NOT CHECKED
     - the GDS is missing, is not a GDS file or cannot be read, the cell is
       not in it, or the cell holds no transistor. The reason goes to
       standard error

A cell with no transistor is not a pass, because the check had nothing to
check.

The verdicts below are those of an NMOS. For a PMOS they read n-tap for p-tap
and the reverse.

.. list-table::
   :header-rows: 1

   * - Verdict
     - Result
     - Meaning
   * - enclosed by a contacted p-tap ring
     - PASS
     - the ring is closed, under li all the way round and contacted
   * - inside an n-tap ring, not a p-tap ring
     - FAIL
     - the ring is of the wrong type
   * - inside a ring of tap that is not all p-tap
     - FAIL
     - the ring mixes types or holds tap without its implant
   * - its p-tap ring is open where two of its parts touch only at a corner
     - FAIL
     - the ring closes only through a point
   * - its p-tap ring has a gap of N nm
     - FAIL
     - the widest gap of the ring, measured up to 2 um
   * - no p-tap ring, and the p-tap of the cell does not enclose it
     - FAIL
     - the cell has p-tap, such as a body strip, but no ring of it around
       the gate
   * - no p-tap ring, and the cell has no p-tap
     - FAIL
     - the cell has no p-tap at all
   * - its p-tap ring has no li over it
     - FAIL
     - the ring is bare tap
   * - the li over its p-tap ring has a gap of N nm
     - FAIL
     - the li loop is open
   * - li covers its p-tap ring only in part
     - FAIL
     - the li loop is open by more than the measured range
   * - its p-tap ring has no licon
     - FAIL
     - li lies over the ring but does not touch it
   * - its p-tap ring lies more than 1 um from a licon at X Y um
     - FAIL
     - a stretch of the ring, centred at X Y, has no contact near it
   * - its gate crosses the n-well edge, so its type is undecided
     - FAIL
     - the gate is partly in n-well

The switch ``sw_nfet_finger_r400`` has a body tap strip below its fingers but
no ring, so the check fails it.

.. code-block:: console

   $ kiesa check guard-ring sw_nfet_finger_r400
   guard ring of sw_nfet_finger_r400 in build/gds/sw_nfet_finger_r400.gds
     1  NMOS       gate 0.285 0.000 0.785 5.450 um  FAIL  no p-tap ring, and the p-tap of the cell does not enclose it
     2  NMOS       gate 1.065 0.000 1.565 5.450 um  FAIL  no p-tap ring, and the p-tap of the cell does not enclose it
   guard ring of sw_nfet_finger_r400: FAIL, 2 of 2 transistors not enclosed

CI runs the check on ``sar10_comp`` and on every later cell that holds it.

What the check does not cover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

- the widths, spacings and enclosures of the ring, which are DRC rules
- the net that a ring is wired to, and whether that net is VSS or VDD
- the distance from a transistor to its ring
- the oxide of a transistor, since it reads no hvi
- anything other than the drawing layers in the table, such as pin and label
  layers
