fit_core: comparator offsets and capacitors of the whole circuit's mismatch instance, for the model fit
* ----------------------------------------------------------------------------
* fit_core.sp    core offsets and capacitors for the model fit
* ----------------------------------------------------------------------------

* ngspice draws mismatch device by device in the order in which the netlist
* expands. adc_bench.spice must therefore come before any other instance, so
* that one seed gives this deck the instance of the whole-circuit testbenches.
.include adc_bench.spice

.param tm         = 0
.param tcode      = 0
.param first_edge = 110n

.csparam supply     = {vdd}
.csparam first_edge = {first_edge}
.csparam cmmid      = {vdd/2}
.csparam cmhigh     = {0.625*vdd}

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

* One normal conversion of mid-scale, both top plates driven through 100 Ohm
* as in the direct search of the testmode testbench. The drive overrides the
* array, so each of the ten decisions sees the level that the search set
* after the decision before.
VIN  vin_src 0 dc {vdd/2}
VCLK clk_src 0 pulse(0 {vdd} {first_edge} 100p 100p 250n 500n)
VRST rst_src 0 pwl(0 0 60n 0 60.1n {vdd})

VDP drive_p 0 dc {vdd/2}
VDM drive_m 0 dc {vdd/2}
RDP drive_p xcore.vdacp 100
RDM drive_m xcore.vdacm 100

* ----------------------------------------------------------------------------
* Search and capacitors
* ----------------------------------------------------------------------------

.save v(valid) v(dec)

* Seven decisions bisect 12 mV at VDD/2 (94 uV), then three bisect 1.5 mV
* around that trip at 0.625 VDD (188 uV). The second search is shifted by
* half its resolution, so that one of its bins is centred on the first trip
* and an offset that does not change with the common mode reads as none.
*
* The decisions near a trip must come late in the conversion. A search at
* 0.625 VDD whose last decisions fell early in a conversion read 0.1 mV off at
* tt, most likely because the large bottom plates that had just switched were
* still settling and drove a current through the 100 Ohm.
*
* The run stops at every edge of VALID through a single stop, set anew before
* each resume. The level for the next decision is set at the rising edge,
* about 10 ns ahead of the next comparator clock.
.control
let half = supply / 2
let span_mid = 12e-3
let span_high = 1.5e-3
let steps_mid = 7
let decisions = 10
let index = 0
let rising = 1
let low = -span_mid / 2
let high = span_mid / 2
let level = 0
let common = cmmid
let stop_time = first_edge + 400e-9
stop when v(valid) gt $&half
tran 1n $&stop_time

while index lt decisions
  let now = time[length(time) - 1]
  if now ge stop_time
    break
  end
  if rising
    let decision = v(dec)[length(v(dec)) - 1]
    if decision gt half
      let high = level
    else
      let low = level
    end
    let index = index + 1
    if index eq steps_mid
      let trip_mid = (low + high) / 2
      let centre = trip_mid + span_high / 2 ^ (decisions - steps_mid + 1)
      let low = centre - span_high / 2
      let high = centre + span_high / 2
      let common = cmhigh
    end
    if index lt decisions
      let level = (low + high) / 2
      let plus = common - level / 2
      let minus = common + level / 2
      alter vdp dc = $&plus
      alter vdm dc = $&minus
      delete all
      stop when v(valid) lt $&half
      let rising = 0
      resume
    end
  else
    delete all
    stop when v(valid) gt $&half
    let rising = 1
    resume
  end
end

* A search that ran into the end of its span, or a run that ended early, has
* no trip to report.
if index eq decisions
  let trip_high = (low + high) / 2
  let edge_mid = abs(trip_mid) gt span_mid / 2 - span_mid / 2 ^ steps_mid
  let edge_high = abs(trip_high - centre) gt span_high / 2 - span_high / 2 ^ (decisions - steps_mid)
  if edge_mid or edge_high
    echo "fit_core: a search reached the end of its span"
  else
    let offset_mv = 1000 * trip_mid
    let offset_high_mv = 1000 * trip_high
    echo "offset_mv = $&offset_mv"
    echo "offset_high_mv = $&offset_high_mv"
  end
else
  echo "fit_core: the run ended after $&index decisions"
end

* model_fit.py reads the capacitors of the array in a control block of its own,
* since the extracted array holds one instance a unit.
.endc

.end
