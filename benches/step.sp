step bench: top plate of the extracted converter after an MSB step through the bridges and drivers
* The bootstrap capacitors charge for 100 ns, and then both sides track
* VDD/2 for 156.25 ns until SAMPLE falls, as at the end of a conversion's
* track window. At 300 ns a clock edge reaches the pin DP8
* through the input and output bridges of benches/sar_logic.spice, so the
* pin moves as it does after a decision, and the input inverter, the MSB
* driver and the drawn wiring raise the P side's MSB group. The differential
* top plate 25 ns after DP8 crosses VDD/2 is compared with its settled value
* 40 ns after that crossing, 13 of the drivers' 3 ns time constants, when
* every bottom plate lies within 0.2 mV of its rail. The step of the differential top plate is 256 LSB of the
* measured weights, so the LSB is that step over 256.
*
* With LATCH held low the comparator's tail node keeps charging through the
* input pair after the step, and the top plate creeps on once the bottom
* plates have settled, by about 0.2 LSB over the next 360 ns. That creep is
* the comparator's, not the array's, so the bench prints it as drift_lsb
* beside the settling and does not count it.

.param edge_time=300n

Vdd vdd 0 {vdd}
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Vsample sample 0 pwl(0 0 100n 0 100.1n {vdd} 256.25n {vdd} 256.35n 0)
Vclock clock 0 pwl(0 0 {edge_time} 0 {edge_time+0.1n} {vdd})

* MSB pin through the bridges, every other pin low
.include $ROOT/benches/sar_logic.spice
Xbridge clock dp8 bridge_path vdd={vdd}
Xdut vdd 0 inp inn sample 0 dp8 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 outp outn sar10
Coutp outp 0 5f
Coutn outn 0 5f

.options klu
.control
set numdgt=10
tran 0.5n 750n
meas tran supply find v(vdd) at=1n
let half_supply = supply / 2
let held = v(xdut.topp) - v(xdut.topn)
meas tran pin_time when v(dp8)=half_supply rise=1
meas tran before find held at=290n
let read_time = pin_time + 25n
meas tran early find held at=$&read_time
let settled_time = pin_time + 40n
meas tran settled find held at=$&settled_time
let late_time = pin_time + 400n
meas tran late find held at=$&late_time
let lsb = abs(settled - before) / 256
let msb_settling_lsb = abs(early - settled) / lsb
print msb_settling_lsb
let drift_lsb = abs(late - settled) / lsb
print drift_lsb
let step_lsb = (settled - before) / (supply / 512)
print step_lsb
.endc
.end
