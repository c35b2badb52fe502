track bench: full-scale differential step through both sampling switches into the extracted array
* Both sides track from 0 to 100 ns, so that the top plates start from the
* old sample. In hold the input steps from minus to plus full scale with a
* 5 ns edge. SAMPLE then rises at 150 ns and falls 156.25 ns later, in the
* middle of cycle 3, and LATCH first rises half a cycle after that. The
* held differential sample is read as LATCH first crosses half of VDD and
* compared with the source voltage at the SAMPLE edge. The first decision's
* kickback has begun by then, so the error holds the settling but only part
* of the switches' charge injection and feedthrough. The change that the
* first decision leaves on the held sample after its reset, from that same
* instant, is printed beside it. Each side swings from 1 % to 99 % of VDD,
* the full scale of about 0.98 VDD. The bottom plates stay at VSS, as they
* do for the first decision.

.param low=0.01 high=0.99 edge=5n
.param track_start=150n track=156.25n period=62.5n

* Supply and input, each side through 50 ohm
Vdd vdd 0 {vdd}
Vinp inp_source 0 pwl(0 {low*vdd} 110n {low*vdd} {110n+edge} {high*vdd})
Vinn inn_source 0 pwl(0 {high*vdd} 110n {high*vdd} {110n+edge} {low*vdd})
Rinp inp_source inp 50
Rinn inn_source inn 50

* SAMPLE: track, hold with the step, track again up to the sampling edge
Vsample sample 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 {track_start} 0 {track_start+0.1n} {vdd}
+ {track_start+track} {vdd} {track_start+track+0.1n} 0)

* LATCH half a cycle after the sampling edge, high for half a cycle
Vlatch latch 0 pulse(0 {vdd} {track_start+track+period/2} 100p 100p {period/2-100p} {period})

* Sampling switches, array with its bottom plates at VSS, comparator
Xsp vdd 0 inp topp sample sar10_sample
Xsn vdd 0 inn topn sample sar10_sample
Xcdac topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sar10_cdac
Xcomp vdd 0 topp topn latch outp outn sar10_comp
Coutp outp 0 5f
Coutn outn 0 5f

.control
set numdgt=10
tran 50p 400n
let input = v(inp_source) - v(inn_source)
let held = v(topp) - v(topn)
meas tran supply find v(vdd) at=1n
let lsb = supply / 512
let half_supply = supply / 2

* Held sample as the first LATCH edge crosses half of VDD, against the input at the sampling edge
meas tran sampling_time when v(sample)=half_supply fall=2
meas tran latch_time when v(latch)=half_supply rise=1
meas tran input_at_edge find input at=sampling_time
meas tran held_before_decision find held at=latch_time
let error = abs(held_before_decision - input_at_edge) / lsb
echo error_lsb = $&error

* Change of the held sample that the first decision leaves after its reset
meas tran held_after_decision find held at=399n
let kickback = abs(held_after_decision - held_before_decision) / lsb
echo kickback_lsb = $&kickback

* Time constant of the differential settling, from 20 mV to 2 mV of remainder.
* A switch too slow to reach 2 mV before the sampling edge prints no time
* constant, and its error above stands.
let remainder = input - held
let remainder_20mv = -1
let remainder_2mv = -1
meas tran remainder_20mv when remainder=0.02 fall=1 td=150n
meas tran remainder_2mv when remainder=0.002 fall=1 td=150n
if remainder_2mv > 0
  let tau = (remainder_2mv - remainder_20mv) / ln(10) * 1e9
  echo tau_ns = $&tau
end

* Boosted gate of the side that ends high, 10 % to 90 % of its boost
meas tran gate_boosted find v(xsp.gate) at=300n
meas tran gate_rise trig v(xsp.gate) val=0.1*gate_boosted td=150n rise=1 targ v(xsp.gate) val=0.9*gate_boosted td=150n rise=1
let edge_ns = gate_rise * 1e9
echo gate_edge_ns = $&edge_ns

* Discharge of that gate to 0.3 V above its input, from the sampling edge
let overdrive = v(xsp.gate) - v(inp)
meas tran gate_off when overdrive=0.3 fall=last
let discharge_ns = (gate_off - sampling_time) * 1e9
echo discharge_ns = $&discharge_ns
.endc
.end
