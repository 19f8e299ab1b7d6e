=============================================
Sampling switches and bottom-plate drivers
=============================================

1 P-side sampling network
=========================

1.1 Design
----------

Each of the 20 P-side bottom plates is connected to VIN by its own CMOS
transmission gate. The NMOS gates of all 20 share one net, ``vin_gate``, which
a single bootstrap circuit (``sample_boost``) drives to VIN plus k VDD while
the plates track. The PMOS gates share ``bottom_onb``, which the same block
drives from VDD to VSS. Sharing is possible because every P-side switch has VIN
as its source, and with bottom-plate sampling the opening of these switches
does not set the sampling instant. The top-plate switches have opened a few
nanoseconds earlier. Each half keeps its own pass devices, so the plates are
isolated from each other after sampling.

Both gate nets close on current-limited edges. A bottom plate that moves fast
drags the top plates, which the top-plate switches already hold at VCMT. At
1.98 V a step of VIN from VDD to 0 after code 1023 would otherwise move the P
top plate by 0.5 V to 1 V, which puts more than 1.98 V across the top-plate
switches. The closing runs in two steps, as in the first build:

1. When ``on`` rises, ``gate_p`` falls through a long pull-down (``Xpslow``,
   l = 2 um), and ``gate_n`` rises through the slow connection ``Xslow``
   (w = 0.84 um, l = 1 um) from the capacitor's upper plate, while ``Xclear``
   holds the lower plate at VSS. ``gate_n`` settles near k VDD. The second
   PMOS of the recharge path (``Xcharge_b``, gate on ``on``) keeps VDD from
   topping up the capacitor during this step, so k is set by the capacitor
   ratio alone.
2. ``release`` falls slowly through a long device into a 7 um by 7 um MIM
   load. When ``lifted`` flips, the fast connection ``Xconnect`` closes, a
   feedback device pulls ``release`` down, ``Xclear`` lets go, and the
   follower ``Xfollow`` (l = 2 um) lifts the lower plate to VIN. ``gate_n``
   ends at VIN + k VDD. The capacitor ``Xlink_c`` between ``link`` and the
   lower plate keeps the fast connection on while the lower plate rises.

The opening must keep every device within 1.98 V while ``gate_n`` falls from up
to 3.7 V. ``gate_p`` rises at once through ``Xopen``. The lower plate is pulled
to VSS by ``Xclear`` slowly enough that ``gate_n`` follows the upper plate
through the fast connection, again held on by ``Xlink_c``. Only once the lower
plate is down does ``late``, a NOR of ``lifted`` and the lower plate, rise. It
opens the fast connection through ``Xpreset``, and one gate later the guard
stack discharges ``gate_n`` to VSS. The hold PMOS keeps the node under the
guard at VDD while the switches conduct, so the guard holds no more than the
boost across its channel.

The capacitor recharges through ``Xcharge_a`` and ``Xcharge_b`` while ``on``
is low. The shortest off phase is that of the test mode, where one decision
leaves SAMPLE low for about 17 ns at tt, and the recharge is sized for it
(section 1.6).

1.2 Ports
---------

The subcircuit is ``sample_boost in on gate_n gate_p VDD VSS``, with the
following ports.

========= ======================================================================
Port      Function
========= ======================================================================
in        VIN, the source of every P-side pass device
on        High to conduct, ``bottom_on`` from the analog core
gate_n    Gate of every P-side pass NMOS (``vin_gate`` in the CDAC level)
gate_p    Gate of every P-side pass PMOS (``bottom_onb`` in the CDAC level)
VDD, VSS  Supply
========= ======================================================================

The block holds 34 MOS devices, a 24 um by 24 um bootstrap capacitor, two small
MIM capacitors and 2 fF of estimated wiring on each internal node. The
CDAC level adds 50 fF of estimated wiring on ``vin_gate`` and 60 fF on
``bottom_onb``.

1.3 Instance sizes
------------------

The pass devices are written into the CDAC level by ``scripts/cdac_netlist.py``.
Both pass devices of a half are 0.5 um wide per size step (l = 0.15 um), 14 um
in all for each type. CBOOST, C8 and C7 have the same switch time constant,
and the smaller halves use the minimum size. The table below gives the sizes.

======================== ========= ========= ============= ==================
Node                     Units     Pass size P driver      M driver
======================== ========= ========= ============= ==================
CBOOST A                 256       4         PMOS 6 um     PMOS 6 um, on
CBOOST B                 256       4         6             6
C8 halves (2)            128 each  2         3             3
C7 halves (2)            64 each   1         1.5           1.5
C6 to C1 halves (12)     32 to 1   1         1             1
C0A                      1         1         1             1
C0B                      1         1         NMOS 0.5 um   NMOS 0.5 um, on
VCMT to P top plate      2048      8         none          none
VCMT to M top plate      2048      8         none          none
P to M top plate (two)   2048      4 each    none          none
======================== ========= ========= ============= ==================

1.4 Results
-----------

The figures below come from the schematic, run with the ``sample_switch``
testbench (``signoff sim ... sample_switch``) at each corner. The testbench now
holds the whole CDAC level with every capacitor in its mid state after
sampling, and drives the phases through kit cells in the order of the analog
core. The on-resistance is the drop from VIN to the charge-weighted
bottom-plate voltage divided by the array current, on a 10 mV/ns ramp through
VDD/2. The tracking error is the rms of every harmonic of the charge-weighted
bottom-plate voltage over two periods of a 0.97 MHz sine of 0.944 VDD/2
amplitude. The power is the VDD current of the CDAC level at 2 MS/s with 200 ns
of tracking in each 500 ns cycle, which covers the shared bootstrap and the four
top-plate switches. The gate drive is ``vin_gate`` minus VIN, and
``boost_k_min`` is its smallest value over VIN = 0, VDD/2 - 0.1 V and VDD,
divided by VDD.

============================ ======= ======= ======= ===========
Figure                       tt      ss_cold ff_hot  Budget
============================ ======= ======= ======= ===========
ron_ohm                      114.6   129.6   97.7    1000
tracking_error_lsb           0.028   0.058   0.030   0.15
bootstrap_power_uw           3.27    2.51    5.13    20
gate_drive_vin0_v            1.658   1.509   1.802   none
gate_drive_mid_v             1.623   1.482   1.756   none
gate_drive_vdd_v             1.577   1.444   1.701   none
boost_k_min                  0.876   0.891   0.859   0.85
============================ ======= ======= ======= ===========

1.5 Closing edge
----------------

The ``device_voltage`` testbench (section 5) holds the analog core through a
step of VIN from VDD to 0 after code 1023 and from 0 to VDD after code 0. It
prints the fastest slew of the charge-weighted P bottom-plate voltage and the
largest excursion of the P top plate from VCMT, both counted from the moment
the P drivers let go. The table below gives the figures of that testbench
(``signoff sim ... device_voltage``, schematic, 1.98 V at every corner, and
``--at vdd=1.8`` at tt and ``--at vdd=1.62`` at ss_cold).

============================== ========= ========= ========= ========= =========
Figure                         tt 1.98 V ss 1.98 V ff 1.98 V tt 1.8 V  ss 1.62 V
============================== ========= ========= ========= ========= =========
array_slew_v_per_ns            0.252     0.228     0.281     0.195     0.116
top_excursion_v                0.096     0.098     0.085     0.087     0.073
gate_drive_vin0_v              1.823     1.842     1.806     1.661     1.511
gate_drive_vdd_v               1.728     1.757     1.695     1.572     1.442
============================== ========= ========= ========= ========= =========

The P bottom plates therefore slew at no more than 0.28 V/ns, and the top
plates stay within 0.10 V of VCMT while the bottom plates move. In the same
records ``bottom_on`` rises 5 ns (ff_hot), 6 ns (tt) and 13 ns (ss_cold) after
``top_on``, and ``gate_n`` covers 95 % of its rise 10 ns to 21 ns, 12 ns to 25 ns
and 20 ns to 43 ns after ``bottom_on``, the longer time for VIN = VDD. Tracking
is complete well inside the 150 ns that 2 MS/s leaves.

1.6 Tracking time
-----------------

The boost recharges only while the switches are off, so a tracking phase must
not last longer than 1 ms. This allows any conversion rate down to 1 kS/s.
After a longer pause of EX_CLK, in normal or test mode, the first conversion
must be discarded. Its conversion phase recharges the bootstrap capacitor, and
the next sample is valid. A reset is not a pause, because SAMPLE is held low in
reset and every bootstrap capacitor charges then.

The droop of the shared gate is measured with VIN at VDD, where the boosted
nodes sit highest above the substrate and VDD. The on-resistance after 1 ms is
measured with the ramp of section 1.4, and the drained and refreshed gate
drives with VIN held at VDD/2. The table below gives the figures of the
``sample_switch`` testbench (schematic) at each corner. A negative droop is a
gate that rises slowly.

============================================ ======= ======= ======= ======
Figure                                       tt      ss_cold ff_hot  Budget
============================================ ======= ======= ======= ======
gate_droop_mv_per_us (VIN = VDD)             0.030   0.029   -0.365  none
ron_after_pause_ohm (after 1 ms)             114.8   130.0   98.2    1000
drive_after_pause_v (after 1 ms)             1.620   1.479   1.750   none
drive_drained_v (after 100 ms)               1.380   1.292   1.238   none
drive_refreshed_v (one 150 ns off phase)     1.618   1.478   1.750   none
============================================ ======= ======= ======= ======

The 1 ms limit is held by the project's own row ``tracking_hold``. In a copy
of the ``testmode`` run deck at tt (sample 1, 100 ns test cycles, ``vin_gate``
saved, run by hand) the gate drive at the 18 recorded sampling edges lay
between 1.610 V and 1.618 V, so the recharge in one decision's off phase is
complete to within 0.5 %.

The whole circuit was run through such pauses at ss_cold by the
``tracking_pause`` testbench of ``make crossings`` (Crossing corners, section
6). The conversion after 1 ms of tracking was exact. After 100 ms the
top-plate reset switches had drained to 0.40 V of drive, while the shared
bootstrap still held 1.31 V, and with VIN stepped 150 ns before the sampling
edge the first conversion reported the old input. The next conversion was
exact, which is the behaviour that the rule above describes.

2 Top-plate switches
====================

2.1 Design
----------

The top-plate reset switches (VCMT to each top plate) and the two halves of the
top-plate short keep one bootstrapped switch each (``sample_switch``), because
they set the sampling instant and their sources differ. The switch is a CMOS
transmission gate whose NMOS gate is bootstrapped to ``in`` plus k VDD while it
conducts, with the two-step closing of the first build. Its boost is set near
0.8 VDD rather than 0.9 VDD, so that the boost plus the largest excursion of a
top plate from VCMT stays within 1.98 V at the highest-boost condition (ss
capacitors at 1.98 V). The switch still conducts at ss_cold with VCMT = 0.81 V.

The changes against the first build are the following. The hold PMOS keeps the
node under the guard at VDD while the switch is on, with its gate on
``release`` so that the node is never left floating. The discharge stack is
ordered so that its floating middle node sits between the rails. ``release``
falls through a long device whose gate is at VDD, in series with a minimum
device gated by ``on``. ``Xlatch`` is weak, so that ``Xpreset`` opens the
connection before the gate is discharged. The bootstrap capacitor is 0.8
(size + 2) um by 4 um.

2.2 Ports
---------

The subcircuit is ``sample_switch in out on onb VDD VSS size=1``, with the
following ports.

========= ======================================================================
Port      Function
========= ======================================================================
in        Driven side: VCMT, or a top plate for the short
out       Other side, a top plate
on        High to conduct, ``top_on`` from a kit ``sky130_fd_sc_hd__buf_4``
onb       Complement of ``on``, from a kit ``sky130_fd_sc_hd__inv_4``
VDD, VSS  Supply
size      Scale of the pass devices and the bootstrap capacitor (at least 1)
========= ======================================================================

2.3 Results
-----------

The reset switches are size 8 and the short halves size 4, twice the first
build, which halves the holding resistance that the closing bottom plates see.
The gate drive at the end of tracking, from the ``device_voltage`` record at
1.98 V, is given below.

===================================== ========= ========= ========= ===========
Figure                                tt 1.98 V ss 1.98 V ff 1.98 V ss 1.62 V
===================================== ========= ========= ========= ===========
Reset switch, gate minus VCMT (V)     1.486     1.546     1.421     1.284
Short half, gate minus top plate (V)  1.345     1.421     1.275     1.186
===================================== ========= ========= ========= ===========

At the highest-boost condition the reset switch holds 1.546 V, and with the
0.098 V excursion of section 1.5 its gate is at most 1.65 V above a top plate.

3 Bottom-plate drivers
======================

3.1 Design
----------

Every driver now inverts, so the kit cell in front of each driver is an
``inv_1`` where it was a ``buf_1`` and the reverse, and the M-side C0A takes a
``nor2_1`` in place of the ``or2_1``. The logic levels at the CDAC are
unchanged.

The P-side driver (``cdac_driver``) is a clocked inverter between VREFT and
VREFB. Its PMOS stack is an enable device on ``enb`` at the output and a data
device on ``d`` at VREFT, and its NMOS stack is the mirror. Each stacked
device is twice as wide as the matching device of the M-side inverter, so
both drivers present the same series resistance. While ``drive_en`` is low
both stacks are off and the pass devices drive the bottom plate. With the
enable devices at the output, a data device that is off leaves its inner node
at the output's level, and the enable edge that follows pushes that node
towards mid-rail rather than beyond a rail.

The M-side driver is a plain inverter of two kit devices, written into the
CDAC level by the script, with a 1 um PMOS per size step and an NMOS of 1/4.4
of its width, at least 0.42 um. In both drivers the NMOS path then has the
on-resistance of the PMOS path at tt, because the comparator's kickback
divides between the top plates by the bottom-plate impedances (whole-circuit
design notes, section 8). P-side CBOOST A samples VIN and then only goes to
VREFT, so its driver is one 6 um PMOS gated by ``drive_enb``, and P-side C0B
is driven by one 0.5 um NMOS gated by ``drive_en``. The M-side twins, which
only ever sit at one rail, reach it through the same device with its gate on
the other rail, so that both sides present the same impedance during a
decision.

3.2 Ports
---------

The subcircuit is ``cdac_driver bottom d en enb VREFT VREFB VDD VSS size=1``,
with the following ports.

========= ======================================================================
Port      Function
========= ======================================================================
bottom    Bottom plate of one capacitor
d         Low for VREFT, high for VREFB, from a kit ``inv_1`` or ``buf_1``
en        High to drive, ``drive_en`` from a kit ``buf_1``
enb       Low to drive, ``drive_enb`` from a kit ``inv_1``
VREFT     Source of the PMOS stack (VDD in this product)
VREFB     Source of the NMOS stack (VSS in this product)
VDD, VSS  Wells and substrate
size      Scale of the devices (at least 1), NMOS 0.454 um per step and at least 0.84 um, PMOS 4.2 times the NMOS
========= ======================================================================

3.3 Results
-----------

The ``cdac_driver`` testbench steps the drivers of CBOOST B and both C8 halves
together (512 units) onto a top plate that also carries CBOOST A on its single
PMOS, a lumped 256 units of C7 to C0B on a driver held at VREFB, and Cx of 1024
units to VSS. The settling time runs from the driver input edge to the top
plate staying within 0.25 of a comparator LSB (VDD/8192) of its final value,
and the worse direction is printed. The figures below come from the schematic
with the matched driver paths (``signoff sim signoff/annex_dial.toml
cdac_driver --corner tt,ss_cold,ff_hot``). Before the match they were
2.74 ns, 4.85 ns and 1.76 ns, with 6.4 mV, 10.2 mV and 3.5 mV of overshoot.

============ ======= ======= ======= ========
Figure       tt      ss_cold ff_hot  Budget
============ ======= ======= ======= ========
settle_ns    2.88    5.04    2.19    13
overshoot_mv 0.0     0.2     0.0     none
============ ======= ======= ======= ========

4 Phases in the analog core
===========================

The analog core orders the phases with kit cells as follows.

================================= =============================================
Event                             Timing
================================= =============================================
Top-plate switches close          with SAMPLE
P drivers let go                  4 ns (ff_hot) to 11 ns (ss_cold) later
Bottom switches start to close    once both enables are off (``and3b``)
Top-plate switches open           with SAMPLE, the sampling instant
Bottom switches start to open     a few ns later
P drivers wake                    after a second loaded delay cell
================================= =============================================

The drivers hold the bottom plates until the top plates have settled near
VCMT. A plate that floats while its top plate still moves is pushed beyond a
rail, by up to 0.25 V at 1.98 V. The logic returns the array to its mid state
when SAMPLE rises, so the held P plates move to the mid state first, which
halves the charge that the pass devices must then move. The enables come from
small kit cells (``buf_1``, ``inv_1``), whose slow edges send the channel charge
of the enable devices to the rails rather than onto the one-unit plates.

The ``device_voltage`` testbench checks the break before make. At closing, the
P drivers must be off (enables within 10 % of VDD of their rails) before either
pass gate leaves the 20 % band at its off rail, and at opening the pass gates
must be back in that band before the drivers wake. The smallest margins at
1.98 V were 0.40 ns, 0.36 ns and 0.34 ns at closing and 1.16 ns, 1.33 ns and
0.83 ns at opening (tt, ss and ff, ``signoff sim ... device_voltage``).

5 Device voltages
=================

The project's own row ``device_voltage`` holds the largest voltage across any
MOS device to 1.98 V. Its testbench runs the analog core through the two worst
steps of VIN between samples, VDD to 0 after code 1023 and 0 to VDD after code
0. Each of those codes is reached as a conversion reaches it, one capacitor
pair per decision 17 ns apart with CBOOST beside C8, and the comparator is
idle. ``scripts/device_voltage.py`` reads a record of every node and walks the
netlist to every kit MOS device of the project's own cells. The devices inside
kit standard cells are not counted, because the kit's netlists carry no
junction areas, so the node between two series devices of a cell floats and
rings in the simulation (a ``nor2_1`` read 4.8 V under the trapezoidal rule).
Those cells switch between the rails. The boost is largest with high
capacitors at the top of the supply range, so every corner runs at 1.98 V. The
testbench integrates with gear, because the trapezoidal rule rang on the small
nodes of the drivers and read 2.20 V where gear reads 2.09 V (tt, 1.98 V).

The row is not met after four attempts, and it is listed as open with its
best figure. The table below gives the largest voltage of each group of
devices before the second and third attempts (``signoff sim ...
device_voltage`` at each corner, 1.98 V, schematic with the extracted
comparator).

======================= ========= ========= ========= ==================================
Group                   tt 1.98 V ss 1.98 V ff 1.98 V Worst device, pair and moment
======================= ========= ========= ========= ==================================
Shared bootstrap        2.056     2.073     2.061     charge PMOS, kick NMOS as tracking starts
Pass devices            2.089     2.084     2.088     C7A pass NMOS, gate-drain at the MSB step
Top-plate switches      2.075     2.134     2.061     kick and connect devices as tracking starts
P drivers               2.088     2.082     2.103     CBOOST A pull-up as tracking starts
M drivers               2.062     2.073     2.050     inverter input edges
Comparator (extracted)  2.016     2.017     2.028     latch
VCM buffer              1.354     1.303     1.392
======================= ========= ========= ========= ==================================

Every value above 1.98 V is an edge overshoot of at most 0.15 V past a rail,
lasting about a nanosecond, on a device that holds the full supply. The four
attempts to bring the row within its limit are listed below, each with the
worst device that remained.

1. The design as first measured. Its measures against overstress were the
   boost of the top-plate switches near 0.8 VDD, the hold PMOS under the
   guard device, and drivers that switch only between the rails. Worst 2.134
   V at ss_cold, on the kick NMOS of the P top-plate switch as tracking
   starts. Its bootstrap capacitor's bottom plate dipped 0.12 V below VSS
   while the gate charged, because ``release`` let go of it too early.
2. The long device that delays ``release`` in every top-plate switch went
   from l = 2 um to l = 4 um, so that the bottom plate is held at VSS until
   the gate has charged. ss_cold fell to 2.086 V (connect PMOS of a short
   switch). tt stayed at 2.089 V (C7A pass NMOS at the MSB step) and ff_hot at
   2.103 V (CBOOST A pull-up). The held P-driver enable dipped 0.12 V below
   VSS as tracking started, under the gate coupling of twenty drivers on one
   ``inv_1``.
3. The two enable cells went from ``buf_1`` and ``inv_1`` to ``buf_4`` and
   ``inv_4``, short of the ``buf_8`` that had pushed the one-unit plates 0.22
   V past a rail. Worst 2.090 V at tt (C7A pass NMOS, gate-drain at the MSB
   step), 2.091 V at ss_cold (lower device of the M-side C1A inverter as
   tracking starts) and 2.089 V at ff_hot (C1A pass NMOS as tracking starts).
4. The driver sizes of CBOOST and C8 went from 6 and 3 to 3 and 1.5, so
   that the MSB step moves the top plate half as fast. Worst 2.092 V at tt
   (CBOOST A pull-up at the MSB step), 2.097 V at ss_cold (lower device of
   the M-side C2A inverter as tracking starts) and 2.094 V at ff_hot (CBOOST
   A pass NMOS at the MSB step). The change was rejected and the sizes stay
   at 6 and 3.

The figures of attempts 2 to 4 come from ``signoff sim signoff/annex_dial.toml
device_voltage`` at each corner on a copy of the project with the change
(schematic with the extracted comparator). After attempt 3 the same copy
gave the same ramp codes as before, exact at ss_cold and one code high at 700,
870 and 1020 at tt (function_typical met at 1 LSB), met every row of
``convert`` at ss_cold (191.7 ns, 0.1262 of VDD) and kept the on-resistance
after a 1 ms pause at 130.0 Ohm at ss_cold. Both changes are kept.

The overshoot that remains at tt and ff_hot is the MSB step. The plates of
C7 down to C1 are held at a rail by their drivers while CBOOST B and both C8
halves move the top plate, and the held plates follow the top plate by the
ratio of the driver time constants. Attempt 4 traded that ratio through the
CBOOST and C8 sizes, which set the held half of each capacitor as well as the
moving one. The table below gives the largest voltage at each corner for the
sizes kept and the three settings tried (``signoff sim
signoff/annex_dial.toml device_voltage --corner CORNER``, 1.98 V, schematic
with the extracted comparator and VALID's delay cell, each setting tried on
its own copy).

=============== ========= ========= ========= ====================================
CBOOST, C8      tt 1.98 V ss 1.98 V ff 1.98 V Worst device at tt and ff_hot
=============== ========= ========= ========= ====================================
6, 3 (kept)     2.090     2.097     2.089     C7A pass NMOS at the MSB step
3, 1.5          2.092     2.097     2.094     CBOOST A pull-up and pass NMOS
4.5, 2.25       2.091     2.097     2.091     CBOOST A pass NMOS
9, 4.5          2.116     2.113     2.113     C7A pass NMOS
=============== ========= ========= ========= ====================================

Slower drivers relieved C7A but left the held CBOOST A and C8A halves on
weaker drivers, and those were pushed further past VREFT. Stronger drivers
did the reverse. The ss_cold figure comes as tracking starts, on the lower
devices of the M-side C1A to C6A inverters, and no setting lowers it. With
the CBOOST A pull-up alone kept at 6 um and the rest at 3 and 1.5, on a copy
whose generated netlist was edited by hand, tt fell to 2.087 V and ff_hot to
2.089 V, then limited by the C8A pass NMOS. The generator gives both halves
one size, so that setting was not carried further. With sizes 3 and 1.5 the
``convert`` rows at ss_cold were still met (239.4 ns at VIN = VDD, 0.1263 of
VDD, 12.95 ns of settling before each clock, codes 0, 512 and 1023 exact).

The bottom-plate drivers were later matched on their two paths, to remove
the decision shift above mid-scale (whole-circuit design notes, section 8).
Below the NMOS width floor the match widens the PMOS of the smaller drivers
to 1.85 um, and the row rose to 2.116 V at tt, 2.105 V at ss_cold and
2.109 V at ff_hot, each at the P-side C1A pass NMOS (``signoff sim
signoff/annex_dial.toml device_voltage --corner CORNER``, 1.98 V, schematic
with the extracted comparator). A longer NMOS in place of the wider PMOS
gave 2.120 V, 2.094 V and 2.140 V and slowed the conversion, so it was not
kept (whole-circuit design notes, section 8.3). The match is kept, because
the decision shift cost up to one code, while the device voltage rises by at
most 0.026 V in the same edge overshoots, listed below.

These cases are stated as exceptions:

- Bottom plates held at a rail are pushed up to 0.11 V beyond it when the MSB
  step moves the top plate, until their drivers pull them back. Their off
  pass NMOS and off driver device then see up to 2.09 V gate to drain.
- As tracking starts, the drivers let go and the switches close, and the
  edges of the kit cells in front of them push the pass devices and the M-side
  inverters of the smaller plates up to 0.12 V past a rail.
- The extracted comparator's latch nodes overshoot VDD by up to 0.05 V as it
  resolves.

6 Simulation time
=================

One whole-circuit convert run at ss_cold (``signoff sim signoff/annex_dial.toml
convert --corner ss_cold --at vin_frac=0.5``, one thread, timed with
``/usr/bin/time -v``) took 332 CPU-s with the first build and 101 CPU-s with the
present one, on the same machine. The second run simulates the extracted
comparator, the first the schematic. The CDAC level went from 1,250 MOS devices
to 354, and the analog core from 1,561 to 631 (both with the schematic
comparator).

Each lever was timed on copies of one run deck with ``rusage all`` (ngspice
alone, one thread), edited for each lever. The deck came from an earlier
revision, which differs from the present one only in the recharge devices of
the bootstrap and in the gate in front of M-side C0A. The table below gives
the figures.

======================== ======= ========= ========= ======== ====== ==========
Netlist                  CDAC    Equations Analysis  Load     Factor Points
                         MOS               (s)       (s)      (s)    (rejected)
======================== ======= ========= ========= ======== ====== ==========
First build              1,250   8,731     336       210      81     8,669 (2,642)
A, shared bootstrap      1,052   7,576     254       163      56     8,762 (2,717)
A and B, plain drivers   364     3,812     80        51       18     8,562 (2,620)
A, B and C, tied halves  354     3,756     84        55       18     8,700 (2,685)
======================== ======= ========= ========= ======== ====== ==========

The shared bootstrap saved about 80 s and the plain drivers about 170 s. Tying
the one-rail halves removed 10 devices and 56 equations, a saving below the
spread between runs, which here comes from the number of time points. About
30 % of the time points are still rejected, as before the change. Their cause
was not pursued, because the run is well inside its budget.

7 Testbench conditions
======================

Every testbench drives each control through kit cells from sources with 100 ps
edges, and feeds every supply from ``vdd``. In the ``sample_switch`` and
``cdac_driver`` testbenches VIN reaches the bottom plates through 100 ohm, and
VCMT is a VDD/2 source behind 100 ohm (an estimate of the buffer output). The
``device_voltage`` testbench holds the whole analog core with its own VCM buffer
and records from 120 ns, after the first tracking phase from the operating
point, with time steps of at most 0.2 ns. Each bottom plate carries 0.1 fF per
unit to substrate and each top plate 50 fF of comparator input and wiring, both
estimated parasitics. The kit's MIM model ignores ``mult`` in ngspice, so every
instance that means N cells carries ``m=N``.

The ``sample_switch``, ``cdac_driver`` and ``device_voltage`` testbenches
were run at the five crossing corners, and the whole circuit after pauses of
1 ms and 100 ms at ss_cold, through ``make crossings`` (Crossing corners,
sections 4 and 6). The following were not run.

- The ``device_voltage`` testbench with mismatch.
- Extracted parasitics of the switches, the bootstrap and the drivers, which
  are not drawn.

8 Design notes
==============

Unless a note names another run, its figures come from hand runs of the
``device_voltage`` testbench deck on earlier revisions, at ff_hot or at ss and
-40 C with 1.98 V, on the schematic.

The charge PMOS of the first build had l = 0.15 um and drained the boost
through its subthreshold leakage (68 mV/us at ff_hot). A 0.5 um channel fixed
it. The shared bootstrap repeated the fault with its new recharge PMOS at
l = 0.15 um: 18.4 mV/us of droop and 244 ohm after 1 ms at ff_hot
(``sample_switch`` testbench, earlier revision). A 0.5 um channel gives
-0.37 mV/us and 98 ohm.

Gates that close in one charge share, as in the first build, are too fast for
a shared gate. In hand runs with a lumped P array, the top-plate switches of the
first build and the gates stepped within 1 ns, a step from code 1023 took the
P top plate 0.50 V below VCMT (ss, -40 C, 1.98 V). Both gates ramped together
over 20 ns still gave 0.30 V, because the pass device that sees the plate as
its drain turns on with a square law. The slow first step, the delayed second
step, the slow ``gate_p`` fall and the size 8 reset switches bring the
excursion to 0.10 V.

With one slow connection, ``gate_n`` could not follow the upper plate when the
lower plate was grounded at the opening, and 2.3 V appeared between
``gate_n`` and the lower plate. The fast connection, held on by ``Xlink_c``
while the lower plate falls, and the NOR that waits for the lower plate before
the discharge, fixed it. A latch device in series with a PMOS did the same job
first, and left its middle node floating 0.3 V below VSS.

A long-channel device gated directly by ``on`` coupled the edge of ``on`` into
``release`` through its channel and took the node 0.68 V below VSS. Every slow
edge is now made by a minimum device in series with a long device whose gate
is at VDD.

With 1 um recharge devices the shared gate lost charge in every short off
phase of the test mode. Its drive at the sampling edges of the ``testmode`` run
at tt fell from 1.618 V to 1.540 V within five cycles (hand analysis of a copy
of that run deck, earlier revision). With 4 um devices it stays within 8 mV of
the first edge.

A feedback device that snaps ``release`` low held it low against the pull-up at
the opening and kept the switches on through the conversion. It is now gated
by ``on``.

With the enable devices at the rails, the inner node of a stack whose data
device was off floated and was pushed 0.4 V beyond a rail by the enable edge.
The enable devices now sit at the output. With ``buf_8`` and ``inv_8`` on the
enables, the fast edge put the channel charge of the enable devices onto the
one-unit plates and took them 0.22 V beyond a rail. The enables now come from
``buf_1`` and ``inv_1``.

With the P drivers released together with the top-plate switches, the top
plates were still moving when the bottom plates floated, and plates at a rail
were pushed up to 0.25 V beyond it at 1.98 V. The drivers now let go only once
the top plates have settled, and the bottom switches wait for both enables.

The kit's ``mult`` parameter does nothing in ngspice for the MIM and MOS models,
so a capacitor written with ``mult=256`` simulates as one unit. The blocks size
their MIM capacitors by width and length, and the testbenches use ``m``.
