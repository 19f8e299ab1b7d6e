fit_comparator: comparator decision times, for the model fit
* ----------------------------------------------------------------------------
* fit_comparator.sp    comparator decision times for the model fit
* ----------------------------------------------------------------------------

* The decisions of the comparator_noise testbench, without its held
* instances, which took that transient to 17 CPU-s at tt even shorted by
* 1 nH feeds. The integration times set the bandwidth of fit_noise.sp.

.param lsb    = {vdd/2048}
.param cmmid  = {vdd/2}
.param cmhigh = {0.625*vdd}
.param cmlow  = {0.375*vdd}
.param large  = 0.45
.csparam supply = {vdd}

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

.control

* ----------------------------------------------------------------------------
* Decisions
* ----------------------------------------------------------------------------

save v(clk) v(clk2) v(clk3) v(clk4) v(decm) v(validm) v(dech) v(validh) v(decl) v(validl) v(deck) v(validk)
save v(xmid.latchp) v(xmid.latchn) v(xhigh.latchp) v(xhigh.latchn) v(xmid.delay1) v(xmid.delay2)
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

if right
  let decision_ns = 1e9*(decision_mid + decision_high + abs(decision_mid - decision_high))/2
  let decision_large_ns = 1e9*(decision_large + decision_swap + abs(decision_large - decision_swap))/2
  print decision_ns decision_large_ns lag_gates
  let integration_mid_ns  = 1e9*integration_mid
  let integration_high_ns = 1e9*integration_high
  print integration_mid_ns integration_high_ns
  let valid_lag_ns = 1e9*(valid_mid - dec_mid)
  print valid_lag_ns
else
  echo "decision_ns = failed"
  echo "decision_large_ns = failed"
end

.endc

.end
