annex-dial whole-circuit conversions after long pauses of EX_CLK
* ----------------------------------------------------------------------------
* tracking_pause.sp    conversions after 1 ms and 100 ms of tracking
* ----------------------------------------------------------------------------

.include adc_bench.spice

* ----------------------------------------------------------------------------
* Boosted gate nets
* ----------------------------------------------------------------------------

* The only inner nets that the deck reads. Each probe gives a boosted gate
* above the level that its switches pass: the shared gate of the P-side
* bottom-plate switches, and the gate of the P top-plate reset switch.
EPASS drive_pass 0 xcore.xdac.vin_gate  vin  1
ETOP  drive_top  0 xcore.xdac.xtp.gate  vcmt 1

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param vin_frac    = 0.50048828125
.param vin_late    = 0.25048828125
.param tm          = 0
.param tcode       = 0
.param period      = 500n
.param allowance   = 350n
.param pause_short = 1m
.param pause_long  = 100m
.param max_step    = 5u

* Each pause starts after the conversion time that the specification allows,
* so the tracking phase lasts at least the pause at every corner.
.param edge_reset     = 150n
.param edge_short     = {pause_short + edge_reset + allowance}
.param edge_discarded = {pause_long + edge_short + allowance}
.param edge_valid     = {edge_discarded + period}
.param stop_time      = {edge_valid + allowance + 10n}

.csparam supply = {vdd}

* VIN moves from the centre of code 512 to that of code 256 150 ns before the
* first sampling edge after the long pause, the shortest tracking phase at
* 2 MS/s. The P bottom plates follow it and kick the top plates, which only
* the drained top-plate switches can restore, so that conversion shows what
* the discard rule guards.
.param vin_move = {edge_discarded - 150n}
VIN  vin_src 0 pwl(0 {vin_frac * vdd} {vin_move} {vin_frac * vdd} {vin_move + 2n} {vin_late * vdd})
VRST rst_src 0 pwl(0 0 60n 0 60.1n {vdd})
VCLK clk_src 0 pwl(0 0
+ {edge_reset}     0 {edge_reset + 0.1n}     {vdd} {edge_reset + period / 2}     {vdd} {edge_reset + period / 2 + 0.1n}     0
+ {edge_short}     0 {edge_short + 0.1n}     {vdd} {edge_short + period / 2}     {vdd} {edge_short + period / 2 + 0.1n}     0
+ {edge_discarded} 0 {edge_discarded + 0.1n} {vdd} {edge_discarded + period / 2} {vdd} {edge_discarded + period / 2 + 0.1n} 0
+ {edge_valid}     0 {edge_valid + 0.1n}     {vdd} {edge_valid + period / 2}     {vdd} {edge_valid + period / 2 + 0.1n}     0)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The pauses are quiet and leak on a millisecond scale, so max_step is
* microseconds. The source corners and the logic events cut the step back at
* every EX_CLK edge, and each conversion runs at the steps of its own edges.
.tran 1n {stop_time} 0 {max_step}
.save v(ex_clk) v(done) v(sample) v(vin) v(vcmt) v(drive_pass) v(drive_top)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

.control
run
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(ex_clk) v(done) v(sample) v(vin) v(vcmt) v(drive_pass) v(drive_top) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)

* Tracking phases ahead of the short and the long pause
let half = supply / 2
meas tran short_begin when v(sample)=$&half rise=2
meas tran short_end   when v(sample)=$&half fall=2
meas tran long_begin  when v(sample)=$&half rise=3
meas tran long_end    when v(sample)=$&half fall=3
let tracking_short_us = (short_end - short_begin) * 1e6
let tracking_long_ms  = (long_end - long_begin) * 1e3
print tracking_short_us tracking_long_ms

* Gate drives as EX_CLK crosses mid-rail at each sampling edge, while every
* switch still conducts. The edge is found on the waveform, because $& gives
* six digits and would move an edge near 100 ms by up to half a microsecond.
meas tran drive_pass_reset_v     find v(drive_pass) when v(ex_clk)=$&half rise=1
meas tran drive_pass_short_v     find v(drive_pass) when v(ex_clk)=$&half rise=2
meas tran drive_pass_discarded_v find v(drive_pass) when v(ex_clk)=$&half rise=3
meas tran drive_pass_valid_v     find v(drive_pass) when v(ex_clk)=$&half rise=4
meas tran drive_top_reset_v      find v(drive_top)  when v(ex_clk)=$&half rise=1
meas tran drive_top_short_v      find v(drive_top)  when v(ex_clk)=$&half rise=2
meas tran drive_top_discarded_v  find v(drive_top)  when v(ex_clk)=$&half rise=3
meas tran drive_top_valid_v      find v(drive_top)  when v(ex_clk)=$&half rise=4
quit
.endc

.end
