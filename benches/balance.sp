balance bench: total top-plate capacitance of each side of the extracted converter
* The converter holds, as between two decisions: SAMPLE and LATCH low and
* every group pin low, so that each bottom plate sits at VSS behind its
* driver, with both inputs at VDD/2. A source sets each top plate to VDD/2
* and carries a 1 V AC signal at 1 MHz. Its current over 2 pi f is the whole
* capacitance of the top plate: the array and its parasitic, the routing,
* the sampling switch and the comparator input, each at its operating point.
* The other top plate is held by a source with no AC signal, so the coupling
* between the two top plates counts on both sides. The bench prints both
* totals and their difference.

Vdd vdd 0 {vdd}
Vinp inp 0 {vdd/2}
Vinn inn 0 {vdd/2}
Xdut vdd 0 inp inn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 outp outn sar10
Coutp outp 0 5f
Coutn outn 0 5f

* Top plates through the instance's inner nodes
Vtopp xdut.topp 0 dc {vdd/2} ac 1
Vtopn xdut.topn 0 dc {vdd/2}

.control
set numdgt=10
ac lin 1 1meg 1meg
let top_p_ff = -imag(i(vtopp)) / (2 * pi * 1e6) * 1e15
alter vtopp ac = 0
alter vtopn ac = 1
ac lin 1 1meg 1meg
let top_n_ff = -imag(i(vtopn)) / (2 * pi * 1e6) * 1e15
let side_difference_ff = abs(ac1.top_p_ff - top_n_ff)
print ac1.top_p_ff
print top_n_ff
print side_difference_ff
.endc
.end
