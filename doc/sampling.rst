Sampling switch
===============

``sar10_sample`` is the bootstrapped sampling switch of the converter, one
for each side. It samples its input on the top plates of that side of the
capacitor array. It is built of 5 V thick-oxide devices, ``nfet_g5v0d10v5``
and ``pfet_g5v0d10v5``, and one MiM capacitor ``cap_mim_m3_1``. You
describe its devices in the ``[sampling]`` section of ``design/sar10.toml``,
check them against every bound with ``kiesa size design/sar10.toml``, and
write the schematic ``cells/sar10_sample.spice`` and the Magic Tcl
``layout/sar10_sample.tcl`` with ``kiesa build sampling``.

Circuit
-------

The switch is an NMOS device whose gate rides a boosted VDD above its
input while SAMPLE is high, so that its on-resistance barely changes with
the input level.

.. code-block:: text

        VDD -- charge (PMOS, gate GATE) -- BOOT ============ bootstrap capacitor
                                            |                     |
                                gate_switch (PMOS, gate CONTROL)  BOTTOM -- bottom_reset (gate SAMPLEB) -- VSS
                                            |                     |
        TOP ------ switch (gate GATE) ---- GATE ---- input (gate GATE) ---- VIN
                                            |
                           discharge_cascode (gate VDD) -- DISCHARGE -- discharge (gate SAMPLEB) -- VSS

        CONTROL: gate_pull (PMOS, BOOT to CONTROL, gate GATE), gate_enable (NMOS, CONTROL to BOTTOM, gate SAMPLE)
        SAMPLEB: clock inverter of SAMPLE

In hold, SAMPLE is low. The bottom reset holds BOTTOM at VSS, the charge
device lifts BOOT to VDD, and the cascode and its switch hold GATE at VSS,
so the bootstrap capacitor charges to VDD. The gate pull holds CONTROL at
BOOT, which keeps the gate switch off. When SAMPLE rises, the gate enable
pulls CONTROL down to BOTTOM and the gate switch joins BOOT to GATE. GATE
rises, the input device lifts BOTTOM to VIN, and the capacitor carries BOOT
and GATE to about VDD above VIN. When SAMPLE falls, the discharge path pulls
GATE back to VSS. The cascode's gate sits at VDD, so that no device of the
path sees more than 5.5 V from gate to drain while GATE rides above VDD.

The three PMOS of the boosted node sit in an n-well of their own on BOOT.
Their wells follow BOOT up to VIN + VDD, so no junction of theirs is
forward biased.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Purpose
   * - VDD, VSS
     - supply
     - the converter's supply
   * - VIN
     - analog in
     - the input of one side
   * - TOP
     - analog out
     - the top plates of that side of the array
   * - SAMPLE
     - in
     - switch on while high

.. list-table:: Devices, one kit instance each
   :header-rows: 1

   * - Device
     - Type
     - W/L (um)
     - Drain, gate, source, body
   * - switch
     - nfet
     - 2.06/0.5
     - TOP, GATE, VIN, VSS
   * - input
     - nfet
     - 1/0.5
     - BOTTOM, GATE, VIN, VSS
   * - bottom_reset
     - nfet
     - 1/0.5
     - BOTTOM, SAMPLEB, VSS, VSS
   * - charge
     - pfet
     - 1/0.5
     - VDD, GATE, BOOT, BOOT
   * - gate_switch
     - pfet
     - 0.42/1.6
     - GATE, CONTROL, BOOT, BOOT
   * - gate_pull
     - pfet
     - 0.42/2
     - CONTROL, GATE, BOOT, BOOT
   * - gate_enable
     - nfet
     - 1/0.5
     - CONTROL, SAMPLE, BOTTOM, VSS
   * - discharge_cascode
     - nfet
     - 1/0.5
     - GATE, VDD, DISCHARGE, VSS
   * - discharge
     - nfet
     - 1/0.5
     - DISCHARGE, SAMPLEB, VSS, VSS
   * - inverter_pfet, inverter_nfet
     - pfet, nfet
     - 1/0.5, 0.5/0.5
     - SAMPLEB, SAMPLE, VDD or VSS
   * - bootstrap capacitor
     - MiM
     - 15.6 x 15.6
     - BOOT (capm), BOTTOM (metal3)

Sizing
------

Kiesa sizes the switch with its own finger on-resistance model, the line
fit of ``data/device_fit.toml`` with the contacts and the via of each
terminal counted. ``kiesa fit body`` adds the threshold rise with the
source level, eta in V/V, fitted at each corner on a 5 um reference switch
with its gate VDD above its source (``data/body_fit.toml``). The fit gives
0.220 at ss 2.5 V 125 C, and its line stays within 2.04 % of the simulated
Ron over the whole input range.

The boosted gate-source voltage follows from the charge that the capacitor
C_B held at VDD. BOOT and GATE share it with the parasitic C_P of BOOT and
the load C_G of GATE, both to fixed nodes, while BOTTOM rises to VIN:

.. code-block:: text

    VGS = ((C_B + C_P) VDD - (C_P + C_G) VIN) / (C_B + C_P + C_G)
    Ron = 1 / (k' (W/L) (VGS - Vt - eta VIN)) + contacts
    tau = (Ron + 50 ohm) C_A

C_A is one side's top plate: 512 units with their wiring, the comparator's
input pair and the switch's drain. Both MiM capacitors take the density and
edge growth of the corner's capacitor corner, which at ss 2.5 V 125 C (cap
high) makes a unit a quarter larger than at nominal. The wiring of GATE
(13.13 fF) and of BOOT to fixed nodes (12.39 fF) comes from the extracted
cell, and the design file says how to read it again.

The bounds are the plan's track budget, the legal quarter-width fault, the
boosted gate edge of finding 17 at its fast and its slow end, the gate
discharge before the first LATCH edge and the bootstrap's share of the
supply-current budget. One more bound keeps the switch's effective gate
drive at VIN = VDD inside the window of the Ron fit. Without it, the search
trades the capacitor for a wide switch driven where the line fit no longer
holds. A seeded Optuna search (seed 11, 600 trials) looks for the smallest
switch, gate switch and capacitor area. ``kiesa size design/sar10.toml``
prints each bound with the searched and the drawn point:

.. list-table:: Bounds of the sampling switch
   :header-rows: 1

   * - Bound
     - Limit
     - Searched
     - Drawn
   * - track time constant at VIN = VDD, ss 2.5 V 125 C
     - at most 11 ns
     - 10.53 ns
     - 10.55 ns
   * - effective gate drive at VIN = VDD, inside the Ron fit
     - at least 1.70 V
     - 1.701 V
     - 1.701 V
   * - switch width
     - at least 1.68 um
     - 2.065 um
     - 2.06 um
   * - boosted gate edge, 10 % to 90 %, ff 3.6 V -40 C
     - at least 3 ns
     - 6.09 ns
     - 6.03 ns
   * - bootstrap turn-on, 10 % to 90 %, ss 2.5 V 125 C
     - at most 12 ns
     - 11.90 ns
     - 11.78 ns
   * - gate discharge at VIN = VDD, ss 2.5 V 125 C
     - at most 5 ns
     - 1.22 ns
     - 1.22 ns
   * - supply current of both sides at 3.3 V
     - at most 15 uA
     - 0.326 uA
     - 0.326 uA

The searched point has a 2.065 um switch, a 0.42/1.615 um gate switch and a
15.585 um capacitor. The drawn point rounds these to 2.06 um, 0.42/1.6 um
and 15.6 um. Its boosted VGS at VIN = VDD is 2.251 V at ss 2.5 V 125 C, and
the track bench sees the boosted gate 2.24 V above the input there. The
equation for the gate edge is a saturation-current estimate. At ff 3.6 V
-40 C it gives 6.03 ns where the track bench measures 3.41 ns, so the
gate switch is drawn longer than the bound alone would need.

Layout
------

The layout is one row of units, each in its own tap ring. The PMOS of the
clock inverter sits in an n-well on VDD at the left, every NMOS follows in
a p-tap ring of its own, and the three PMOS of the boosted node sit in an
n-well on BOOT at the right. Eleven metal3 tracks run above the row, BOOT
and BOTTOM on top. The capacitor sits above the tracks, and its bottom
plate joins the BOTTOM track in plain metal3. Magic accepts metal3 within
1.34 um of a MiM (capm.11) only where it is the plain metal3 that
surrounds it, so every via2 and via3 keeps that distance from the
capacitor, BOTTOM's own included.

Benches
-------

All benches run on the extracted cells.

Track bench
~~~~~~~~~~~

``benches/track.sp`` drives both sampling switches, the extracted array
and the comparator. Each side swings from 1 % to 99 % of VDD through
50 ohm. The input steps from minus to plus full scale in hold with a 5 ns
edge. SAMPLE then rises for 156.25 ns and falls in the middle of cycle 3,
and LATCH first rises half a cycle later. The bench reads the held
differential sample as LATCH first crosses half of VDD and prints its
distance from the source voltage at the sampling edge as ``error_lsb`` for
the track_error row. The reading falls after the first decision's kickback
has begun, so the error holds the settling but only part of the switches'
charge injection and feedthrough. The bench also prints:

- ``tau_ns``, the time constant of the differential settling from 20 mV to
  2 mV of remainder;
- ``gate_edge_ns``, the 10 % to 90 % edge of the boosted gate of the side
  that ends high;
- ``discharge_ns``, the time from the sampling edge until that gate is
  0.3 V above its input;
- ``kickback_lsb``, the change that the first decision leaves on the held
  sample once the comparator has reset, measured from the instant of
  ``error_lsb``. It leaves out the part of the kickback before that
  instant.

A switch too slow to settle to 2 mV prints no time constant, and its error
still counts.

Delay bench
~~~~~~~~~~~

``benches/delay.sp`` repeats the track bench with the first LATCH edge at
delays from 31.25 ns down to 10 ns before the sampling edge. It reads the
held sample at the end of that decision's low phase and prints its shift
from the reading at the nominal delay. The shift is what an early LATCH
adds to the track error, because the comparator's kickback then reaches a
switch that still conducts. No row uses the bench, so sign-off does not
run it. You run it with ``signoff sim signoff/sar10.toml delay --corner
ss_2v5_125c``.

Device-voltage bench
~~~~~~~~~~~~~~~~~~~~

``benches/soa.py`` runs one transient of both switches, each into a
capacitor of one side's top plate at the corner's capacitor corner. Each
input first sits at a rail through track and hold. It then changes by full
scale in hold, so that track starts with TOP at the other rail, and finally
steps by full scale in the middle of track. Both input edges take 5 ns, the
fastest full-scale edge of the datasheet. ``kiesa check soa`` then takes the
largest |Vgs|, |Vgd| and |Vds| of every device and fails any above 5.5 V,
5.5 V and 10.5 V. The bench prints the three worst figures and
``soa_pass`` for the project's row device_voltages.

Results
-------

Every figure below comes from the extracted cells. The track and
device-voltage figures at all seven corners come from one run outside CI,
``signoff run --only spec -v`` on a configuration that adds four crossing
corners to the three of the specification and holds the track and soa
benches: ss 2.5 V -40 C and ff 2.5 V 125 C with their own passives, and ss
2.5 V 125 C with low and ff 3.6 V -40 C with high passives, named with
``_low`` and ``_high``. The rows of the specification at its three corners
also appear in ``reports/sar10.txt`` (``signoff run signoff/sar10.toml -v``).

Sign-off of the cell is clean in DRC (Magic and KLayout) and LVS (12
devices, 5 ports).

.. list-table:: Track bench
   :header-rows: 1

   * - Corner
     - error_lsb
     - tau_ns
     - gate_edge_ns
     - discharge_ns
     - kickback_lsb
   * - ss_2v5_125c
     - 0.037
     - 9.89
     - 10.39
     - 0.86
     - 0.28
   * - tt_3v3_27c
     - 0.066
     - 3.65
     - 5.16
     - 0.47
     - 0.27
   * - ff_3v6_m40c
     - 0.103
     - 2.12
     - 3.41
     - 0.35
     - 0.27
   * - ss_2v5_m40c
     - 0.037
     - 5.13
     - 7.51
     - 0.68
     - 0.26
   * - ff_2v5_125c
     - 0.074
     - 5.38
     - 8.10
     - 0.65
     - 0.45
   * - ss_2v5_125c_low
     - 0.066
     - 6.49
     - 10.49
     - 0.85
     - 0.44
   * - ff_3v6_m40c_high
     - 0.072
     - 3.26
     - 3.38
     - 0.36
     - 0.17

The track error meets its 0.25 LSB row everywhere. At ss 2.5 V 125 C the
bench fits 9.89 ns where Kiesa's equation gives 10.55 ns for the side at
VIN = VDD. The boosted gate edge stays above 3 ns at ff 3.6 V -40 C and its
crossing. The kickback that the first decision leaves on the sample is the
comparator's, measured from the instant LATCH first crosses half of VDD,
and the pending row ``kiesa:comparator_kickback_residual``
holds it until the carry bench shows what the later decisions see.

In the fft bench's crossing runs the boost of one side fails in single
conversions. In one conversion at tt with high passives the N side's gate
rises only 1.4 V to 1.7 V above its input through the track, and the side
holds its input about 3.7 ns late (converter guide, Crossings). The case
stands as ``kiesa:fft_held_sample_outliers`` in ``signoff/pending``.

.. list-table:: Device-voltage bench, largest magnitudes in V
   :header-rows: 1

   * - Corner
     - Vgs
     - Vgd
     - Vds
   * - ff_3v6_m40c
     - 4.09
     - 4.97
     - 4.98
   * - ff_3v6_m40c_high
     - 4.13
     - 5.25
     - 5.05
   * - tt_3v3_27c
     - 3.74
     - 4.67
     - 4.67
   * - ss_2v5_125c
     - 2.96
     - 3.77
     - 3.69
   * - ss_2v5_m40c
     - 3.06
     - 3.57
     - 3.77
   * - ff_2v5_125c
     - 2.88
     - 3.61
     - 3.55
   * - ss_2v5_125c_low
     - 2.96
     - 3.62
     - 3.64

The largest gate-drain voltage is the switch's own, when track starts after
a full-scale change: the gate rises to VIN + VDD while TOP still sits at
the other rail. The crossing ff_3v6_m40c_high comes closest to the limit,
at 5.25 V against 5.5 V. The device-voltage bench of the corner-named
crossings loads each side with the nominal top plate, since the
specification table gives no capacitor corner for them.

Timing
~~~~~~

The delay bench at ss 2.5 V 125 C (``signoff sim signoff/sar10.toml delay
--corner ss_2v5_125c``) gives these shifts of the held sample:

.. list-table:: Shift of the held sample against the delay from SAMPLE low to LATCH high
   :header-rows: 1

   * - Delay (ns)
     - Shift (LSB)
   * - 2
     - 0.0006
   * - 1
     - 0.0018
   * - 0.5
     - 0.0076
   * - 0
     - 0.0066
   * - -2
     - 0.031
   * - -5
     - 0.163
   * - -10
     - 0.655

With the track error of 0.037 LSB there, the row still holds at -5 ns and
fails at -10 ns. The first decision integrates for several nanoseconds
before its kickback grows, which is why a LATCH edge at the sampling edge
costs almost nothing. The datasheet states a smallest delay of 0 ns, LATCH
rising no earlier than SAMPLE falls, which leaves 5 ns of the measured
margin. The converter's timing puts the edge 31.25 ns after SAMPLE falls.

The fastest full-scale input edge that the datasheet allows during track
is 5 ns, the edge of the device-voltage bench.

Faults
------

.. list-table::
   :header-rows: 1

   * - Fault
     - Planted as
     - Caught by
   * - ``sampling_switch_quarter_width``
     - patch to ``design/sar10.toml`` that draws the switch 0.515 um wide,
       then ``make all``
     - spec:track_error, 13.45 LSB at ss 2.5 V 125 C
   * - ``sampling_cascode_missing``
     - patch to ``kiesa/sampling.py`` that drives the cascode's gate from
       SAMPLEB, then ``make all``
     - spec:device_voltages, 7.07 V from gate to drain at ff 3.6 V -40 C

The figures of the faults come from ``signoff sim signoff/sar10.toml track``
and ``soa`` on a patched copy of the project. At tt and ff the quarter-width
switch still settles (0.033 and 0.016 LSB), so only the slow corner catches
it.

How the design got here
-----------------------

.. list-table::
   :header-rows: 1

   * - Step
     - What was seen
     - Change
   * - first drawn point
     - The boosted gate reached only 0.9 V. The gate pull (0.42/0.5 um)
       fought the gate enable long enough to drain the capacitor into
       BOTTOM.
     - gate pull drawn 0.42/2 um
   * - boost model
     - The track bench fitted about 15 ns at ss 2.5 V 125 C, well above
       the equation. The charge sharing left out BOOT's parasitic and the
       loss that grows with VIN, and the array took its nominal MiM density
       at the cap-high corner.
     - VGS equation with C_P and VIN, capacitor corners, gate-drive bound
   * - capacitor clearance
     - Magic flagged capm.11 at a via2 of BOTTOM's own track.
     - capacitor raised above BOTTOM's vias
   * - drawn point
     - The equation and the bench agree within 7 %.
     - none
