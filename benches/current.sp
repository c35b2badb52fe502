current bench: supply current of the comparator sar10_comp in conversions at 1 MS/s
* A conversion of 1 us holds 16 periods of the 16 MHz clock, and LATCH is
* high in ten of them, one for each decision. LATCH is the clock gated by a
* frame that opens and closes in the clock's low phase. The deck runs three
* conversions and averages the supply current over the last two, so the
* first is a warm-up. The input sits 1 LSB above zero, once at the common
* mode of decision 1 and once at that of decision 10. The greater mean is
* the comparator's share of the converter's supply current.

.param share=0.5
.param first=2n period=62.5n

* Supply, clock and conversion frame
Vdd vdd 0 {vdd}
Vclock clock 0 pulse(0 {vdd} {first} 100p 100p {period/2-100p} {period})
Vframe frame 0 pulse(0 1 {first-period/4} 1n 1n {10*period-1n} 1u)
Blatch latch 0 V = v(clock) * v(frame)

* Differential input of 1 LSB about the decision's common mode
Binp inp 0 V = {share*vdd} + {vdd/1024}
Binn inn 0 V = {share*vdd} - {vdd/1024}

Xdut vdd 0 inp inn latch outp outn sar10_comp

* Output load of a logic input on each side
Coutp outp 0 5f
Coutn outn 0 5f

.control
set numdgt=10
set greatest = -1
foreach decision 1 10
  if $decision = 1
    alterparam share=0.5
  end
  if $decision = 10
    alterparam share=0.9990234375
  end
  reset
  tran 200p 3u
  meas tran mean_supply avg i(vdd) from=1u to=3u
  let current = -mean_supply * 1e6

  * Print only a current drawn from the supply
  if current > 0
    echo current_d{$decision}_ua = $&current
    set measured_d{$decision} = 1
  end
  if current > $greatest
    set greatest = "$&current"
  end
end

* Print the greater only once both are measured
if $?measured_d1 & $?measured_d10
  echo comparator_current_ua = $greatest
end
.endc
.end
