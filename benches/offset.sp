offset bench: threshold of the comparator sar10_comp at the decision common modes
* The input common mode of decision k is VDD (1 - 2^-k). Decisions 5 to 9 lie
* within 3 % of VDD of decision 10, so the deck measures decisions 1 to 4 and
* 10, one transient each. The run keeps its sample's mismatch across
* alterparam and reset.
*
* LATCH runs at the converter's clock of 16 MHz, high for 31.25 ns of each
* 62.5 ns, and the comparator decides in the high phase. The first LATCH
* period, from 2 ns, is a warm-up decision that the servo ignores. It brings
* TAIL from its operating point with LATCH low, where it sits higher than in
* a clocked comparator, to the level that each later decision starts from. A servo finds each
* threshold in one transient. Late in the high phase, a 1 ns window sets the
* node next to the servo input moved against the decision by a step that
* starts at 32 mV and halves each time. A second window in the low phase
* copies next to the servo input. Both windows settle their node with a time
* constant of 100 ps, half the largest time step, where the trapezoidal rule
* damps the node instead of ringing about its target. Each step is then exact
* however the simulator places its time points. tanh() takes the sign of the
* outputs, so an output still regenerating from a near-threshold input gives a
* whole step once the outputs differ by 5 % of VDD.
*
* The 12 decisions are a binary search over +/-64 mV that ends on a 31 uV
* step. The search starts 8 uV off zero, so that a comparator with no
* mismatch does not sit exactly on its threshold. benches/offset.py reads the
* servo input and the outputs and takes the threshold from the last
* decisions either way.

.param share=0.5
.param first=64.5n period=62.5n step0=32m

* Supply and clock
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

Xdut vdd 0 inp inn latch outp outn sar10_comp

* Output load of a logic input on each side
Coutp outp 0 5f
Coutn outn 0 5f

.ic v(servo)=8u v(next)=8u
.control
set wr_singlescale
set wr_vecnames
set numdgt=10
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
