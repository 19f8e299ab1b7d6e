* ----------------------------------------------------------------------------
* sample_switch.spice    bootstrapped top-plate switch
* ----------------------------------------------------------------------------

.subckt sample_switch in out on onb VDD VSS size=1
.param wpass={0.5*size}
.param wboot={0.8*(size+2)}

* Pass devices
Xpass_n    out     gate    in      VSS  sky130_fd_pr__nfet_01v8 w={wpass} l=0.15 ad={0.29*wpass} as={0.29*wpass} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)} ; 0.5 um per size step
Xpass_p    out     onb     in      VDD  sky130_fd_pr__pfet_01v8 w={wpass} l=0.15 ad={0.29*wpass} as={0.29*wpass} pd={2*(wpass+0.29)} ps={2*(wpass+0.29)} ; same width, conducts only near VDD

* Bootstrap capacitor
Xboot      top     bottom  sky130_fd_pr__cap_mim_m3_1 w={wboot} l=4 ; boost near 0.8 VDD, leaves room for the top plate to move

* Local release phase
* The slow fall comes from a long device whose gate sits at VDD. Gated by
* on directly, its channel coupled the edge of on into release and took the
* node 0.68 V below VSS.
Xrelease_n release on      slow    VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
Xslow      slow    VDD     VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow fall holds the bottom plate while the gate charges, l=2 let it dip 0.12 V below VSS at ss_cold
Xrelease_p release on      VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, fast rise

* Recharge while off
Xcharge    top     gate    VDD     top  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long channel, leaks the boost away at l=0.15
Xclear     bottom  release VSS     VSS  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 ; sinks the gate charging current without undershoot

* Gate discharge, only while both onb and release are high
* The hold PMOS keeps the node under the guard at VDD while the switch is on,
* so the guard never holds more than the boost across its channel.
Xguard     gate    VDD     hold    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; keeps hold at or below VDD
Xhold      hold    release VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, no current once settled
Xtail      hold    release tail    VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; opening edge well under 1 ns
Xdischarge tail    onb     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; as tail

* Boost while on
Xconnect   gate    link    top     top  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; closing edge near 1 ns
Xpreset    link    on      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 ; outdrives latch at the opening
Xkick      link    on      bottom  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, small node
Xlatch     link    gate    bottom  VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, so preset opens the connection first
Xfollow    bottom  gate    in      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow lift lets out reach in before the full boost

* estimated wire loads
Cwrelease  release VSS 1f
Cwlink     link    VSS 1f
Cwhold     hold    VSS 1f
Cwtail     tail    VSS 1f
Cwslow     slow    VSS 1f
.ends
