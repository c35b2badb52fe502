* SAR logic in d_cosim, with the bridges of every bench
* The benches include this file and the shared object that `make rtl` builds
* with ngspice's vlnggen. Every bench sees the same bridges: an input is read
* at VDD/2 and reaches the logic 1 ns later, and an output drives its node
* between VSS and VDD with 1 ns edges.
*
* d_cosim takes the logic's one-bit ports first, in the order that the
* Verilog declares them, and then its buses, each MSB first.

* Bridge timing, the one place that states it
.param bridge_delay=1n bridge_edge=1n

* Logic and bridges
.subckt sar_logic CLK RESET OUTP OUTN SAMPLE LATCH DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 VALID vdd=2.5 library="build/rtl/sar_logic.so"
.model logic d_cosim simulation={library}
.model read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay}
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={bridge_edge} t_fall={bridge_edge}
* ngspice reads node names without case, so the digital nodes take a prefix
aread [CLK RESET OUTP OUTN] [d_clk d_reset d_outp d_outn] read
alogic [d_clk d_reset d_outp d_outn] [d_sample d_latch d_valid d_dp8 d_dp7 d_dp6 d_dp5 d_dp4
+ d_dp3 d_dp2 d_dp1 d_dp0 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic
adrive [d_sample d_latch d_valid d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn8
+ d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0] [SAMPLE LATCH VALID DP8 DP7 DP6 DP5 DP4 DP3 DP2
+ DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0] drive
.ends sar_logic

* One logic output with the timing of the bridges, for benches that drive a
* pin without the logic: IN is read at VDD/2 and OUT follows through both
* bridges, as a pin does after the logic's clock edge
.subckt bridge_path IN OUT vdd=2.5
.model read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay}
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={bridge_edge} t_fall={bridge_edge}
aread [IN] [d_in] read
adrive [d_in] [OUT] drive
.ends bridge_path

* The logic with its clock given as digital edges in a d_source file, for
* benches that convert long records. Each line of the file holds a time and
* the clock's state, and each edge comes where the read bridge would pass
* the bench's analog clock to the logic. The analog clock's corners, four
* breakpoints a cycle on a node that only the read bridge sees, then cost no
* time steps, and an extracted conversion takes about three quarters of the
* time.
.subckt sar_logic_clocked RESET OUTP OUTN SAMPLE LATCH DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 VALID vdd=2.5 library="build/rtl/sar_logic.so" clock="clock.txt"
.model logic d_cosim simulation={library}
.model edges d_source input_file={clock}
.model read adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={bridge_delay} fall_delay={bridge_delay}
.model drive dac_bridge out_low=0 out_high={vdd} t_rise={bridge_edge} t_fall={bridge_edge}
aclock [d_clk] edges
aread [RESET OUTP OUTN] [d_reset d_outp d_outn] read
alogic [d_clk d_reset d_outp d_outn] [d_sample d_latch d_valid d_dp8 d_dp7 d_dp6 d_dp5 d_dp4
+ d_dp3 d_dp2 d_dp1 d_dp0 d_dn8 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_code9
+ d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0] logic
adrive [d_sample d_latch d_valid d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn8
+ d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_code9 d_code8 d_code7 d_code6 d_code5
+ d_code4 d_code3 d_code2 d_code1 d_code0] [SAMPLE LATCH VALID DP8 DP7 DP6 DP5 DP4 DP3 DP2
+ DP1 DP0 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0 CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0] drive
.ends sar_logic_clocked
