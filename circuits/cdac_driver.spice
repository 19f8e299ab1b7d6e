* ----------------------------------------------------------------------------
* cdac_driver.spice    tri-state P-side bottom-plate driver
* ----------------------------------------------------------------------------

* The enable devices sit at the output. A data device that is off then
* leaves its inner node at the level of the output, and the enable edge that
* follows pushes that node towards mid-rail rather than beyond a rail.
*
* Both paths have the on-resistance of a single 1 um PMOS per size step at
* tt, so the NMOS is narrowed rather than the PMOS widened, and the edges to
* VREFT keep their speed. Below size 1.85 the NMOS stays at twice the
* minimum width and the PMOS grows instead. The comparator's kickback
* divides between the top plates by every bottom-plate impedance, and a
* decided bit puts its P pair on one path and its M pair on the other, so
* unequal paths shift the threshold with the code.
.subckt cdac_driver bottom d en enb VREFT VREFB VDD VSS size=1
.param wpush={max(0.454*size, 0.84)}
.param wpull={4.2*wpush}

Xpull_en  bottom   enb  pull_mid VDD sky130_fd_pr__pfet_01v8 w={wpull} l=0.15 ad={0.29*wpull} as={0.29*wpull} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)} ; 4.2 times the NMOS, the stack matches the NMOS stack at tt
Xpull     pull_mid d    VREFT VDD sky130_fd_pr__pfet_01v8 w={wpull} l=0.15 ad={0.29*wpull} as={0.29*wpull} pd={2*(wpull+0.29)} ps={2*(wpull+0.29)} ; as pull_en
Xpush     push_mid d    VREFB VSS sky130_fd_pr__nfet_01v8 w={wpush} l=0.15 ad={0.29*wpush} as={0.29*wpush} pd={2*(wpush+0.29)} ps={2*(wpush+0.29)} ; twice the NMOS of the M inverter, so the stack matches it
Xpush_en  bottom   en   push_mid VSS sky130_fd_pr__nfet_01v8 w={wpush} l=0.15 ad={0.29*wpush} as={0.29*wpush} pd={2*(wpush+0.29)} ps={2*(wpush+0.29)} ; as push
.ends cdac_driver
