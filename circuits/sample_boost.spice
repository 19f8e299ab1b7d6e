* ----------------------------------------------------------------------------
* sample_boost.spice    shared bootstrap of the P-side pass gates
* ----------------------------------------------------------------------------

* gate_n drives the pass NMOS of every P bottom plate and gate_p their pass
* PMOS. Both close on current-limited edges. gate_n first rises to near
* 0.9 VDD with the capacitor's lower plate on VSS, then the lower plate is
* lifted to in, which puts gate_n near in + 0.9 VDD.
.subckt sample_boost in on gate_n gate_p VDD VSS

* ----------------------------------------------------------------------------
* Bootstrap capacitor
* ----------------------------------------------------------------------------

Xboot      top     bottom  sky130_fd_pr__cap_mim_m3_1 w=24 l=24 ; k of at least 0.85 at ss_cold with VIN at VDD, 1.84 V of drive at 1.98 V with high capacitors

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------

* off
Xoffb_n    offb    on      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xoffb_p    offb    on      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; fast rise at the opening

* release, fast rise and a slow fall that waits for the first step
Xrelease_n release on      rslow   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xrslow     rslow   VDD     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the fall with Xrelease_c
Xrelease_p release on      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; fast rise at the opening
Xrelease_c release VSS     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; lifted 10 ns (ff_hot) to 21 ns (ss_cold) after on
Xfeed      release lifted  feed    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; snaps release low once lifted rises
Xfeed_on   feed    on      VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; lets release rise freely at the opening

* lifted, the second step
Xlifted_n  lifted  release VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, high threshold
Xlifted_p  lifted  release VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; flips while clear still holds the lower plate

* late, high only once lifted is low and the lower plate is down
Xlate_a    late    lifted  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlate_b    late    bottom  VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; low threshold on the lower plate
Xlate_c    nor     lifted  VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlate_d    late    bottom  nor     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xopened_n  opened  late    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xopened_p  opened  late    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xdrain_n   drain   opened  VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one gate after preset
Xdrain_p   drain   opened  VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* ----------------------------------------------------------------------------
* Recharge while off
* ----------------------------------------------------------------------------

* The second PMOS keeps VDD from topping up the capacitor during the first
* step, which would raise k above the capacitor ratio.
Xcharge_a  top     gate_n  mid     top  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58 ps=8.58 ; long channel, its leakage drained 18 mV/us at ff_hot with l=0.15
Xcharge_b  mid     on      VDD     VDD  sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58 ps=8.58 ; recharges within a 20 ns off phase
Xclear     bottom  release VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 ; slow enough at the opening for gate_n to follow

* ----------------------------------------------------------------------------
* Discharge once the connection is open
* ----------------------------------------------------------------------------

Xguard     gate_n  VDD     hold    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; keeps hold at or below VDD
Xhold      hold    drain   VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds VDD under the guard while on
Xtail      hold    drain   tail    VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; gate_n below 0.3 V within 1 ns
Xdischarge tail    offb    VSS     VSS  sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; as tail

* ----------------------------------------------------------------------------
* First step, slow connection
* ----------------------------------------------------------------------------

Xslow      gate_n  slink   top     top  sky130_fd_pr__pfet_01v8 w=0.84 l=1    ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sets the first ramp on gate_n
Xslow_pre  slink   on      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xslow_kick slink   on      bottom  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* ----------------------------------------------------------------------------
* Second step, lift and opening
* ----------------------------------------------------------------------------

* The capacitor from link to the lower plate keeps the connection on while
* the lower plate rises in the lift and falls at the opening.
Xconnect   gate_n  link    top     top  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58 ; gate_n follows top as the lower plate falls
Xpreset    link    opened  VDD     VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; opens the connection ahead of the discharge
Xkick      link    lifted  bottom  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xlink_c    link    bottom  sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xfollow    bottom  gate_n  in      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the lift

* ----------------------------------------------------------------------------
* PMOS gates
* ----------------------------------------------------------------------------

Xopen      gate_p  on      VDD     VDD  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; fast opening
Xclose     gate_p  on      pslow   VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xpslow     pslow   VDD     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sets the closing ramp of gate_p

* estimated wire loads
Cwoffb     offb    VSS 2f
Cwrslow    rslow   VSS 2f
Cwfeed     feed    VSS 2f
Cwlifted   lifted  VSS 2f
Cwlate     late    VSS 2f
Cwnor      nor     VSS 2f
Cwopened   opened  VSS 2f
Cwdrain    drain   VSS 2f
Cwmid      mid     VSS 2f
Cwhold     hold    VSS 2f
Cwtail     tail    VSS 2f
Cwslink    slink   VSS 2f
Cwlink     link    VSS 2f
Cwpslow    pslow   VSS 2f
.ends sample_boost
