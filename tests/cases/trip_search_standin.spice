* ----------------------------------------------------------------------------
* trip_search_standin.spice    comparator stand-in with known offsets
* ----------------------------------------------------------------------------

* dec goes high once inp - inn exceeds the offset of the present common mode.
* The plates follow the sources through 1 kOhm and 2 pF, as in the bench.

.param vdd            = 1.8
.param offset_mv      = 0
.param offset_high_mv = 0
.param stuck          = 0
.param period         = 50n

.csparam supply  = {vdd}
.csparam period  = {period}
.csparam read_at = 10n
.csparam steps   = 12
.csparam span    = 24m
.csparam cmmid   = {vdd/2}
.csparam cmhigh  = {0.625*vdd}

Vsourcep sourcep 0 dc {vdd/2}
Vsourcen sourcen 0 dc {vdd/2}
Rsourcep sourcep inp 1k
Rsourcen sourcen inn 1k
Cplatep  inp 0 2p
Cplaten  inn 0 2p

BD dec 0 v = {stuck ? 0 : (v(inp) - v(inn) > ((v(inp) + v(inn)) / 2 > 0.5625 * vdd ? offset_high_mv : offset_mv) * 1e-3 ? vdd : 0)}
