fit_vcmt: VCMT error at the sampling instant after charge kicks, for the model fit
* ----------------------------------------------------------------------------
* fit_vcmt.sp    VCMT kick errors for the model fit
* ----------------------------------------------------------------------------

* The load and the kicks are those of the vcm_buffer_settle testbench, but
* the run starts from the operating point instead of a supply ramp, and
* kicks for 2 us instead of 4 us, to keep the fit short.

Vdd VDD 0 {vdd}
Ibias ibias 0 10u

Xbuffer ibias vcmt VDD 0 vcm_buffer

* ----------------------------------------------------------------------------
* Top-plate reset switches and plates, as in vcm_buffer_settle
* ----------------------------------------------------------------------------

Vclock clock 0 pulse(0 {vdd} 0 1n 1n 148n 500n)
Xdriven clock 0 0 VDD VDD gate_n sky130_fd_sc_hd__buf_8
Xdrivep clock 0 0 VDD VDD gate_p sky130_fd_sc_hd__inv_8

Xswitchn1 vcmt gate_n top_p 0 sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xswitchp1 vcmt gate_p top_p VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xswitchn2 vcmt gate_n top_m 0 sky130_fd_pr__nfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58
Xswitchp2 vcmt gate_p top_m VDD sky130_fd_pr__pfet_01v8 w=150 l=0.15 ad=43.5 as=43.5 pd=300.58 ps=300.58

Xsampled top_p bottom sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1024 m=1024
Xfixed_p top_p 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=1024 m=1024
Xfixed_m top_m 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 mult=2048 m=2048
Cwire_p top_p 0 100f ; estimated top-plate wiring
Cwire_m top_m 0 100f ; estimated top-plate wiring

* VIN alternates between 0.03 VDD and 0.97 VDD from 1 us on, stepping 1 ns
* after each tracking phase begins.
Vinput input 0 pulse({0.03*vdd} {0.97*vdd} 1.001u 1n 1n 499n 1000n)
Rinput input bottom 1k

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.save v(vcmt) v(gate_n)
.csparam supply = {vdd}

.control
tran 0.5n 2.7u 0 2n
let half = supply / 2
let error_mv = 1000 * (v(vcmt) - half)
meas tran after_rise find error_mv when v(gate_n)=$&half fall=5
meas tran after_fall find error_mv when v(gate_n)=$&half fall=6
echo "vcmt_kick_up_mv = $&after_rise"
echo "vcmt_kick_down_mv = $&after_fall"
.endc

.end
