comparator_offset: input offset of the comparator from clocked decisions in a bisection
* ----------------------------------------------------------------------------
* comparator_offset.sp    comparator offset at two common modes
* ----------------------------------------------------------------------------

.param period  = 50n
.param decide  = 5n
.param read_at = 10n
.param steps   = 12
.param span    = 24m

.csparam supply  = {vdd}
.csparam period  = {period}
.csparam read_at = {read_at}
.csparam steps   = {steps}
.csparam span    = {span}
.csparam cmmid   = {vdd/2}
.csparam cmhigh  = {0.625*vdd}

* At the default reltol of 1e-3, ss_cold decisions 0.1 mV apart came out in
* the wrong order, from step error alone.
.options reltol=3e-4

Vsupply     vdd 0 {vdd}
Vcomparator vcomp 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and inputs
* ----------------------------------------------------------------------------

* clk rises about 1.1 ns after each multiple of the period. The input of the
* next decision is set at read_at and settles for 40 ns, eight time constants
* of the source resistors and plates at ss_cold, so neither the last level nor
* the kickback of the last decision is left on the plates.
Vclock  clockin 0 PULSE(0 {vdd} 1n 50p 50p {decide} {period})
Xclock  clockin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4

* CDAC source impedance and top plates
Vsourcep sourcep 0 dc {vdd/2}
Vsourcen sourcen 0 dc {vdd/2}
Rsourcep sourcep inp 1k
Rsourcen sourcen inn 1k
Xplatep  inp 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14
Xplaten  inn 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14

* ----------------------------------------------------------------------------
* Comparator and its loads
* ----------------------------------------------------------------------------

Xdut    inp inn clk outp outn dec valid vcomp 0 comparator
Xdecb   dec   0 0 vdd vdd decb   sky130_fd_sc_hd__buf_1
Xvalidb valid 0 0 vdd vdd validb sky130_fd_sc_hd__buf_1
Cdec    dec   0 5f
Cvalid  valid 0 5f
Coutp   outp  0 2f
Coutn   outn  0 2f

* ----------------------------------------------------------------------------
* Search and supply power
* ----------------------------------------------------------------------------

.save i(vcomparator)
.include trip_search.spice

.control
let cycles = 2 * (steps + 2) - 1
let until = cycles * period
meas tran charge integ i(vcomparator) from=0 to=$&until
let power_uw = -charge * supply / cycles * 20e6 * 1e6
print power_uw
.endc

.end
