fit_noise: comparator input-referred noise estimated from .noise, for the model fit
* ----------------------------------------------------------------------------
* fit_noise.sp    comparator noise estimate for the model fit
* ----------------------------------------------------------------------------

* The held instances and the .noise estimate of the comparator_noise
* testbench. bands.spice, written by scripts/model_fit.py, gives the noise
* bandwidths 1/(2 T_int) that fit_comparator.sp measured.
.include bands.spice

.param lsb    = {vdd/2048}
.param cmmid  = {vdd/2}
.param cmhigh = {0.625*vdd}
.param cmlow  = {0.375*vdd}
.param large  = 0.45
.csparam supply = {vdd}

* Sparse 1.3, because KLU gives wrong results in .noise
.options sparse

Vsupply vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Integration phase held at DC for .noise
* ----------------------------------------------------------------------------

Xhold    vdd 0 0 vdd vdd clkhold sky130_fd_sc_hd__buf_4

* mid common mode
Vnm      nm 0 {cmmid}
Vprobem  probem 0 dc 0 ac 1
Enmp     nmp nm probem 0 0.5
Enmn     nmn nm probem 0 -0.5
Xnoisem  nmp nmn clkhold noutpm noutnm ndecm nvalidm vdd 0 comparator
Xndecm   ndecm   0 0 vdd vdd ndecmb   sky130_fd_sc_hd__buf_1
Xnvalidm nvalidm 0 0 vdd vdd nvalidmb sky130_fd_sc_hd__buf_1
Cndecm   ndecm   0 5f
Cnvalidm nvalidm 0 5f
Cnoutpm  noutpm  0 2f
Cnoutnm  noutnm  0 2f
Lfeedmp  vdd xnoisem.latchp 1e6
Lfeedmn  vdd xnoisem.latchn 1e6

* high common mode
Vnh      nh 0 {cmhigh}
Vprobeh  probeh 0 dc 0 ac 1
Enhp     nhp nh probeh 0 0.5
Enhn     nhn nh probeh 0 -0.5
Xnoiseh  nhp nhn clkhold noutph noutnh ndech nvalidh vdd 0 comparator
Xndech   ndech   0 0 vdd vdd ndechb   sky130_fd_sc_hd__buf_1
Xnvalidh nvalidh 0 0 vdd vdd nvalidhb sky130_fd_sc_hd__buf_1
Cndech   ndech   0 5f
Cnvalidh nvalidh 0 5f
Cnoutph  noutph  0 2f
Cnoutnh  noutnh  0 2f
Lfeedhp  vdd xnoiseh.latchp 1e6
Lfeedhn  vdd xnoiseh.latchn 1e6

.control

* ----------------------------------------------------------------------------
* Noise in the integration phase
* ----------------------------------------------------------------------------

op

* A latched state shows as drains far apart or one feed carrying no current
let pair_mid  = abs(v(xnoisem.drainp) - v(xnoisem.drainn)) lt 0.05
let pair_mid  = pair_mid and (v(xnoisem.drainp) - v(xnoisem.tail) gt 0.2)
let pair_mid  = pair_mid and (i(lfeedmp) gt 1e-6) and (abs(i(lfeedmp) - i(lfeedmn)) lt 0.2*i(lfeedmp))
let pair_high = abs(v(xnoiseh.drainp) - v(xnoiseh.drainn)) lt 0.05
let pair_high = pair_high and (v(xnoiseh.drainp) - v(xnoiseh.tail) gt 0.2)
let pair_high = pair_high and (i(lfeedhp) gt 1e-6) and (abs(i(lfeedhp) - i(lfeedhn)) lt 0.2*i(lfeedhp))
let held = pair_mid and pair_high
let current_mid_ua  = 1e6*i(lfeedmp)
let current_high_ua = 1e6*i(lfeedhp)
print current_mid_ua current_high_ua
set held = "$&held"

noise v(xnoisem.latchp, xnoisem.latchn) vprobem dec 20 500 $&band_mid
noise v(xnoiseh.latchp, xnoiseh.latchn) vprobeh dec 20 500 $&band_high

if $held
  let lsb_volts = supply/2048
  let noise_lsb_mid  = noise2.inoise_total/lsb_volts
  let noise_lsb_high = noise4.inoise_total/lsb_volts
  let noise_lsb = (noise_lsb_mid + noise_lsb_high + abs(noise_lsb_mid - noise_lsb_high))/2
  print noise_lsb noise_lsb_mid noise_lsb_high
else
  echo "noise_lsb = failed"
  echo "noise_lsb_mid = failed"
  echo "noise_lsb_high = failed"
end

.endc

.end
