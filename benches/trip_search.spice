* ----------------------------------------------------------------------------
* trip_search.spice    comparator trip point by clocked bisection
* ----------------------------------------------------------------------------

.save v(dec)

* The deck drives the inputs from vsourcep and vsourcen and gives supply,
* period, read_at, steps, span, cmmid and cmhigh as csparams. Decision k is
* clocked near k * period and read at k * period + read_at, and the level for
* the next decision is set at that moment, so it has the rest of the period
* to settle through the source resistors.
*
* Each pass bisects at one common mode, then decides once on either side of
* the trip. The run stops at each reading through a single 'time ge' stop,
* set anew before every resume. A list of 'time =' stops set up front was
* skipped now and then, which read every later decision a period late.
.control
let per_pass = steps + 2
let decisions = 2 * per_pass
let threshold = supply / 2
let confirm = 0.5e-3
let late = 0

let index = 0
let low = -span / 2
let high = span / 2
let level = 0
let common = cmmid
let plus = common + level / 2
let minus = common - level / 2
alter vsourcep dc = $&plus
alter vsourcen dc = $&minus
let stop_at = read_at
stop when time ge $&stop_at
let stop_time = decisions * period
tran 0.1n $&stop_time

while index < decisions
  let now = time[length(time) - 1]
  if now gt stop_at + period / 2
    let late = 1
  end
  let decision = v(dec)[length(v(dec)) - 1]
  let pass = floor(index / per_pass)
  let step = index - pass * per_pass

  * bisection, then the two checks
  if step lt steps
    if decision > threshold
      let high = level
    else
      let low = level
    end
    let trip = (low + high) / 2
    if step lt steps - 1
      let level = trip
    else
      let level = trip + confirm
    end
  end
  if step eq steps
    let above = decision gt threshold
    let level = trip - confirm
  end
  if step eq steps + 1
    let below = decision lt threshold
    let inside = abs(trip) lt 0.45 * span
    if pass eq 0
      let trip_mid = trip
      let good_mid = inside and above and below
    else
      let trip_high = trip
      let good_high = inside and above and below
    end
    let low = -span / 2
    let high = span / 2
    let level = 0
    let common = cmhigh
  end

  let index = index + 1
  if index lt decisions
    let plus = common + level / 2
    let minus = common - level / 2
    alter vsourcep dc = $&plus
    alter vsourcen dc = $&minus
    let stop_at = index * period + read_at
    delete all
    stop when time ge $&stop_at
    resume
  end
end

* A trip at the end of the span, a check that disagrees with the bisection or
* a reading taken late means the comparator did not decide on its input.
let offset_mv = 1000 * trip_mid
let offset_high_mv = 1000 * trip_high
if good_mid and good_high and (late eq 0)
  print offset_mv offset_high_mv
else
  echo "offset_mv = failed"
  echo "offset_high_mv = failed"
end
.endc
