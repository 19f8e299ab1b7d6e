sample_switch testbench
* ----------------------------------------------------------------------------
* sample_switch.sp    CDAC level tracking VIN through its switches
* ----------------------------------------------------------------------------

.include ../circuits/cdac.spice

.param swing=0
.param ramp=1
.param period=4u
.param width=3u
.param pause=0

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------

Vswitch vdd_switch 0 {vdd}
Vcells vdd_cells 0 {vdd}
Vreft vreft 0 {vdd}

* VIN as a sine plus a step sequence, each switched on by its parameter
Vsine vin_mid 0 sin({vdd/2} {swing*0.944*vdd/2} 0.97e6)
Vsteps vin_src vin_mid pwl(0 {-0.1*ramp} {pause+100n} {-0.1*ramp} {pause+120n} {0.1*ramp} {pause+140n} {0.1*ramp} {pause+190n} {ramp*vdd/2})
Rsource vin_src vin 100

* VCMT through the output impedance of its buffer (estimate)
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcmt 100

* ----------------------------------------------------------------------------
* Phases, as the analog core orders them
* ----------------------------------------------------------------------------

* The top plates close at 20 ns, the P drivers let go 5 ns later and the
* bottom plates close 1 ns after that. On opening the bottom plates follow
* the top plates after 3 ns, and the drivers wake 8 ns later.
Vtop sample_top 0 pulse(0 {vdd} 20n 0.1n 0.1n {width} {period})
Vbottom sample_bottom 0 pulse(0 {vdd} 26n 0.1n 0.1n {width - 3n} {period})
Venable sample_enable 0 pulse({vdd} 0 25n 0.1n 0.1n {width + 6n} {period})

Xon_top sample_top 0 0 vdd_cells vdd_cells top_on sky130_fd_sc_hd__buf_4
Xoff_top sample_top 0 0 vdd_cells vdd_cells top_onb sky130_fd_sc_hd__inv_4
Xon_bottom sample_bottom 0 0 vdd_cells vdd_cells bottom_on sky130_fd_sc_hd__buf_2
Xenable sample_enable 0 0 vdd_cells vdd_cells drive_en sky130_fd_sc_hd__buf_1
Xdisable sample_enable 0 0 vdd_cells vdd_cells drive_enb sky130_fd_sc_hd__inv_1

Cwire_top_on top_on 0 20f ; estimated wiring
Cwire_top_onb top_onb 0 20f ; estimated wiring
Cwire_bottom_on bottom_on 0 20f ; estimated wiring
Cwire_drive_en drive_en 0 60f ; estimated wiring
Cwire_drive_enb drive_enb 0 60f ; estimated wiring

* ----------------------------------------------------------------------------
* CDAC level, every capacitor in its mid state after sampling
* ----------------------------------------------------------------------------

* The comparator inputs and their wiring add 25 fF to each top plate
* (estimate), on top of the level's own wiring.
Xdac vin top_p top_m vcmt top_on top_onb bottom_on drive_en drive_enb 0
+ 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0
+ vreft 0 vdd_switch 0 cdac
Cinput_p top_p 0 25f
Cinput_m top_m 0 25f

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(vin_src) v(vin) v(vdd_switch) v(top_p) v(xdac.vin_gate) i(vswitch)
+ v(xdac.p_boosta) v(xdac.p_boostb) v(xdac.p_c8a) v(xdac.p_c8b) v(xdac.p_c7a) v(xdac.p_c7b)
+ v(xdac.p_c6a) v(xdac.p_c6b) v(xdac.p_c5a) v(xdac.p_c5b) v(xdac.p_c4a) v(xdac.p_c4b)
+ v(xdac.p_c3a) v(xdac.p_c3b) v(xdac.p_c2a) v(xdac.p_c2b) v(xdac.p_c1a) v(xdac.p_c1b)
+ v(xdac.p_c0a) v(xdac.p_c0b)

* Charge-weighted bottom-plate voltage of the P array
set array_voltage = "(256*(v(xdac.p_boosta)+v(xdac.p_boostb)) + 128*(v(xdac.p_c8a)+v(xdac.p_c8b))
+ + 64*(v(xdac.p_c7a)+v(xdac.p_c7b)) + 32*(v(xdac.p_c6a)+v(xdac.p_c6b)) + 16*(v(xdac.p_c5a)+v(xdac.p_c5b))
+ + 8*(v(xdac.p_c4a)+v(xdac.p_c4b)) + 4*(v(xdac.p_c3a)+v(xdac.p_c3b)) + 2*(v(xdac.p_c2a)+v(xdac.p_c2b))
+ + v(xdac.p_c1a) + v(xdac.p_c1b) + v(xdac.p_c0a) + v(xdac.p_c0b))/1024"

* On-resistance on the ramp through VDD/2, gate drive near VDD/2 and at VDD,
* and droop of the shared gate at VIN = VDD
tran 0.1n 3u 0 1n
let weighted = $array_voltage
let drop = v(vin) - weighted
let current = (v(vin_src) - v(vin))/100
let drive = v(xdac.vin_gate) - v(vin)
meas tran array_drop find drop at=110n
meas tran array_current find current at=110n
meas tran gate_drive_mid_v find drive at=99n
meas tran drive_early find drive at=1u
meas tran drive_late find drive at=3u
let ron_ohm = array_drop/array_current
let gate_droop_mv_per_us = (drive_early - drive_late)/2e-3
echo "ron_ohm = $&ron_ohm"
echo "gate_droop_mv_per_us = $&gate_droop_mv_per_us"
echo "gate_drive_vdd_v = $&drive_early"
set drive_mid = $&gate_drive_mid_v
set drive_vdd = $&drive_early

* Gate drive at VIN = 0, then the smallest boost over the input range
alterparam ramp=-1
reset
tran 0.1n 1u 0 1n
let drive = v(xdac.vin_gate) - v(vin)
meas tran gate_drive_vin0_v find drive at=1u
let boost_k_min = gate_drive_vin0_v
if $drive_mid < boost_k_min
  let boost_k_min = $drive_mid
end
if $drive_vdd < boost_k_min
  let boost_k_min = $drive_vdd
end
let boost_k_min = boost_k_min/v(vdd_switch)[0]
echo "boost_k_min = $&boost_k_min"

* Harmonic tracking error over two periods of the sine
alterparam swing=1
alterparam ramp=0
reset
let settle = 300n
let step = 2/0.97e6/2048
let stop = settle + 2/0.97e6
tran $&step $&stop $&settle $&step
let weighted = $array_voltage
linearize weighted v(vdd_switch)
let points = length(weighted)
let sampled = weighted[0,points-2]
let phase = 2*pi*0.97e6*(time[0,points-2] - time[0])
let inphase = 2*mean(sampled*cos(phase))
let quadrature = 2*mean(sampled*sin(phase))
let residue = sampled - mean(sampled) - inphase*cos(phase) - quadrature*sin(phase)
let lsb = v(vdd_switch)[0]/1024
let tracking_error_lsb = sqrt(mean(residue*residue))/lsb
echo "tracking_error_lsb = $&tracking_error_lsb"

* Bootstrap supply power at 2 MS/s, 200 ns tracking in each 500 ns
alterparam period=500n
alterparam width=200n
reset
tran 0.1n 1.52u 0 1n
meas tran supply_current avg i(vswitch) from=520n to=1520n
let bootstrap_power_uw = -supply_current*v(vdd_switch)[0]*1e6
echo "bootstrap_power_uw = $&bootstrap_power_uw"

* On-resistance after 1 ms of tracking, the longest that the datasheet allows
alterparam pause=1e-3
alterparam period=2e-3
alterparam width=1.1e-3
alterparam swing=0
alterparam ramp=1
reset
tran 0.1n 1.0003e-3 0 2u
let weighted = $array_voltage
let drop = v(vin) - weighted
let current = (v(vin_src) - v(vin))/100
let drive = v(xdac.vin_gate) - v(vin)
meas tran paused_drop find drop at=1.00011e-3
meas tran paused_current find current at=1.00011e-3
meas tran drive_after_pause_v find drive at=1.0001e-3
let ron_after_pause_ohm = paused_drop/paused_current
echo "ron_after_pause_ohm = $&ron_after_pause_ohm"

* Gate drive drained by 100 ms of tracking, then after one 150 ns conversion
alterparam pause=0
alterparam period=100.00015e-3
alterparam width=100e-3
alterparam ramp=0
reset
tran 0.1n 100.0012e-3 0 100u
let drive = v(xdac.vin_gate) - v(vin)
meas tran drive_fresh_v find drive at=1e-6
meas tran drive_drained_v find drive at=100e-3
meas tran drive_refreshed_v find drive at=100.0007e-3
.endc

.end
