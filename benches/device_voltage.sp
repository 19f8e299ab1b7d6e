annex-dial device voltages over the worst input steps
* ----------------------------------------------------------------------------
* device_voltage.sp    analog core through the two worst sampling steps
* ----------------------------------------------------------------------------

.include ../circuits/adc_core.spice

* Gear integration, because the trapezoidal rule rings on the small nodes of
* the drivers and reads up to 0.1 V more across a device than gear does
.options method=gear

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

* ----------------------------------------------------------------------------
* Input and logic side
* ----------------------------------------------------------------------------

* VIN = VDD is tracked and converted to code 1023, then VIN falls to 0 and is
* tracked, converted to code 0, and VIN rises to VDD and is tracked. As in a
* conversion, one capacitor pair switches per decision, the first 16 ns after
* SAMPLE falls and the rest 17 ns apart, with CBOOST beside C8 for code 1023,
* and the array returns to its mid state when SAMPLE rises. The comparator
* stays idle. The logic-side nets come from sources with 100 ps edges, as
* from the logic's bridges in the conversion testbenches, and reach the array
* through the core's kit cells.
.param conv_one    = 150n
.param track_two   = 350n
.param conv_two    = 550n
.param track_three = 750n
.param stop_time   = 1020n
.param first       = 16n
.param step        = 17n

.csparam conv_one    = {conv_one}
.csparam track_two   = {track_two}
.csparam conv_two    = {conv_two}
.csparam track_three = {track_three}
.csparam stop_time   = {stop_time}

VIN  vin_src 0 pwl(0 {vdd} 250n {vdd} 252n 0 650n 0 652n {vdd})
RIN  vin_src vin 100
CWV  vin vss 100f ; estimated input routing

VSAM sample 0 pwl(0 0 20n 0 20.1n {vdd} {conv_one} {vdd} {conv_one + 0.1n} 0
+ {track_two} 0 {track_two + 0.1n} {vdd} {conv_two} {vdd} {conv_two + 0.1n} 0
+ {track_three} 0 {track_three + 0.1n} {vdd})
VREQ clkc_req 0 0

* code 1023, MSB first
VBOOST boost 0 pwl(0 0 {conv_one + first} 0 {conv_one + first + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP8 up8 0 pwl(0 0 {conv_one + first + 0 * step} 0 {conv_one + first + 0 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP7 up7 0 pwl(0 0 {conv_one + first + 1 * step} 0 {conv_one + first + 1 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP6 up6 0 pwl(0 0 {conv_one + first + 2 * step} 0 {conv_one + first + 2 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP5 up5 0 pwl(0 0 {conv_one + first + 3 * step} 0 {conv_one + first + 3 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP4 up4 0 pwl(0 0 {conv_one + first + 4 * step} 0 {conv_one + first + 4 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP3 up3 0 pwl(0 0 {conv_one + first + 5 * step} 0 {conv_one + first + 5 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP2 up2 0 pwl(0 0 {conv_one + first + 6 * step} 0 {conv_one + first + 6 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP1 up1 0 pwl(0 0 {conv_one + first + 7 * step} 0 {conv_one + first + 7 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)
VUP0 up0 0 pwl(0 0 {conv_one + first + 8 * step} 0 {conv_one + first + 8 * step + 0.1n} {vdd} {track_two} {vdd} {track_two + 0.1n} 0)

* code 0, MSB first
VDN8 dn8 0 pwl(0 0 {conv_two + first + 0 * step} 0 {conv_two + first + 0 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN7 dn7 0 pwl(0 0 {conv_two + first + 1 * step} 0 {conv_two + first + 1 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN6 dn6 0 pwl(0 0 {conv_two + first + 2 * step} 0 {conv_two + first + 2 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN5 dn5 0 pwl(0 0 {conv_two + first + 3 * step} 0 {conv_two + first + 3 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN4 dn4 0 pwl(0 0 {conv_two + first + 4 * step} 0 {conv_two + first + 4 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN3 dn3 0 pwl(0 0 {conv_two + first + 5 * step} 0 {conv_two + first + 5 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN2 dn2 0 pwl(0 0 {conv_two + first + 6 * step} 0 {conv_two + first + 6 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN1 dn1 0 pwl(0 0 {conv_two + first + 7 * step} 0 {conv_two + first + 7 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)
VDN0 dn0 0 pwl(0 0 {conv_two + first + 8 * step} 0 {conv_two + first + 8 * step + 0.1n} {vdd} {track_three} {vdd} {track_three + 0.1n} 0)

* ----------------------------------------------------------------------------
* Analog core
* ----------------------------------------------------------------------------

XCORE vin vreft vrefb vdd vss ibias vcmt
+ sample clkc_req boost up8 up7 up6 up5 up4 up3 up2 up1 up0
+ dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dec valid adc_core

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The record starts after the first tracking phase, whose top plates start
* from the operating point rather than from a conversion. Steps are held to
* 0.2 ns so that edges are not stepped over.
.tran 1n {stop_time} 120n 0.2n

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=6
wrdata device_voltage.dat all

* Top-plate excursion from VCMT while the bottom plates follow each step,
* from the release of the P drivers to the end of tracking
let excursion = v(xcore.vdacp) - v(vcmt)
let half = v(vdd)[0] / 2
meas tran release_one when v(xcore.drive_en)=$&half fall=1 from=$&track_two
meas tran release_two when v(xcore.drive_en)=$&half fall=1 from=$&track_three
meas tran dip_low min excursion from=$&release_one to=$&conv_two
meas tran dip_high max excursion from=$&release_two to=$&stop_time
let top_excursion_v = abs(dip_low)
if abs(dip_high) > top_excursion_v
  let top_excursion_v = abs(dip_high)
end
echo "top_excursion_v = $&top_excursion_v"

* Break before make. The P drivers must be off (enables within 10 % of VDD
* of their rails) before either pass gate leaves the 20 % band at its off
* rail, and the pass gates must be back in that band before the drivers
* wake.
let low = v(vdd)[0] / 10
let high = v(vdd)[0] - low
let pass_low = v(vdd)[0] / 5
let pass_high = v(vdd)[0] - pass_low
let nearest = 1
foreach start $&track_two $&track_three
  meas tran driver_off when v(xcore.drive_en)=$&low fall=1 from=$start
  meas tran driver_offb when v(xcore.drive_enb)=$&high rise=1 from=$start
  meas tran gate_n_on when v(xcore.xdac.vin_gate)=$&pass_low rise=1 from=$start
  meas tran gate_p_on when v(xcore.xdac.bottom_onb)=$&pass_high fall=1 from=$start
  let margin = (gate_n_on - driver_off)*1e9
  if (gate_p_on - driver_off)*1e9 < margin
    let margin = (gate_p_on - driver_off)*1e9
  end
  if (gate_n_on - driver_offb)*1e9 < margin
    let margin = (gate_n_on - driver_offb)*1e9
  end
  if (gate_p_on - driver_offb)*1e9 < margin
    let margin = (gate_p_on - driver_offb)*1e9
  end
  if nearest = 1
    let close_margin_ns = margin
  end
  if margin < close_margin_ns
    let close_margin_ns = margin
  end
  let nearest = 0
end
echo "close_margin_ns = $&close_margin_ns"
let nearest = 1
foreach start $&conv_one $&conv_two
  meas tran gate_n_off when v(xcore.xdac.vin_gate)=$&pass_low fall=1 from=$start
  meas tran gate_p_off when v(xcore.xdac.bottom_onb)=$&pass_high rise=1 from=$start
  meas tran driver_on when v(xcore.drive_en)=$&low rise=1 from=$start
  meas tran driver_onb when v(xcore.drive_enb)=$&high fall=1 from=$start
  let margin = (driver_on - gate_n_off)*1e9
  if (driver_on - gate_p_off)*1e9 < margin
    let margin = (driver_on - gate_p_off)*1e9
  end
  if (driver_onb - gate_n_off)*1e9 < margin
    let margin = (driver_onb - gate_n_off)*1e9
  end
  if (driver_onb - gate_p_off)*1e9 < margin
    let margin = (driver_onb - gate_p_off)*1e9
  end
  if nearest = 1
    let open_margin_ns = margin
  end
  if margin < open_margin_ns
    let open_margin_ns = margin
  end
  let nearest = 0
end
echo "open_margin_ns = $&open_margin_ns"

* Fastest slew of the charge-weighted P bottom plates after the release
let array = (256*(v(xcore.xdac.p_boosta)+v(xcore.xdac.p_boostb)) + 128*(v(xcore.xdac.p_c8a)+v(xcore.xdac.p_c8b))
+ + 64*(v(xcore.xdac.p_c7a)+v(xcore.xdac.p_c7b)) + 32*(v(xcore.xdac.p_c6a)+v(xcore.xdac.p_c6b))
+ + 16*(v(xcore.xdac.p_c5a)+v(xcore.xdac.p_c5b)) + 8*(v(xcore.xdac.p_c4a)+v(xcore.xdac.p_c4b))
+ + 4*(v(xcore.xdac.p_c3a)+v(xcore.xdac.p_c3b)) + 2*(v(xcore.xdac.p_c2a)+v(xcore.xdac.p_c2b))
+ + v(xcore.xdac.p_c1a) + v(xcore.xdac.p_c1b) + v(xcore.xdac.p_c0a) + v(xcore.xdac.p_c0b))/1024
let slew = abs(deriv(array))*1e-9
meas tran slew_one max slew from=$&release_one to=$&conv_two
meas tran slew_two max slew from=$&release_two to=$&stop_time
let array_slew_v_per_ns = slew_one
if slew_two > array_slew_v_per_ns
  let array_slew_v_per_ns = slew_two
end
echo "array_slew_v_per_ns = $&array_slew_v_per_ns"

* Pass gate drive at the end of each tracking phase
let before_two = conv_two - 1n
let before_end = stop_time - 1n
let drive = v(xcore.xdac.vin_gate) - v(vin)
meas tran drive_low find drive at=$&before_two
meas tran drive_high find drive at=$&before_end
echo "gate_drive_vin0_v = $&drive_low"
echo "gate_drive_vdd_v = $&drive_high"
quit
.endc

.end
