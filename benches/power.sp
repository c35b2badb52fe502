power bench: mean VDD current of the extracted converter over a stream of conversions
* The SAR logic runs in d_cosim through the bridges of benches/sar_logic.spice
* and converts a differential sine of one cycle over the record, at 90 % of
* VDD on each side. The mean VDD current is taken from the first SAMPLE edge of the
* first conversion to that of the conversion after the last, so that every
* conversion counts once. The logic's own supply is the bridges', not VDD.
* Each side is driven through 50 ohm.
*
* The CI form converts 2 samples, against the plan's 16, since one
* extracted conversion takes about 15 s of one core and CI holds 45 minutes
* on 2 cores. The parameter conversions sets the record, so the full form
* runs this deck with conversions=16.

.param conversions=2
.param period=1u
.param record={conversions*period}
.param start=250n
.csparam stop={start+record+300n}
.csparam last_edge={conversions+1}

* Supply, clock and reset
Vdd vdd 0 {vdd}
Vclock clock 0 pulse(0 {vdd} 0 100p 100p 31.15n 62.5n)
Vreset reset 0 pwl(0 {vdd} 200n {vdd} 200.1n 0)

* Differential input
Vinp inp_source 0 sin({vdd/2} {0.45*vdd} {1/record} {start})
Vinn inn_source 0 sin({vdd/2} {-0.45*vdd} {1/record} {start})
Rinp inp_source inp 50
Rinn inn_source inn 50

* Logic and converter
.include $ROOT/benches/sar_logic.spice
Xlogic clock reset outp outn sample latch dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid
+ sar_logic vdd={vdd} library="$ROOT/build/rtl/sar_logic.so"
Xdut vdd 0 inp inn sample latch dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 outp outn sar10
Coutp outp 0 5f
Coutn outn 0 5f

.options klu
.control
set numdgt=10
tran 4n $&stop
meas tran supply find v(vdd) at=1n
let half_supply = supply / 2
meas tran first when v(sample)=half_supply rise=1
meas tran last when v(sample)=half_supply rise=$&last_edge
meas tran charge integ i(vdd) from=$&first to=$&last
let avdd_current_ua = -charge / (last - first) * 1e6
print avdd_current_ua

* Codes, for the datasheet
let code = (v(c9)*512 + v(c8)*256 + v(c7)*128 + v(c6)*64 + v(c5)*32 + v(c4)*16 + v(c3)*8 + v(c2)*4 + v(c1)*2 + v(c0)) / supply
meas tran code_1 find code when v(valid)=half_supply fall=1
meas tran code_2 find code when v(valid)=half_supply fall=2
.endc
.end
