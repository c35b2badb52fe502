linearity bench: group weights of the capacitor array sar10_cdac
* The top plates are held at 0 V until 3 ns, then float. From 5 ns on, one
* bottom plate a time steps from 0 to vdd, every 5 ns: groups 8 to 0 of the
* P side, then 8 to 0 of the N side. Both top plates and every bottom plate
* are written to linearity_plates.txt; benches/linearity.py takes each
* group's weight as the step of its top plate over the step of its bottom plate.
*
* Once open, each reset switch leaves 1e12 ohm from its top plate to ground,
* the only DC path that the floating plate has. At 3.6 V on the 2 pF of a side
* it drains 3.6 pA, which moves the plate by 9 nV in one 5 ns step and by
* 0.2 uV over the whole run, against an LSB of 4.9 mV at 2.5 V: below 1e-4 LSB.
* The switches are closed at the operating point, so no node floats there and
* the deck needs no .options.

* Reset of the top plates
Vreset reset 0 pwl(0 {vdd} 3n {vdd} 3.01n 0)
Sresetp TOPP 0 reset 0 topreset
Sresetn TOPN 0 reset 0 topreset
.model topreset sw vt={vdd/2} vh=0 ron=1 roff=1e12

* Bottom plates, one step every 5 ns with 10 ps edges
VDP8 DP8 0 pulse(0 {vdd} 5n 10p 10p 1 2)
VDP7 DP7 0 pulse(0 {vdd} 10n 10p 10p 1 2)
VDP6 DP6 0 pulse(0 {vdd} 15n 10p 10p 1 2)
VDP5 DP5 0 pulse(0 {vdd} 20n 10p 10p 1 2)
VDP4 DP4 0 pulse(0 {vdd} 25n 10p 10p 1 2)
VDP3 DP3 0 pulse(0 {vdd} 30n 10p 10p 1 2)
VDP2 DP2 0 pulse(0 {vdd} 35n 10p 10p 1 2)
VDP1 DP1 0 pulse(0 {vdd} 40n 10p 10p 1 2)
VDP0 DP0 0 pulse(0 {vdd} 45n 10p 10p 1 2)
VDN8 DN8 0 pulse(0 {vdd} 50n 10p 10p 1 2)
VDN7 DN7 0 pulse(0 {vdd} 55n 10p 10p 1 2)
VDN6 DN6 0 pulse(0 {vdd} 60n 10p 10p 1 2)
VDN5 DN5 0 pulse(0 {vdd} 65n 10p 10p 1 2)
VDN4 DN4 0 pulse(0 {vdd} 70n 10p 10p 1 2)
VDN3 DN3 0 pulse(0 {vdd} 75n 10p 10p 1 2)
VDN2 DN2 0 pulse(0 {vdd} 80n 10p 10p 1 2)
VDN1 DN1 0 pulse(0 {vdd} 85n 10p 10p 1 2)
VDN0 DN0 0 pulse(0 {vdd} 90n 10p 10p 1 2)

* Array
Xdac TOPP TOPN DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 0 sar10_cdac

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 1n 95n
wrdata linearity_plates.txt v(topp) v(topn) v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
.endc
.end
