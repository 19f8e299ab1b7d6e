* ----------------------------------------------------------------------------
* conversion.spice    whole-ADC conversion setup shared by the benches
* ----------------------------------------------------------------------------

.include adc_bench.spice

* ----------------------------------------------------------------------------
* Conditions
* ----------------------------------------------------------------------------

.param vin_frac   = 0.5
.param tm         = 0
.param tcode      = 0
.param period     = 500n
.param first_edge = 150n
.param vin_step   = {first_edge + 100n}

VIN  vin_src 0 pwl(0 {prev_frac * vdd} {vin_step} {prev_frac * vdd} {vin_step + 2n} {vin_frac * vdd})
VCLK clk_src 0 pulse(0 {vdd} {first_edge} 100p 100p {period / 2} {period})
VRST rst_src 0 pwl(0 0 60n 0 60.1n {vdd})

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 1n {stop_time}
.save v(ex_clk) v(done) v(valid) v(dec) v(clkc_req) v(xcore.clk) v(xcore.vdacp) v(xcore.vdacm)
+ v(vcmt) v(vin) v(sample)
+ v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(boost) v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
+ v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
+ i(VDD) i(VRT)

.control
run
set wr_singlescale
set wr_vecnames
wrdata conversion.dat v(ex_clk) v(done) v(valid) v(dec) v(clkc_req) v(xcore.clk) v(xcore.vdacp) v(xcore.vdacm) v(vcmt) v(vin) v(sample) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0) v(boost) v(up8) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0) v(dn8) v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
quit
.endc
