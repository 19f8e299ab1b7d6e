comparator_noise: input-referred noise of the comparator, estimated from .noise
* ----------------------------------------------------------------------------
* comparator_noise.sp    comparator noise estimate and decision time
* ----------------------------------------------------------------------------
*
* noise_lsb is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. It is made as follows.
*
* - A transient decision at +0.5 LSB gives the integration time T_int, from
*   clk crossing VDD/2 to the mean of the latch nodes falling to VDD/2. The
*   cross-coupled PMOS pair is still off until then (|Vtp| is 0.8 V to
*   1.05 V at 1.62 V over the corners), so the pair current is still being
*   integrated on the node capacitance.
* - A second instance is held in that phase at a DC operating point. clk is
*   high and the latch nodes are fed from VDD through 1 MH, a short at DC and
*   an open circuit over the whole analysis. The input pair then carries its
*   tail current in saturation, with the cross-coupled NMOS pair as cascode.
*   The operating point is checked, so that a latched one is never used.
* - .noise refers the noise of the latch-node difference to the input pins
*   and integrates it from 500 Hz (one bin of a 4096-point record at 2 MS/s)
*   up to the noise bandwidth of the integration window, 1/(2 T_int).
* - The rms value is divided by the comparator LSB, VDD/2048.
*
* The probe drives the pins directly, so the figure holds the comparator's own
* noise and leaves out the kT/C of the top plates.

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
* Decisions at 0.5 LSB, both common modes
* ----------------------------------------------------------------------------

Vclock   clockin 0 PULSE(0 {vdd} 5n 100p 100p 20n 40n)
Xclock   clockin 0 0 vdd vdd clk sky130_fd_sc_hd__buf_4
Xclock2  clockin 0 0 vdd vdd clk2 sky130_fd_sc_hd__buf_4
Xclock3  clockin 0 0 vdd vdd clk3 sky130_fd_sc_hd__buf_4
Xclock4  clockin 0 0 vdd vdd clk4 sky130_fd_sc_hd__buf_4

* mid common mode
Vsmp     smp 0 {cmmid+lsb/4}
Vsmn     smn 0 {cmmid-lsb/4}
Rsmp     smp inmp 1k
Rsmn     smn inmn 1k
Xcmp     inmp 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14
Xcmn     inmn 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14
Xmid     inmp inmn clk outpm outnm decm validm vdd 0 comparator
Xdecm    decm   0 0 vdd vdd decmb   sky130_fd_sc_hd__buf_1
Xvalidm  validm 0 0 vdd vdd validmb sky130_fd_sc_hd__buf_1
Cdecm    decm   0 5f
Cvalidm  validm 0 5f
Coutpm   outpm  0 2f
Coutnm   outnm  0 2f

* high common mode
Vshp     shp 0 {cmhigh+lsb/4}
Vshn     shn 0 {cmhigh-lsb/4}
Rshp     shp inhp 1k
Rshn     shn inhn 1k
Xchp     inhp 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14
Xchn     inhn 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14
Xhigh    inhp inhn clk2 outph outnh dech validh vdd 0 comparator
Xdech    dech   0 0 vdd vdd dechb   sky130_fd_sc_hd__buf_1
Xvalidh  validh 0 0 vdd vdd validhb sky130_fd_sc_hd__buf_1
Cdech    dech   0 5f
Cvalidh  validh 0 5f
Coutph   outph  0 2f
Coutnh   outnh  0 2f

* Start each latch at the opposite decision, so that dec must rise
.ic v(decm)=0 v(xmid.hold)={vdd} v(dech)=0 v(xhigh.hold)={vdd}

* ----------------------------------------------------------------------------
* First decision at 0.45 V and low common mode
* ----------------------------------------------------------------------------

Vslp     slp 0 {cmlow+large/2}
Vsln     sln 0 {cmlow-large/2}
Rslp     slp inlp 1k
Rsln     sln inln 1k
Xclp     inlp 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14
Xcln     inln 0 sky130_fd_pr__cap_mim_m3_1 w=45.14 l=45.14
Xlarge   inlp inln clk3 outpl outnl decl validl vdd 0 comparator
Xdecl    decl   0 0 vdd vdd declb   sky130_fd_sc_hd__buf_1
Xvalidl  validl 0 0 vdd vdd validlb sky130_fd_sc_hd__buf_1
Cdecl    decl   0 5f
Cvalidl  validl 0 5f
Coutpl   outpl  0 2f
Coutnl   outnl  0 2f

* Same inputs swapped, so that one decision of each sign is checked
Xlarge2  inln inlp clk4 outpk outnk deck validk vdd 0 comparator
Xdeck    deck   0 0 vdd vdd deckb   sky130_fd_sc_hd__buf_1
Xvalidk  validk 0 0 vdd vdd validkb sky130_fd_sc_hd__buf_1
Cdeck    deck   0 5f
Cvalidk  validk 0 5f
Coutpk   outpk  0 2f
Coutnk   outnk  0 2f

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
* Decisions
* ----------------------------------------------------------------------------

* The feeds are shorted during the transient, where those instances only idle
alter lfeedmp 1e-9
alter lfeedmn 1e-9
alter lfeedhp 1e-9
alter lfeedhn 1e-9
save v(clk) v(clk2) v(clk3) v(clk4) v(decm) v(validm) v(dech) v(validh) v(decl) v(validl) v(deck) v(validk)
save v(xmid.latchp) v(xmid.latchn) v(xhigh.latchp) v(xhigh.latchn) v(xmid.delay1) v(xmid.delay2)
* A largest step of 20 ps gave the integration times of a 2 ps step within
* 0.03 % and the same noise_lsb, in 15 CPU-s against 47 (tt, 1.62 V)
tran 20p 20n

let half = supply/2
let common_mid  = (v(xmid.latchp)+v(xmid.latchn))/2
let common_high = (v(xhigh.latchp)+v(xhigh.latchn))/2
meas tran clock_mid   when v(clk)=$&half  rise=1
meas tran clock_high  when v(clk2)=$&half rise=1
meas tran clock_large when v(clk3)=$&half rise=1
meas tran clock_swap  when v(clk4)=$&half rise=1
meas tran end_mid     when common_mid=$&half  fall=1
meas tran end_high    when common_high=$&half fall=1
meas tran valid_mid   when v(validm)=$&half rise=1
meas tran valid_high  when v(validh)=$&half rise=1
meas tran valid_large when v(validl)=$&half rise=1
meas tran valid_swap  when v(validk)=$&half rise=1
meas tran dec_mid     when v(decm)=$&half rise=1
meas tran gate_in     when v(xmid.delay1)=$&half fall=1
meas tran gate_out    when v(xmid.delay2)=$&half rise=1

let integration_mid  = end_mid - clock_mid
let integration_high = end_high - clock_high
let bandwidth_mid    = 1/(2*integration_mid)
let bandwidth_high   = 1/(2*integration_high)
let decision_mid     = valid_mid - clock_mid
let decision_high    = valid_high - clock_high
let decision_large   = valid_large - clock_large
let decision_swap    = valid_swap - clock_swap
let lag_gates        = (valid_mid - dec_mid)/(gate_out - gate_in)

* The positive inputs must end with dec high, the swapped one with dec low
let last = length(v(decm)) - 1
let right = (v(decm)[last] gt half) and (v(dech)[last] gt half)
let right = right and (v(decl)[last] gt half) and (v(deck)[last] lt half)

set bandmid  = "$&bandwidth_mid"
set bandhigh = "$&bandwidth_high"

if right
  let decision_ns = 1e9*(decision_mid + decision_high + abs(decision_mid - decision_high))/2
  let decision_large_ns = 1e9*(decision_large + decision_swap + abs(decision_large - decision_swap))/2
  print decision_ns decision_large_ns lag_gates
  let integration_mid_ns  = 1e9*integration_mid
  let integration_high_ns = 1e9*integration_high
  print integration_mid_ns integration_high_ns
else
  echo "decision_ns = failed"
  echo "decision_large_ns = failed"
end

* ----------------------------------------------------------------------------
* Noise in the integration phase
* ----------------------------------------------------------------------------

alter lfeedmp 1e6
alter lfeedmn 1e6
alter lfeedhp 1e6
alter lfeedhn 1e6
delete all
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

noise v(xnoisem.latchp, xnoisem.latchn) vprobem dec 20 500 $bandmid
noise v(xnoiseh.latchp, xnoiseh.latchn) vprobeh dec 20 500 $bandhigh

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
