* ----------------------------------------------------------------------------
* trip_search.spice    comparator trip point by clocked bisection
* ----------------------------------------------------------------------------

.save v(dec)

* The deck drives the inputs from vsourcep and vsourcen and gives supply,
* period, read_at, steps, span, cmmid and cmhigh as csparams. Decision k is
* clocked near k * period and read at k * period + read_at, and the level for
* the next decision is set at that moment, so it has the rest of the period
* to settle through the source resistors.
.control
let decisions = 2 * (steps + 2)
let stop_time = (decisions - 1) * period + read_at + 1e-9
let index = 0
while index < decisions
  let stop_at = index * period + read_at
  stop when time = $&stop_at
  let index = index + 1
end

let common = cmmid
let plus = common
let minus = common
alter vsourcep dc = $&plus
alter vsourcen dc = $&minus
tran 0.1n $&stop_time
let started = 0
let threshold = supply / 2
let confirm = 0.5e-3

* Bisection at each common mode, then one decision on either side of the trip
let pass = 0
while pass < 2
  if pass eq 1
    let common = cmhigh
  end
  let low = -span / 2
  let high = span / 2
  let level = 0
  if started eq 1
    let plus = common + level / 2
    let minus = common - level / 2
    alter vsourcep dc = $&plus
    alter vsourcen dc = $&minus
    resume
  end
  let started = 1
  let index = 0
  while index < steps
    let decision = v(dec)[length(v(dec)) - 1]
    if decision > threshold
      let high = level
    else
      let low = level
    end
    let index = index + 1
    if index < steps
      let level = (low + high) / 2
    else
      let level = (low + high) / 2 + confirm
    end
    let plus = common + level / 2
    let minus = common - level / 2
    alter vsourcep dc = $&plus
    alter vsourcen dc = $&minus
    resume
  end
  let trip = (low + high) / 2
  let above = v(dec)[length(v(dec)) - 1] gt threshold
  let level = trip - confirm
  let plus = common + level / 2
  let minus = common - level / 2
  alter vsourcep dc = $&plus
  alter vsourcen dc = $&minus
  resume
  let below = v(dec)[length(v(dec)) - 1] lt threshold

  * A trip at the end of the span, or a decision that disagrees with the
  * bisection, means the comparator did not decide on its input.
  let inside = abs(trip) lt 0.45 * span
  if pass eq 0
    let trip_mid = trip
    let good_mid = inside and above and below
  else
    let trip_high = trip
    let good_high = inside and above and below
  end
  let pass = pass + 1
end

let offset_mv = 1000 * trip_mid
let offset_high_mv = 1000 * trip_high
if good_mid and good_high
  print offset_mv offset_high_mv
else
  echo "offset_mv = failed"
  echo "offset_high_mv = failed"
end
.endc
