=================
Logic flow notes
=================

The SAR logic (``sar_logic``) is taken through the kit's stock
OpenROAD flow on sky130hd, from synthesis to the routed and extracted design,
by ``flow/run.sh``. The slow and fast corners are then timed one at a time on
the routed design with its extracted parasitics and a 5 % derate, and
``scripts/flow_report.py`` prints the figures. ``make flow`` runs both and
writes the slow-corner logic delay into ``benches/logic_delay.spice`` for the
d_cosim bridges of the whole-circuit testbenches.

1 Clocks
--------

The logic has two clocks. EX_CLK starts each conversion and has a period of
500 ns at 2 MS/s. VALID captures each comparator decision and has no fixed
period, so it is given the shortest decision cycle of the whole-circuit
conversions at each corner. DEC must settle ahead of VALID at the logic's
pins, and the analog core passes VALID through one delay cell that DEC does
not pass (section 5).

The table below gives the edges of the three conversions of ``signoff sim``
of ``convert`` at ss_cold and at ff_hot (vin_frac = 0, 0.5 and 1, schematic
with the extracted comparator), read at VDD/2 at the logic's pins. The
logic's outputs carried the delays of the flow run before the one in
section 4 (1.750 ns to CLKC_REQ, 5.612 ns to the others).

=============================================== ========== ==========
Interval                                        ss_cold    ff_hot
=============================================== ========== ==========
VALID to VALID, shortest of 27                  21.13 ns   10.93 ns
EX_CLK rising to the first VALID, earliest      33.3 ns    17.3 ns
DEC ahead of VALID, least of every decision     1.033 ns   0.427 ns
DEC held after VALID, least                     19.97 ns   10.46 ns
=============================================== ========== ==========

The ff_hot runs carry the slow corner's logic delays, so the real cycle at
the fast corner is shorter by about twice the difference in the request
delay (1.69 ns slow, 0.53 ns fast), near 8.6 ns. The constraints use a
period of 19.0 ns at the slow corner and 8.0 ns at the fast corner, and the
flow, which holds both corners at once, takes the fast one. DEC is given a
lead of 0.3 ns at both corners, the least that the dec_lead row holds, and
not the 1.03 ns and 0.43 ns measured, so that a conversion that passes the
row cannot miss the logic's setup.

2 Constraints
-------------

The constraints are in ``flow/sar_logic.sdc``. Each control of the analog
core must follow its EX_CLK or VALID edge within 6 ns, which is set as a
maximum delay from both clocks, and from the VALID pin to CLKC_REQ. The plan
gave the logic 3 ns for each of its two passes in a decision. The first flow
run missed that by 1.972 ns at the slow corner (VALID to DN[2], 4.972 ns), so
the budget was raised to 6 ns after a review of the change (design review,
section 5). A conversion at ss_cold grows by about 20 ns for each added
nanosecond of logic delay, so 6 ns gives about 252 ns against the
specification's 350 ns. The crossings are timed as the design uses them.

=============================== ======================== ====================================================
Path                            Constraint               Reason
=============================== ======================== ====================================================
EX_CLK to VALID (start toggle)  max delay, one period    first decision comes 17.1 ns or more after the sampling edge
EX_CLK to VALID, hold           false path               last VALID edge is at least 150 ns before the next sampling edge
VALID to EX_CLK (busy)          max delay 150 ns         a conversion ends at least 150 ns before the next sampling edge
VALID to EX_CLK, hold           false path               first VALID edge follows a sampling edge by the sampling phases
RST_N to VALID registers        false path               VALID stays low from reset until a conversion starts
RST_N to SAMPLE                 false path               SAMPLE is held low through a reset, far longer than the logic delay
=============================== ======================== ====================================================

The ports are driven and loaded as in adc_core and the testbench. The table
below lists the settings.

=========================== =====================================================================
Port                        Setting
=========================== =====================================================================
DEC, VALID                  driven by buf_1, DEC settles 0.3 ns before VALID at both corners, holds 7.2 ns
EX_CLK, RST_N, TM, TCODE    driven by buf_2, RST_N, TM and TCODE change 250 ns from a sampling edge
SAMPLE                      buf_2 input and 5 fF of wiring
CLKC_REQ                    and2_2 input and 5 fF
BOOST                       two inv_1 inputs and 5 fF
UP, DN                      inv_1 and buf_1 inputs and 5 fF
DOUT, DONE, TDEC            buf_1 input and 5 fF, read at the next sampling edge
=========================== =====================================================================

The hold time of DEC is the least settling time before a comparator clock
in the whole-circuit runs (whole-circuit design notes, section 10).

3 Flow settings
---------------

The flow settings are in ``flow/config.mk``. The table below lists those
that differ from the platform's defaults.

================================ ====================================================
Setting                          Value
================================ ====================================================
CORNERS                          slow fast
SLOW_LIB_FILES                   sky130_fd_sc_hd__ss_n40C_1v60 (ss_cold)
FAST_LIB_FILES                   sky130_fd_sc_hd__ff_100C_1v95 (ff_hot)
Die, core                        100 um by 100 um, core inset 10 um
PLACE_DENSITY                    0.55
CTS_BUF_LIST                     clkbuf_4, clkbuf_8
HOLD_SLACK_MARGIN                0.1 ns
SKIP_CTS_REPAIR_TIMING           1, repair in POST_CTS_TCL (``flow/post_cts.tcl``)
Derate                           0.95 early, 1.05 late, cells and nets
NUM_CORES, OR_SEED               2, 7
================================ ====================================================

With the same port loads, a clock tree of clkbuf_16 gave 0.18 ns more VALID
latency and 16 uW more power than the smaller buffers, with the same routing
result.

4 Results
---------

The figures below come from ``make flow`` (``flow/run.sh build/flow`` and
``scripts/flow_report.py build/flow --bridge benches/logic_delay.spice``)
with the constraints above. The slacks, derate and delays are timed on the
routed design with its extracted parasitics and one corner loaded at a time.

=============================== ============ ===========================================
Figure                          Value        Note
=============================== ============ ===========================================
Setup slack, slow               0.052 ns     DEC to TDEC                  
Hold slack, slow                0.930 ns
Setup slack, fast               0.265 ns     DEC to BITS[4]
Hold slack, fast                0.295 ns
Derate read back                5.00 %       worst setup and hold paths, with and without
Route violations                0            detailed-route DRC 0, antenna nets 0
Design area                     3435 um2
Cells                           323          without fill and tap cells
Logic power, tt                 78.0 uW      activity below
Logic delay, slow               5.623 ns     slowest capacitor control
Request delay, slow             1.728 ns     VALID pin to CLKC_REQ
=============================== ============ ===========================================

The derate is read back by timing the worst setup and hold paths of each
corner with and without it and comparing the launch-side pin delays. The
power is OpenROAD's report_power at tt with the routed parasitics. It assumes
EX_CLK at 2 MHz, VALID at a mean of 20 MHz (ten decisions in each 500 ns),
DEC changing at half of the decisions and RST_N, TM and TCODE static.

Both delays are written to ``benches/logic_delay.spice``. Every
whole-circuit testbench gives every logic output the request delay, and
every output but CLKC_REQ the rest of the slowest delay as well, at every
corner. The capacitors therefore switch 3.9 ns after the request falls, as
in the routed logic at the slow corner.

The worst setup path at both corners is the DEC input. With the measured
leads in the constraints (1.03 ns slow, 0.42 ns fast), the run before this one
gave 0.430 ns of setup slack at the slow corner (SEEN_TOGGLE register to
DN[0]), 0.358 ns at the fast corner (DEC to BITS[4]), 0.929 ns and 0.295 ns
of hold slack, 3438 um2, 324 cells, 77.6 uW, 5.570 ns and 1.692 ns. With the
comparator's own lead of 0.14 ns in the constraints, the run before that
gave 0.110 ns of setup slack at the slow corner (DEC to the TDEC register),
0.105 ns at the fast corner (DEC to BITS[8]), 0.931 ns and 0.299 ns of hold
slack, 3482 um2, 325 cells, 79.2 uW, 5.612 ns and 1.750 ns.

The first flow run, against the 3 ns budget and a 17.0 ns VALID period, gave
-1.972 ns of setup slack at the slow corner (VALID to DN[2], through 1.57 ns
of pin drive and clock tree, the end toggle and the busy decode), 0.987 ns of
hold slack there, 0.292 ns and 0.311 ns at the fast corner, no route
violation, 3955 um2, 372 cells and 79.4 uW.

One run of ``make flow`` with the measured leads took 159.8 s of CPU time,
user plus system, and 2 min 9 s of wall time on two threads
(``/usr/bin/time -v make flow``).

5 DEC lead over VALID
---------------------

The comparator sets DEC through its output inverters and its NOR latch, and
VALID through its NAND and three inverters, and adc_core carries each to the
logic through a ``buf_1``. That lag alone let DEC lead VALID by 0.143 ns at
ff_hot, and the fast-corner setup slack of 0.105 ns rested on it. Comparator
mismatch, a drawn output stage or routing skew could take that away, and a
DEC that arrives after VALID flips a bit.

VALID now passes a ``clkdlybuf4s50_1`` in adc_core ahead of its ``buf_1``,
and DEC does not. The project's own row ``dec_lead`` holds the least lead of
every decision in a conversion (``dec_lead_ns`` of ``convert``, measured at
VDD/2 at the core's outputs) to at least 0.3 ns at every corner, at
vin_frac = 0, 0.5 and 1. A decision that repeats the previous bit leaves DEC
still and is not counted.

The table below gives the least lead and the longest conversion of the three
inputs at each corner, before and after the change (``signoff sim
signoff/annex_dial.toml convert --corner CORNER``, schematic with the
extracted comparator, logic delays of 1.750 ns and 5.612 ns in both).

======== ============ ============ =============== ===============
Corner   Lead before  Lead after   Time before     Time after
======== ============ ============ =============== ===============
tt       0.204 ns     0.598 ns     146.4 ns        153.4 ns
ss_cold  0.368 ns     1.033 ns     228.9 ns        240.5 ns
ff_hot   0.143 ns     0.427 ns     120.0 ns        125.3 ns
======== ============ ============ =============== ===============

VALID passes the cell on both edges, and the handshake waits for each, so
every decision grows by about twice the cell's delay. With the delays of the
flow run with the measured leads (1.692 ns and 5.570 ns), the conversion_time row at
ss_cold and VIN = VDD reads 239.4 ns against the specification's 350 ns, and
the lead there is 1.081 ns (``signoff sim signoff/annex_dial.toml convert
--corner ss_cold --at vin_frac=1.0``).

Two mismatch samples at ff_hot and VIN = VDD, with the same flow delays,
gave leads of 0.422 ns and 0.439 ns against 0.433 ns without mismatch
(``signoff sim signoff/annex_dial.toml convert --corner ff_hot --at
vin_frac=1.0 --samples 2``). Two samples show a spread of about 0.01 ns
against 0.12 ns of margin at ff_hot, but not its tail, which was not
measured.

The model reads its decision time at the comparator's own VALID, and takes
the lag from DEC to VALID at the core's outputs from ``fit_timing``, which
now holds the cell. The fits gave a lag of 1.263 ns at ss_cold and 0.505 ns
at ff_hot, below the large-input decision times of 2.523 ns and 1.223 ns, as
the model requires (``signoff sim signoff/annex_dial.toml model_fit --corner
CORNER``). The model leaves out the cell's delay on the rising edge of VALID,
so its conversion is shorter than the transistors'. At tt it takes 146.8 ns
to 147.3 ns against 151.9 ns to 153.1 ns on the transistors, and the eight
ramp codes are as before the change: exact on the model, and one code high
at 700, 870 and 1020 on the transistors, so function_typical and
model_agreement are met at 1 LSB (``signoff sim signoff/annex_dial.toml ramp
--corner tt``). At ff_hot the codes are also as before (513, 701, 871 and
1021 on the transistors at the four inputs above mid-scale, exact on the
model), and the model takes 114.0 ns to 114.4 ns against 123.8 ns to
124.2 ns. At ss_cold every code is exact on both, and the model takes
230.3 ns to 231.2 ns against 235.3 ns to 240.5 ns. These runs came before the
bottom-plate drivers were matched. The final sign-off run of CI gave every
ramp code exactly at all three corners (note on the real-number model,
section 5), and a least lead of 0.420 ns at ff_hot and VIN = VDD.

The testmode row at tt reads 0.438 LSB at worst of its two samples, against
0.41 LSB in the sign-off run before the change (``signoff sim
signoff/annex_dial.toml testmode --corner tt``).
