fit_timing: phase and comparator-clock delays of the analog core, for the model fit
* ----------------------------------------------------------------------------
* fit_timing.sp    analog-core delays for the model fit
* ----------------------------------------------------------------------------

* adc_timing is the analog core without its CDAC and VCM buffer, written
* from circuits/adc_core.spice by scripts/model_fit.py, with the top plates
* as ports. The phase nets keep their estimated wiring but lose the gate
* load of the CDAC switches and drivers.
.include adc_timing.spice

.csparam supply = {vdd}

VDD vdd 0 {vdd}
VSS vss 0 0

* ----------------------------------------------------------------------------
* Logic side
* ----------------------------------------------------------------------------

* SAMPLE falls at 50 ns with CLKC_REQ rising, as the logic does at a
* sampling edge. CLKC_REQ falls at 80 ns and rises again at 90 ns for a
* second decision, and falls at 110 ns.
Vsample sample_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Vrequest request_src 0 pwl(0 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0 90n 0 90.1n {vdd} 110n {vdd} 110.1n 0)
Xsample sample_src vss vss vdd vdd sample sky130_fd_sc_hd__buf_2
Xrequest request_src vss vss vdd vdd clkc_req sky130_fd_sc_hd__buf_2

* The first decision is high and the second low, 20 mV apart
Vplate_m vdacm 0 pwl(0 {vdd/2 + 0.01} 85n {vdd/2 + 0.01} 86n {vdd/2 - 0.01})
Vplate_p vdacp 0 {vdd/2}

Xcore vss vdd vss vdd vss vss vcmt
+ sample clkc_req vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss dec valid vdacp vdacm adc_timing

Cdec dec 0 5f ; estimated wiring to the logic
Cvalid valid 0 5f ; estimated wiring to the logic

.ic v(xcore.decision)=0 v(xcore.xcmp.hold)={vdd}

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(sample) v(clkc_req) v(xcore.drive_en) v(xcore.clk) v(dec) v(valid)
tran 0.1n 115n
let half = supply / 2
meas tran sample_fall when v(sample)=$&half fall=1
meas tran request_rise when v(clkc_req)=$&half rise=2
meas tran request_fall when v(clkc_req)=$&half fall=1
meas tran wake when v(xcore.drive_en)=$&half rise=1
meas tran clock_first when v(xcore.clk)=$&half rise=1
meas tran clock_second when v(xcore.clk)=$&half rise=2
meas tran dec_rise when v(dec)=$&half rise=1
meas tran dec_fall when v(dec)=$&half fall=1
meas tran valid_first when v(valid)=$&half rise=1
meas tran valid_second when v(valid)=$&half rise=2
meas tran valid_reset when v(valid)=$&half fall=1
let drive_wake_ns = 1e9 * (wake - sample_fall)
let first_clock_ns = 1e9 * (clock_first - sample_fall)
let clock_delay_ns = 1e9 * (clock_second - request_rise)
let reset_ns = 1e9 * (valid_reset - request_fall)
let lag_high = valid_first - dec_rise
let lag_low = valid_second - dec_fall
let valid_lag_ns = 1e9 * (lag_high + lag_low + abs(lag_high - lag_low)) / 2
echo "drive_wake_ns = $&drive_wake_ns"
echo "first_clock_ns = $&first_clock_ns"
echo "clock_delay_ns = $&clock_delay_ns"
echo "reset_ns = $&reset_ns"
echo "valid_lag_ns = $&valid_lag_ns"
.endc

.end
