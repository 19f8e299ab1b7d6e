* ----------------------------------------------------------------------------
* comparator.spice    StrongARM comparator with valid detection
* ----------------------------------------------------------------------------

.subckt comparator inp inn clk outp outn dec valid VDD VSS

* ----------------------------------------------------------------------------
* Latch core
* ----------------------------------------------------------------------------

* tail and input pair
Xtail    tail   clk    VSS    VSS  sky130_fd_pr__nfet_01v8 w=2  l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; long device holds the pair near 50 uA a side at mid common mode, in weak inversion
Xinputp  drainp inp    tail   VSS  sky130_fd_pr__nfet_01v8 w=48 l=0.5  ad=13.92 as=13.92 pd=96.58 ps=96.58 ; width sets gm/Id and drain charge for noise, area keeps offset sigma near 1 mV
Xinputn  drainn inn    tail   VSS  sky130_fd_pr__nfet_01v8 w=48 l=0.5  ad=13.92 as=13.92 pd=96.58 ps=96.58 ; matched to Xinputp

* cross-coupled pairs
Xcrossnp latchp latchn drainp VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; l=0.3 for matching, since its threshold step is referred to the input
Xcrossnn latchn latchp drainn VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58  ; matched to Xcrossnp
Xcrosspp latchp latchn VDD    VDD  sky130_fd_pr__pfet_01v8 w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; narrow, adds little latch-node load and conducts only late in the decision
Xcrosspn latchn latchp VDD    VDD  sky130_fd_pr__pfet_01v8 w=2  l=0.3  ad=0.58  as=0.58  pd=4.58  ps=4.58  ; matched to Xcrosspp

* precharge
Xresetp  latchp clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; restores a latch node in 1 ns at ss_cold
Xresetn  latchn clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; as Xresetp
Xresetdp drainp clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; restores a pair drain in 1.7 ns at ss_cold
Xresetdn drainn clk    VDD    VDD  sky130_fd_pr__pfet_01v8 w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  ; as Xresetdp

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------

* The output inverters have a high switching threshold and the valid NAND a
* low one. A latch node that falls slowly near metastability then moves outp
* or outn before the NAND, and valid cannot overtake dec.
Xoutpn   outp   latchp VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak pull-down raises the threshold
Xoutpp   outp   latchp VDD    VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; strong pull-up raises the threshold
Xoutnn   outn   latchn VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as Xoutpn
Xoutnp   outn   latchn VDD    VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; as Xoutpp

* NOR latch, set by outp and cleared by outn
Xholdn1  hold   outp   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum
Xholdn2  hold   dec    VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum
Xholdp1  holdup outp   VDD    VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; stacked, so twice the NMOS width
Xholdp2  hold   dec    holdup VDD  sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; stacked, so twice the NMOS width
Xdecn1   dec    outn   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum
Xdecn2   dec    hold   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum
Xdecp1   decup  outn   VDD    VDD  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 ; raises dec into a buf_1 and 5 fF well ahead of valid
Xdecp2   dec    hold   decup  VDD  sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58 ; as Xdecp1

* valid NAND, then four stages that keep valid two gate delays behind dec
Xdonep1  done   latchp VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak pull-up lowers the threshold
Xdonep2  done   latchn VDD    VDD  sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; as Xdonep1
Xdonen1  done   latchp donedn VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; strong stack lowers the threshold
Xdonen2  donedn latchn VSS    VSS  sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 ; as Xdonen1
Xdelay1n delay1 done   VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xdelay1p delay1 done   VDD    VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; minimum inverter
Xdelay2n delay2 delay1 VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xdelay2p delay2 delay1 VDD    VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; minimum inverter
Xdelay3n delay3 delay2 VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xdelay3p delay3 delay2 VDD    VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; minimum inverter
Xvalidn  valid  delay3 VSS    VSS  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives a buf_1 and 5 fF
Xvalidp  valid  delay3 VDD    VDD  sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 ; drives a buf_1 and 5 fF

.ends comparator
