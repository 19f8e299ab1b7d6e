* ----------------------------------------------------------------------------
* offset_search.spice    test-mode and direct offset searches
* ----------------------------------------------------------------------------

.save v(tdec)

* Both searches halve their span once a test cycle. The level for each edge is
* set 60 ns ahead of it, and the decision of the edge before is read then.
* The test-mode reading is the VIN transition above the ideal one, in LSB. The
* direct reading is the comparator's own trip, (inp - inn), referred to VIN
* through the nominal attenuation a = 0.5.
*
* The run stops at each reading through a single 'time ge' stop, set anew
* before every resume. A list of 'time =' stops set up front can be skipped,
* which reads every later decision a cycle late.
.control
let supply = @vdd[dc]
let lsb = supply / 1024
let attenuation = 0.5
let steps = 9
let span = 8 * lsb
let clock = @vclk[pulse]
let first_edge = clock[2]
let cycle = clock[6]
let middle = supply / 2
* The test-mode search starts at the ideal transition into TCODE, read back
* from the bit sources, so any TCODE gives its level error against the
* direct offset.
let code = (512 * @vtc9[dc] + 256 * @vtc8[dc] + 128 * @vtc7[dc] + 64 * @vtc6[dc] + 32 * @vtc5[dc] + 16 * @vtc4[dc] + 8 * @vtc3[dc] + 4 * @vtc2[dc] + 2 * @vtc1[dc] + @vtc0[dc]) / supply
let transition = code * lsb
let late = 0

* search 0 moves VIN in test mode, search 1 the comparator inputs directly
let index = 0
let low = transition - span
let high = transition + span
let level = (low + high) / 2
alter vin dc = $&level
let stop_at = first_edge + cycle - 60e-9
stop when time ge $&stop_at
let stop_time = first_edge + (2 * steps + 1) * cycle
tran 1n $&stop_time

while index lt 2 * steps
  let now = time[length(time) - 1]
  if now gt stop_at + cycle / 2
    let late = 1
  end
  let decision = v(tdec)[length(v(tdec)) - 1]
  if decision > supply / 2
    let high = level
  else
    let low = level
  end
  let index = index + 1

  if index eq steps
    let offset_tm_lsb = ((low + high) / 2 - transition) / lsb
    alter vin dc = $&middle
    alter rdp = 100
    alter rdm = 100
    let low = -span * attenuation
    let high = span * attenuation
  end
  let level = (low + high) / 2
  if index lt steps
    alter vin dc = $&level
  else
    let plus = middle - level / 2
    let minus = middle + level / 2
    alter vdp dc = $&plus
    alter vdm dc = $&minus
  end

  if index lt 2 * steps
    let stop_at = first_edge + (index + 1) * cycle - 60e-9
    delete all
    stop when time ge $&stop_at
    resume
  end
end

let offset_direct_mv = (low + high) / 2 * 1000
let offset_direct_lsb = (low + high) / 2 / attenuation / lsb
echo offset_tm_lsb = $&offset_tm_lsb
echo offset_direct_mv = $&offset_direct_mv
echo offset_direct_lsb = $&offset_direct_lsb

* A search that ran into the end of its span, or a reading taken late, has
* no trip to report.
let largest = max(abs(offset_tm_lsb), abs(offset_direct_lsb))
if (largest lt 7.5) and (late eq 0)
  let offset_diff_lsb = abs(offset_tm_lsb - offset_direct_lsb)
  echo offset_diff_lsb = $&offset_diff_lsb
else
  echo testmode: a search reached the end of its span or read a decision late, so no difference is printed
end
quit
.endc
