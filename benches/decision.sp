annex-dial decision threshold of the analog core held at one code
* ----------------------------------------------------------------------------
* decision.sp    comparator threshold on the real top plates
* ----------------------------------------------------------------------------

.include ../circuits/adc_core.spice

* The whole-circuit benches run the trapezoidal rule, so this one does too
.options method=trap

.param tcode    = 768
* Largest time step. Before the drivers were matched, 1 ns put the trip at
* TCODE = 768 beyond +1 LSB, while 0.1 ns gave -0.63 LSB, near the test-mode
* reading of the same state.
.param max_step = 0.1n
.csparam max_step = {max_step}

* Bisection runs over two LSB. Five give 1/16 LSB, enough for the
* decision_shift row, and eight the 1/128 LSB of the figures in the notes.
.param steps    = 8
.csparam steps  = {steps}
.csparam supply   = {vdd}
.csparam tcode    = {tcode}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

VDD  vdd_pin 0 {vdd}
RDD  vdd_pin vdd 0.5
VRT  vreft_pin 0 {vdd}
RRT  vreft_pin vreft 0.5
VSS  vss 0 0
VRB  vrefb 0 0
IB   ibias vss 10u

VIN  vin_src 0 dc {tcode * vdd / 1024}
RIN  vin_src vin 100
CWV  vin vss 100f ; estimated input routing

* ----------------------------------------------------------------------------
* Logic-side nets
* ----------------------------------------------------------------------------

* The capacitors take the state of a test-mode decision at TCODE, which is
* also the state of the last ramp decision for TCODE - 1 when TCODE is odd.
.func bit(code, n) {floor(code / pow(2, n)) - 2 * floor(code / pow(2, n + 1))}
.func kept(code, j) {(code - pow(2, j + 1) * floor(code / pow(2, j + 1))) > 0 ? 1 : 0}
.func up_level(code, j) {kept(code, j) * bit(code, j + 1) * vdd}
.func dn_level(code, j) {kept(code, j) * (1 - bit(code, j + 1)) * vdd}

.param set_at     = 205n
.param request_at = 240n
.param stop_time  = 270n
.csparam stop_time = {stop_time}

VSAMPLE  sample_src  0 pwl(0 0 60n 0 60.1n {vdd} 200n {vdd} 200.1n 0)
VREQUEST request_src 0 pwl(0 0 {request_at} 0 {request_at + 0.1n} {vdd})
VBOOST   boost_src   0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {bit(tcode, 9) * kept(tcode, 8) * vdd})
VUP8 up8_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 8)})
VUP7 up7_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 7)})
VUP6 up6_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 6)})
VUP5 up5_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 5)})
VUP4 up4_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 4)})
VUP3 up3_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 3)})
VUP2 up2_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 2)})
VUP1 up1_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 1)})
VUP0 up0_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {up_level(tcode, 0)})
VDN8 dn8_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 8)})
VDN7 dn7_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 7)})
VDN6 dn6_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 6)})
VDN5 dn5_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 5)})
VDN4 dn4_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 4)})
VDN3 dn3_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 3)})
VDN2 dn2_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 2)})
VDN1 dn1_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 1)})
VDN0 dn0_src 0 pwl(0 0 {set_at} 0 {set_at + 0.1n} {dn_level(tcode, 0)})

XLSAMPLE  sample_src  vss vss vdd vdd sample   sky130_fd_sc_hd__buf_2
XLREQUEST request_src vss vss vdd vdd clkc_req sky130_fd_sc_hd__buf_2
XLBOOST   boost_src   vss vss vdd vdd boost    sky130_fd_sc_hd__buf_2
XLUP8 up8_src vss vss vdd vdd up8 sky130_fd_sc_hd__buf_2
XLUP7 up7_src vss vss vdd vdd up7 sky130_fd_sc_hd__buf_2
XLUP6 up6_src vss vss vdd vdd up6 sky130_fd_sc_hd__buf_2
XLUP5 up5_src vss vss vdd vdd up5 sky130_fd_sc_hd__buf_2
XLUP4 up4_src vss vss vdd vdd up4 sky130_fd_sc_hd__buf_2
XLUP3 up3_src vss vss vdd vdd up3 sky130_fd_sc_hd__buf_2
XLUP2 up2_src vss vss vdd vdd up2 sky130_fd_sc_hd__buf_2
XLUP1 up1_src vss vss vdd vdd up1 sky130_fd_sc_hd__buf_2
XLUP0 up0_src vss vss vdd vdd up0 sky130_fd_sc_hd__buf_2
XLDN8 dn8_src vss vss vdd vdd dn8 sky130_fd_sc_hd__buf_2
XLDN7 dn7_src vss vss vdd vdd dn7 sky130_fd_sc_hd__buf_2
XLDN6 dn6_src vss vss vdd vdd dn6 sky130_fd_sc_hd__buf_2
XLDN5 dn5_src vss vss vdd vdd dn5 sky130_fd_sc_hd__buf_2
XLDN4 dn4_src vss vss vdd vdd dn4 sky130_fd_sc_hd__buf_2
XLDN3 dn3_src vss vss vdd vdd dn3 sky130_fd_sc_hd__buf_2
XLDN2 dn2_src vss vss vdd vdd dn2 sky130_fd_sc_hd__buf_2
XLDN1 dn1_src vss vss vdd vdd dn1 sky130_fd_sc_hd__buf_2
XLDN0 dn0_src vss vss vdd vdd dn0 sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------

XCORE vin vreft vrefb vdd vss ibias vcmt
+ sample clkc_req boost up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec valid adc_core

* ----------------------------------------------------------------------------
* Threshold search
* ----------------------------------------------------------------------------

* VIN is bisected over one LSB either side of the ideal transition into
* TCODE, with one sampling phase and one decision a run. The residue
* VDACM - VDACP 0.2 ns before the clock is read on every run, and the two
* runs that bracket the trip give the residue at which the comparator turns
* over on these plates. The first two runs, half an LSB apart, give the LSB
* at the comparator inputs. The kick is the mean change of the residue from
* the clock edge until the latch nodes fall to VDD/2, as the model fit reads
* it. A failed measurement keeps its previous value, so each one starts from
* a value that the checks below reject.
.control
save v(vin) v(dec) v(xcore.clk) v(xcore.vdacp) v(xcore.vdacm) v(xcore.xcmp.latchp) v(xcore.xcmp.latchn)
let lsb = supply / 1024
let half = supply / 2
let transition = tcode * lsb
let low = transition - lsb
let high = transition + lsb
let index = 0
let residue_low = 0
let residue_high = 0
let kick_low = 0
let kick_high = 0
let seen_low = 0
let seen_high = 0
let residue_first = 0
let residue_second = 0
let level_second = transition
let broken = 0

while index lt steps
  let level = (low + high) / 2
  alter vin dc = $&level
  tran $&max_step $&stop_time
  let clock_at = -1
  let resolved_at = -1
  let residue = 1e3
  let during = 1e3
  let decision = -1
  let across = v(xcore.vdacm) - v(xcore.vdacp)
  let latch = (v(xcore.xcmp.latchp) + v(xcore.xcmp.latchn)) / 2
  meas tran clock_at when v(xcore.clk)=$&half rise=1
  meas tran resolved_at when latch=$&half fall=1 td=$&clock_at
  let before_at = clock_at - 0.2e-9
  meas tran residue find across at=$&before_at
  meas tran during avg across from=$&clock_at to=$&resolved_at
  let read_at = resolved_at + 2e-9
  meas tran decision find v(dec) at=$&read_at
  if (clock_at lt 0) or (resolved_at le clock_at) or (abs(residue) gt 0.1) or (abs(during) gt 0.1) or (decision lt -0.5)
    let broken = 1
  end
  if index eq 0
    let residue_first = residue
  end
  if index eq 1
    let residue_second = residue
    let level_second = level
  end
  if decision > half
    let high = level
    let residue_high = residue
    let kick_high = during - residue
    let seen_high = 1
  else
    let low = level
    let residue_low = residue
    let kick_low = during - residue
    let seen_low = 1
  end
  destroy all
  let index = index + 1
end

* A search that never saw both decisions did not bracket the trip
if seen_low and seen_high and (broken eq 0)
  let trip_lsb = ((low + high) / 2 - transition) / lsb
  let comparator_lsb_mv = 1000 * (residue_second - residue_first) / ((level_second - transition) / lsb)
  let threshold_mv = 500 * (residue_low + residue_high)
  let kick_mv = 500 * (kick_low + kick_high)
  let trip_error_lsb = abs(trip_lsb)
  print trip_lsb trip_error_lsb threshold_mv comparator_lsb_mv kick_mv
else
  echo "trip_lsb = failed"
  echo "trip_error_lsb = failed"
  echo "threshold_mv = failed"
end
quit
.endc

.end
