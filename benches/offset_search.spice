* ----------------------------------------------------------------------------
* offset_search.spice    test-mode and direct offset searches
* ----------------------------------------------------------------------------

.save v(tdec)

* Both searches halve their span once a test cycle. The level for each edge is
* set 60 ns ahead of it, and the decision of the edge before is read then.
* The test-mode reading is the VIN transition above VDD/2, in LSB of VIN. The
* direct reading is the comparator's own trip, (inp - inn), referred to VIN
* through the nominal attenuation a = 0.5.
.control
let supply = @vdd[dc]
let lsb = supply / 1024
let attenuation = 0.5
let steps = 9
let span = 8 * lsb
let clock = @vclk[pulse]
let first_edge = clock[2]
let cycle = clock[6]
let stop_time = first_edge + (2 * steps + 1) * cycle

let index = 0
while index <= 2 * steps
  let stop_at = first_edge + index * cycle - 60e-9
  stop when time = $&stop_at
  let index = index + 1
end

* test-mode search on VIN
let low = supply / 2 - span
let high = supply / 2 + span
let level = (low + high) / 2
alter vin dc = $&level
tran 1n $&stop_time
let index = 0
while index < steps
  let level = (low + high) / 2
  alter vin dc = $&level
  resume
  let decision = v(tdec)[length(v(tdec)) - 1]
  if decision > supply / 2
    let high = level
  else
    let low = level
  end
  let index = index + 1
end
let offset_tm_lsb = ((low + high) / 2 - supply / 2) / lsb
echo offset_tm_lsb = $&offset_tm_lsb

* direct search on the comparator inputs, inp - inn = vdacm - vdacp
let middle = supply / 2
alter vin dc = $&middle
alter rdp = 100
alter rdm = 100
let low = -span * attenuation
let high = span * attenuation
let index = 0
while index < steps
  let level = (low + high) / 2
  let plus = supply / 2 - level / 2
  let minus = supply / 2 + level / 2
  alter vdp dc = $&plus
  alter vdm dc = $&minus
  resume
  let decision = v(tdec)[length(v(tdec)) - 1]
  if decision > supply / 2
    let high = level
  else
    let low = level
  end
  let index = index + 1
end
let offset_direct_mv = (low + high) / 2 * 1000
let offset_direct_lsb = (low + high) / 2 / attenuation / lsb
echo offset_direct_mv = $&offset_direct_mv
echo offset_direct_lsb = $&offset_direct_lsb

* A search that ran into the end of its span has no trip to report.
let largest = max(abs(offset_tm_lsb), abs(offset_direct_lsb))
if largest < 7.5
  let offset_diff_lsb = abs(offset_tm_lsb - offset_direct_lsb)
  echo offset_diff_lsb = $&offset_diff_lsb
else
  echo testmode: a search reached the end of its span, so no difference is printed
end
quit
.endc

