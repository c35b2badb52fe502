delay bench: the track bench with the first LATCH edge moved closer to the sampling edge
* The stimulus is that of the track bench. The deck repeats the transient
* with the first LATCH edge at each delay after the sampling edge and reads
* the held differential sample at the end of that decision's low phase. The
* shift of that reading from the one at the nominal half cycle, printed as
* shift_2ns_lsb and so on, is what an early LATCH adds to the track error,
* since the comparator's kickback then reaches a switch that still conducts.
* A negative delay lets LATCH rise before the sampling edge. The smallest delay is the shortest
* whose shift, added to the track error, stays within 0.25 LSB.

.param low=0.01 high=0.99 edge=5n
.param track_start=150n track=156.25n period=62.5n delay=31.25n

* Supply and input, each side through 50 ohm
Vdd vdd 0 {vdd}
Vinp inp_source 0 pwl(0 {low*vdd} 110n {low*vdd} {110n+edge} {high*vdd})
Vinn inn_source 0 pwl(0 {high*vdd} 110n {high*vdd} {110n+edge} {low*vdd})
Rinp inp_source inp 50
Rinn inn_source inn 50

* SAMPLE: track, hold with the step, track again up to the sampling edge
Vsample sample 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 {track_start} 0 {track_start+0.1n} {vdd}
+ {track_start+track} {vdd} {track_start+track+0.1n} 0)

* LATCH a delay after the sampling edge, high for half a cycle
Vlatch latch 0 pulse(0 {vdd} {track_start+track+delay} 100p 100p {period/2-100p} {period})

* Sampling switches, array with its bottom plates at VSS, comparator
Xsp vdd 0 inp topp sample sar10_sample
Xsn vdd 0 inn topn sample sar10_sample
Xcdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar10_cdac
Xcomp vdd 0 topp topn latch outp outn sar10_comp
Coutp outp 0 5f
Coutn outn 0 5f

.control
set numdgt=10
* LATCH 31.25 ns after the sampling edge
alterparam delay = 31.25n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
set nominal = "$&held_after"

* LATCH 2 ns after the sampling edge
alterparam delay = 2n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
let shift = abs(held_after - $nominal) / (supply / 512)
echo shift_2ns_lsb = $&shift

* LATCH 1 ns after the sampling edge
alterparam delay = 1n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
let shift = abs(held_after - $nominal) / (supply / 512)
echo shift_1ns_lsb = $&shift

* LATCH 0.5 ns after the sampling edge
alterparam delay = 0.5n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
let shift = abs(held_after - $nominal) / (supply / 512)
echo shift_500ps_lsb = $&shift

* LATCH 0 ns after the sampling edge
alterparam delay = 0n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
let shift = abs(held_after - $nominal) / (supply / 512)
echo shift_0ns_lsb = $&shift

* LATCH -2 ns after the sampling edge
alterparam delay = -2n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
let shift = abs(held_after - $nominal) / (supply / 512)
echo shift_minus2ns_lsb = $&shift

* LATCH -5 ns after the sampling edge
alterparam delay = -5n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
let shift = abs(held_after - $nominal) / (supply / 512)
echo shift_minus5ns_lsb = $&shift

* LATCH -10 ns after the sampling edge
alterparam delay = -10n
reset
tran 50p 420n
meas tran supply find v(vdd) at=1n
meas tran latch_time when v(latch)=1 rise=1
let reading_time = latch_time + 61.5e-9
let held = v(topp) - v(topn)
meas tran held_after find held at=reading_time
let shift = abs(held_after - $nominal) / (supply / 512)
echo shift_minus10ns_lsb = $&shift

.endc
.end
