cdac_driver testbench
* ----------------------------------------------------------------------------
* cdac_driver.sp    largest CDAC step settling at the top plate
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------

Vsupply vdd 0 {vdd}
Vreft vreft 0 {vdd}
Vrefb vrefb 0 0

* The drivers invert. step_in rises at 10 ns and falls at 60 ns, so the
* stepped plates rise at 10 ns and fall at 60 ns, with the drivers enabled.
Vstep step_in 0 pulse(0 {vdd} 10n 0.1n 0.1n 50n 200n)
Venable enable_in 0 {vdd}
Vhigh high_in 0 {vdd}
Vlow low_in 0 0

Xinv_step step_in 0 0 vdd vdd d_step sky130_fd_sc_hd__inv_1
Xbuf_enable enable_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_1
Xinv_enable enable_in 0 0 vdd vdd enb sky130_fd_sc_hd__inv_1
Xinv_high high_in 0 0 vdd vdd d_high sky130_fd_sc_hd__inv_1
Xinv_low low_in 0 0 vdd vdd d_low sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Switched capacitors, CBOOST B and both C8 halves
* ----------------------------------------------------------------------------

* The kit's MIM model ignores mult, so m sets the unit count. Each bottom
* plate carries 0.1 fF per unit to substrate (estimated parasitic).

Xdrive_boost_b boost_b d_step en enb vreft vrefb vdd 0 cdac_driver size=6
Xcap_boost_b top boost_b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=256
Cpar_boost_b boost_b 0 25.6f

Xdrive_c8_a c8_a d_step en enb vreft vrefb vdd 0 cdac_driver size=3
Xcap_c8_a top c8_a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128
Cpar_c8_a c8_a 0 12.8f

Xdrive_c8_b c8_b d_step en enb vreft vrefb vdd 0 cdac_driver size=3
Xcap_c8_b top c8_b sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=128
Cpar_c8_b c8_b 0 12.8f

* ----------------------------------------------------------------------------
* Rest of the P array and the top plate
* ----------------------------------------------------------------------------

* CBOOST A on its single PMOS to VREFT, C7 to C0B lumped on one driver at VREFB
Xdrive_boost_a boost_a enb vreft vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcap_boost_a top boost_a sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=256
Cpar_boost_a boost_a 0 25.6f

Xdrive_rest rest d_low en enb vreft vrefb vdd 0 cdac_driver size=6
Xcap_rest top rest sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=256
Cpar_rest rest 0 25.6f

Xcx top 0 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1024

* Comparator input and top-plate wiring (estimate)
Cwire top 0 50f

* DC path for the operating point only, the top plate floats after sampling
Vcm vcm 0 {vdd/2}
Rhold top vcm 1e9

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(top) v(d_step) v(vdd)
tran 0.01n 110n 0 0.05n

let tolerance = v(vdd)[0]/2048*0.25
let half = v(vdd)[0]/2
meas tran edge_up when v(d_step)=$&half fall=1
meas tran edge_down when v(d_step)=$&half rise=1 from=20n
meas tran final_up find v(top) at=58n
meas tran final_down find v(top) at=108n
meas tran peak_up max v(top) from=10n to=58n
meas tran peak_down min v(top) from=60n to=108n

let error_up = abs(v(top) - final_up)
let error_down = abs(v(top) - final_down)
meas tran last_up when error_up=tolerance cross=last from=10n to=58n
meas tran last_down when error_down=tolerance cross=last from=60n to=108n

let settle = (last_up - edge_up)*1e9
let settle_fall = (last_down - edge_down)*1e9
if settle_fall > settle
  let settle = settle_fall
end
let overshoot = (peak_up - final_up)*1e3
let overshoot_fall = (final_down - peak_down)*1e3
if overshoot_fall > overshoot
  let overshoot = overshoot_fall
end
echo "settle_ns = $&settle"
echo "overshoot_mv = $&overshoot"
.endc

.end
