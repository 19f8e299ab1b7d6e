fit_cdac: capacitors, top-plate parasitics and tracking time constant of the CDAC
* ----------------------------------------------------------------------------
* fit_cdac.sp    CDAC figures for the model fit
* ----------------------------------------------------------------------------

.include ../circuits/cdac.spice

.csparam supply = {vdd}

* Largest time step. The tracking time constants and CBOOST steps agreed
* within 0.1 % at 1 ns, 0.5 ns, 0.2 ns, 0.1 ns and 0.05 ns (scratch runs at
* tt, not kept). The kickback figure did not: 0.28 mV at 1 ns, 0.19 mV at 0.2 ns,
* 0.446 mV at 0.1 ns and 0.447 mV at 0.05 ns, so the fit reads it only from
* a run at 0.1 ns.
.param max_step = 1n
.csparam max_step = {max_step}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vswitch vdd_switch 0 {vdd}
Vcells vdd_cells 0 {vdd}
Vreft vreft 0 {vdd}

* VIN through the source resistance of the sample_switch testbench. It ramps
* over the whole range once the shared bootstrap has lifted its gates, then
* returns to VDD/2, so that the steps below start from mid-scale.
Vramp vin_src 0 pwl(0 0 60n 0 160n {vdd} 170n {vdd/2})
Rsource vin_src vin 100

Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcmt 100

* ----------------------------------------------------------------------------
* Phases and controls
* ----------------------------------------------------------------------------

* Tracking as in the sample_switch testbench. The top plates open at 180 ns
* and the drivers take the P bottom plates at 190 ns. BOOST switches CBOOST B
* at 210 ns, while both plates sit near VDD/2, so that the nonlinear
* parasitics of the two plates are compared at the same voltage. The
* comparator decides at 230 ns with both plates near 0.625 VDD. A decision
* before a step left the plates moving for more than 10 ns after the reset,
* which took 30 fF off both totals, so no step follows it.
Vtop sample_top 0 pwl(0 0 20n 0 20.1n {vdd} 180n {vdd} 180.1n 0)
Vbottom sample_bottom 0 pwl(0 0 26n 0 26.1n {vdd} 183n {vdd} 183.1n 0)
Venable sample_enable 0 pwl(0 {vdd} 25n {vdd} 25.1n 0 190n 0 190.1n {vdd})
Vboost boost 0 pwl(0 0 210n 0 210.1n {vdd})
Vclock clock_src 0 pwl(0 0 230n 0 230.1n {vdd} 236n {vdd} 236.1n 0)

Xon_top sample_top 0 0 vdd_cells vdd_cells top_on sky130_fd_sc_hd__buf_4
Xoff_top sample_top 0 0 vdd_cells vdd_cells top_onb sky130_fd_sc_hd__inv_4
Xon_bottom sample_bottom 0 0 vdd_cells vdd_cells bottom_on sky130_fd_sc_hd__buf_2
Xenable sample_enable 0 0 vdd_cells vdd_cells drive_en sky130_fd_sc_hd__buf_1
Xdisable sample_enable 0 0 vdd_cells vdd_cells drive_enb sky130_fd_sc_hd__inv_1
Xclock clock_src 0 0 vdd_cells vdd_cells clk sky130_fd_sc_hd__buf_4

Cwire_top_on top_on 0 20f ; estimated wiring
Cwire_top_onb top_onb 0 20f ; estimated wiring
Cwire_bottom_on bottom_on 0 20f ; estimated wiring
Cwire_drive_en drive_en 0 60f ; estimated wiring
Cwire_drive_enb drive_enb 0 60f ; estimated wiring
Cwire_clk clk 0 10f ; estimated wiring

* ----------------------------------------------------------------------------
* CDAC level and comparator
* ----------------------------------------------------------------------------

* The comparator sits on the top plates as in the analog core, inputs
* crossed, with the core's loads on its outputs.
Xdac vin vdacp vdacm vcmt top_on top_onb bottom_on drive_en drive_enb boost
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vreft 0 vdd_switch 0 cdac
Xcmp vdacm vdacp clk outp outn dec valid vdd_cells 0 comparator
Xdec dec 0 0 vdd_cells vdd_cells dec_out sky130_fd_sc_hd__buf_1
Xvalid valid 0 0 vdd_cells vdd_cells valid_out sky130_fd_sc_hd__buf_1
Cdec dec 0 5f ; estimated wiring
Cvalid valid 0 5f ; estimated wiring
Coutp outp 0 2f ; estimated wiring
Coutn outn 0 2f ; estimated wiring

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(vin) v(vdacp) v(vdacm) v(clk) v(xcmp.latchp) v(xcmp.latchn)
+ v(xdac.p_boosta) v(xdac.p_boostb) v(xdac.p_c8a) v(xdac.p_c8b) v(xdac.p_c7a) v(xdac.p_c7b)
+ v(xdac.p_c6a) v(xdac.p_c6b) v(xdac.p_c5a) v(xdac.p_c5b) v(xdac.p_c4a) v(xdac.p_c4b)
+ v(xdac.p_c3a) v(xdac.p_c3b) v(xdac.p_c2a) v(xdac.p_c2b) v(xdac.p_c1a) v(xdac.p_c1b)
+ v(xdac.p_c0a) v(xdac.p_c0b)
tran $&max_step 240n

* model_fit.py reads the capacitors of the array in a control block of its own,
* since the extracted array holds one instance a unit.

* Tracking lag of the charge-weighted P bottom plates on the ramp
let weighted = (256*(v(xdac.p_boosta)+v(xdac.p_boostb)) + 128*(v(xdac.p_c8a)+v(xdac.p_c8b))
+ + 64*(v(xdac.p_c7a)+v(xdac.p_c7b)) + 32*(v(xdac.p_c6a)+v(xdac.p_c6b)) + 16*(v(xdac.p_c5a)+v(xdac.p_c5b))
+ + 8*(v(xdac.p_c4a)+v(xdac.p_c4b)) + 4*(v(xdac.p_c3a)+v(xdac.p_c3b)) + 2*(v(xdac.p_c2a)+v(xdac.p_c2b))
+ + v(xdac.p_c1a) + v(xdac.p_c1b) + v(xdac.p_c0a) + v(xdac.p_c0b))/1024
let lag = v(vin) - weighted
let slope = supply / 100e-9
meas tran lag05 find lag at=65n
meas tran lag25 find lag at=85n
meas tran lag50 find lag at=110n
meas tran lag75 find lag at=135n
meas tran lag95 find lag at=155n
let tau05 = 1e9 * lag05 / slope
let tau25 = 1e9 * lag25 / slope
let tau50 = 1e9 * lag50 / slope
let tau75 = 1e9 * lag75 / slope
let tau95 = 1e9 * lag95 / slope
echo "track_tau_ns_05 = $&tau05"
echo "track_tau_ns_25 = $&tau25"
echo "track_tau_ns_50 = $&tau50"
echo "track_tau_ns_75 = $&tau75"
echo "track_tau_ns_95 = $&tau95"

* Kickback of the floating plates, read by the fit only at max_step = 0.1n.
* The comparator decides on the mean of its input over the integration phase,
* from the clock edge until the mean of the latch nodes falls to VDD/2, so the
* figure is the mean change of VDACM - VDACP over that window against its
* level 0.2 ns before the clock.
let half = supply / 2
let across = v(vdacm) - v(vdacp)
let latch = (v(xcmp.latchp) + v(xcmp.latchn)) / 2
meas tran clock_high when v(clk)=$&half rise=1
meas tran end_high when latch=$&half fall=1 td=$&clock_high
let before_high_at = clock_high - 0.2e-9
meas tran before_high find across at=$&before_high_at
meas tran during_high avg across from=$&clock_high to=$&end_high
let kick_high = 1000 * (during_high - before_high)
let common = (v(vdacm) + v(vdacp)) / 2
meas tran common_high find common at=$&before_high_at
let common_high_frac = common_high / supply
echo "kickback_high_mv = $&kick_high"
echo "kickback_high_cm_frac = $&common_high_frac"

* Top-plate steps of CBOOST B
meas tran p_before_boost find v(vdacp) at=209n
meas tran p_after_boost find v(vdacp) at=228n
meas tran m_before_boost find v(vdacm) at=209n
meas tran m_after_boost find v(vdacm) at=228n
let step_p_boost = p_after_boost - p_before_boost
let step_m_boost = m_after_boost - m_before_boost
echo "step_p_boost_v = $&step_p_boost"
echo "step_m_boost_v = $&step_m_boost"
echo "supply_v = $&supply"
.endc

.end
