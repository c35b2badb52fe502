linearity bench: group weights of the array sar10_cdac and thresholds of the comparator sar10_comp
* The run holds one mismatch sample of both cells. It first measures the
* array's group weights in one transient, then the comparator's threshold at
* the decision common modes in one transient each, as benches/offset.sp does.
* benches/linearity.py converts with both, so each decision of the loop sees
* this sample's own comparator offset. A search that fails or leaves its
* range fails the run.
*
* Group weights. The top plates are held at 0 V until 3 ns, then float. From
* 5 ns on, one bottom plate a time steps from 0 to vdd, every 5 ns: groups 8
* to 0 of the P side, then 8 to 0 of the N side. Both top plates and every
* bottom plate are written to linearity_plates.txt. The weight of a group is
* the step of its top plate over the step of its bottom plate.
*
* Once open, each reset switch leaves 1e12 ohm from its top plate to ground,
* the only DC path that the floating plate has. At 3.6 V on the 2 pF of a side
* it drains 3.6 pA, which moves the plate by 9 nV in one 5 ns step and by
* 0.2 uV over the whole run, against an LSB of 4.9 mV at 2.5 V: below 1e-4 LSB.
* The switches are closed at the operating point, so no node floats there and
* the deck needs no .options.
*
* Comparator thresholds. The input common mode of decision k is
* VDD (1 - 2^-k). Decisions 5 to 9 lie within 3 % of VDD of decision 10, so
* the deck searches decisions 1 to 4 and 10 and writes offset_{k}.txt for
* each. The comparator's inputs are its own and not the top plates, so each
* part of the run measures one cell. The servo, its schedule and its
* windows are those of benches/offset.sp, whose header explains them: LATCH
* at 16 MHz with one warm-up decision from 2 ns, then 12 decisions of a
* binary search over +/-64 mV that ends on a 31 uV step and starts 8 uV off
* zero, and servo nodes that settle with a time constant of 100 ps. The
* array's transient runs at the share of decision 1 and nothing reads the
* comparator there.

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

* Comparator schedule, as in benches/offset.sp
.param share=0.5
.param first=64.5n period=62.5n step0=32m

* Supply and clock of the comparator
Vdd vdd 0 {vdd}
Vlatch latch 0 pulse(0 {vdd} {first-period} 100p 100p {period/2-100p} {period})

* Servo windows, late in the high phase and in the low phase
Vdecide decide 0 pulse(0 1 {first+period/2-2n} 10p 10p 990p {period})
Vcopy copy 0 pulse(0 1 {first+period-10n} 10p 10p 990p {period})

* Servo: next input, then the input held through the next decision
Cnext next 0 1
Bnext 0 next I = v(decide) * (v(servo) + {step0} * pow(0.5, floor((time - {first}) / {period})) * tanh(100 * (v(outn) - v(outp)) / {vdd}) - v(next)) / 100p
Cservo servo 0 1
Bservo 0 servo I = v(copy) * (v(next) - v(servo)) / 100p

* Differential input about the decision's common mode
Binp inp 0 V = {share*vdd} + v(servo) / 2
Binn inn 0 V = {share*vdd} - v(servo) / 2

* Comparator
Xcomp vdd 0 inp inn latch outp outn sar10_comp

* Output load of a logic input on each side
Coutp outp 0 5f
Coutn outn 0 5f

.ic v(servo)=8u v(next)=8u
.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* Array
tran 1n 95n
wrdata linearity_plates.txt v(topp) v(topn) v(dp8) v(dp7) v(dp6) v(dp5) v(dp4) v(dp3) v(dp2) v(dp1) v(dp0) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)

* Comparator, one search a decision
foreach decision 1 2 3 4 10
  if $decision = 1
    alterparam share=0.5
  end
  if $decision = 2
    alterparam share=0.75
  end
  if $decision = 3
    alterparam share=0.875
  end
  if $decision = 4
    alterparam share=0.9375
  end
  if $decision = 10
    alterparam share=0.9990234375
  end
  reset
  tran 200p 785n
  wrdata offset_{$decision}.txt v(servo) v(outp) v(outn) v(latch)
end
.endc
.end
