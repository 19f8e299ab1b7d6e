===========================
Whole-circuit design notes
===========================

1 Offset from the top-plate short
---------------------------------

The first whole-circuit ramp at tt converted every one of its eight inputs one
code high, so the transfer curve sat 0.5 LSB to 1.5 LSB low. The input at the
centre of code 511 came out as 512, which showed that the error was already
there at the MSB decision, before any capacitor had switched.

The top plates were shorted by a single ``sample_switch`` with its driven side
(``in``) on VDACP. The bootstrap circuit hangs on the driven side of a switch,
so the charge that it releases when the switch opens does not split evenly
between the two plates, and the difference is a differential step on the
comparator input. The short is now two switches of half the size, facing
opposite ways. In a one-input ramp run at tt with the two halves, code 511
converted as 511 (schematic, ``signoff sim`` of ``ramp`` at
vin_frac = 0.49951171875). A run with no short at all gave the same code.

2 The kit's mult on MIM capacitors
----------------------------------

A planted slip that wrote the Miller capacitor of the VCM buffer with ``mult``
alone left the phase margin at 74 degrees instead of failing. In this kit
``mult`` on cap_mim_m3_1 (and on the MOS and resistor cells) only scales the
mismatch, and ngspice builds one device. Every instance that means N devices
therefore carries ``mult=N m=N``, so that both the value and the mismatch
follow N.

3 Control blocks that run the analysis twice
--------------------------------------------

In batch mode ngspice runs a ``.control`` block before the netlist's own
analysis, and runs that analysis again at the end unless the block quits. The
first whole-circuit deck took twice its time for this reason. The conversion
decks now run ``run``, write their record and ``quit`` inside the control
block.

4 Name of the Verilator library
-------------------------------

``ngspice vlnggen`` names the library after a ``.v`` source. With only
SystemVerilog sources it wrote a hidden file called ``.so``, and the deck
failed to load the logic. The Makefile renames it to
``build/rtl/sar_logic.so``, and it stops if Verilator ever changes the order of
the two output vectors, because the deck lists the logic's outputs in that
order.

5 Simulation time
-----------------

The first whole-circuit deck took 8.2 CPU-minutes for two conversions at tt
with gear integration. Trapezoidal integration took 6.2 CPU-minutes for the
same deck and gave a code one LSB apart, at an input 0.2 LSB above a
transition (schematic, ``convert`` at vin_frac = 0.3). The whole-circuit
benches use trapezoidal integration, and the ramp converts the first sample
after reset rather than a second one.

The configuration once set gear for every testbench while the shared
whole-circuit deck set the trapezoidal rule after it, and the later line won.
Each testbench now sets its method once, in its own deck, and the
configuration sets none. On the first build a convert run at ss_cold took
412 s of analysis with gear and 281 s with the trapezoidal rule, both with
code 512 (profiled copies of the ``signoff sim`` run deck, one thread). At tt the
comparator and VCM buffer loop testbenches gave the same noise and phase
margin with both methods and offsets within 0.02 mV, the buffer's worst VCMT
error moved from 4.56 mV to 4.45 mV, the driver's settling time stayed at
3.08 ns and its overshoot moved from 6.7 mV to 6.4 mV (``signoff sim``
of each testbench with either method, schematic of the first build).
The ``device_voltage`` testbench uses gear, because the trapezoidal rule rang
on the small nodes of the drivers there.

6 First decision during the driver transient
--------------------------------------------

In the first test-mode runs the direct offset search disagreed with the
test-mode reading by 2.6 LSB on the nominal circuit, and by 3.6 LSB to 4.0 LSB
on the two mismatch samples (schematic, ``testmode`` at tt). A record of the top
plates showed why. When the P drivers take over the bottom plates, the P top
plate dips by 35 mV and recovers in about 2.5 ns, but the comparator clock rose
only 3.8 ns after SAMPLE fell, because the clock delay started from CLKC_REQ,
which rises with the fall of SAMPLE. The floating top plate had just settled by
then, while the direct search, which holds the plates through 100 Ohm, still
saw the tail of the dip. The request of the clock delay line is now the AND of
CLKC_REQ and the drivers' enable, so the first decision comes one full delay
after the drivers engage. The nominal circuit then read -0.01 LSB in test mode
and 0.20 LSB directly (schematic, ``signoff sim`` of ``testmode`` at tt with no
mismatch), and the eight ramp codes at tt stayed exact.

7 M-side C0A switched before the top plates opened
--------------------------------------------------

With the plain drivers in place, the eight-input ramp at tt converted the input
at the centre of code 512 as 513 (schematic, ``signoff sim`` of ``ramp`` at
vin_frac = 0.50048828125, extracted and schematic comparator alike), where the
first build gave 512 on the same deck. M-side C0A is the one capacitor that
moves at the sampling edge, from VREFT to VREFB. Its kit gate took the top-plate
phase, and through the fast plain driver the plate began to move while the M
top-plate switch was still closing, so part of its one-unit step reached the
sampled charge. The break-before-make driver of the first build had hidden the
race behind its slow make. The gate now takes ``bottom_on``, which falls a few
ns after the top plates open, and the same run gave 512.

8 Kickback on unequal bottom-plate drivers
------------------------------------------

With the plain drivers and the tied halves in place, the ramp inputs at the
centres of codes 700, 870 and 1020 converted one code high at tt, and at
ff_hot the input at code 512 did as well (schematic, ``signoff sim`` of
``ramp``, extracted comparator). The test-mode transition at TCODE = 0x300
read 0.578 LSB low on the nominal circuit (``signoff sim
signoff/annex_dial.toml testmode --corner tt --samples 0 --at tcode=768``).
The residue before each last decision followed the charge equations, and
the comparator's own offset is 0.067 mV at both common modes
(``comparator_offset`` at tt with ``--samples 0``), so the error arose while
the comparator decided on the floating top plates.

8.1 Cause
~~~~~~~~~

When the comparator clock rises, the input pair draws charge from both top
plates, and their common mode falls by about 17 mV during one decision at
tt (a record of one ``decision`` run at ``tcode`` = 768 before the change).
Within that time the drivers do not hold the bottom plates, because a
driver and its capacitor have a time constant of 0.1 ns to 0.4 ns from C5
up to CBOOST. Each top plate then moves by the kick divided by a capacitance
that depends on every bottom-plate driver on its side, and the side with
the weaker drivers moves further. Two differences between the sides made
part of the common-mode kick differential.

1. M-side CBOOST A and C0B were tied to VREFT and VREFB, while their P twins
   reach the same rails through a 6 um PMOS and a 0.5 um NMOS. The P plate
   fell further at every code, which raised VDACM - VDACP during the
   decision and made the comparator decide high early.
2. The PMOS path of every driver had 2.2 times the on-resistance of its
   NMOS path (3.62 kOhm against 1.64 kOhm at size 1, tt, from a
   single-device operating point at 1.8 V). A decided bit puts its P pair
   on one path and its M pair on the other, so this part followed the code.
   It added to the first above mid-scale, where most P pairs sit on VREFT,
   and cancelled it near code 0.

8.2 Decision testbench
~~~~~~~~~~~~~~~~~~~~~~

The ``decision`` testbench (``benches/decision.sp``) holds the analog core at
the capacitor state of a test-mode decision at ``tcode``, which for an odd
``tcode`` is also the state of the last ramp decision for ``tcode`` - 1. The
logic-side nets come from sources through kit ``buf_2`` cells. Each run
samples VIN once and clocks the comparator once, and VIN is bisected in
eight runs over one LSB on either side of the ideal transition into
``tcode``. The bench prints the trip against that transition
(``trip_lsb``), the residue VDACM - VDACP 0.2 ns before the clock at the
trip (``threshold_mv``, the threshold that the comparator shows on its
plates), the mean change of the residue from the clock edge until the
latch nodes cross VDD/2 (``kick_mv``) and the LSB at the comparator inputs.
A positive threshold means a late decision.

The bench needs a largest time step of 0.1 ns. Before the change, a run at
1 ns put the trip at ``tcode`` = 701 at +0.24 LSB against -0.59 LSB at
0.1 ns, and at 768 it found no trip within +1 LSB. The whole-circuit decks
run at 1 ns and showed the same shift as the bench at 0.1 ns, which was not
examined further.

The table below gives every run, at tt without mismatch, on the schematic
with the extracted comparator (``signoff sim signoff/annex_dial.toml
decision --corner tt --at tcode=N``). One LSB at the comparator inputs
measured 0.865 mV to 0.867 mV in every run. Each run took about 3.5 minutes
of wall time for its eight transients.

========================== ===== ======== ============ =======
Build                      tcode trip_lsb threshold_mv kick_mv
========================== ===== ======== ============ =======
Before the change          701   -0.590   -0.482       +0.464
Before the change          768   -0.629   -0.516       +0.494
M-side halves only         3     +0.590   +0.525       -0.402
M-side halves only         151   +0.449   +0.404       -0.285
M-side halves only         701   -0.066   -0.041       +0.089
M-side halves only         768   -0.152   -0.115       +0.142
Halves and wider PMOS      3     +0.059   +0.068       +0.002
Halves and wider PMOS      768   +0.066   +0.075       -0.009
Halves and narrower NMOS   3     +0.066   +0.064       +0.004
Halves and narrower NMOS   768   +0.137   +0.126       -0.055
========================== ===== ======== ============ =======

The M-side halves alone moved the thresholds at 701 and 768 by about
0.44 mV and left a part that follows the code. Over the four states it fits
+0.097 LSB less 0.0019 LSB for every unit of capacitance that the P side
holds on PMOS paths beyond the M side (C8 counts 128 units, C0A half a
unit, the mid-state halves none). With the driver paths matched as well,
the threshold lies within 0.06 mV (0.07 LSB) of the comparator's own offset
at both ends of the range. The two ways of matching the paths are
described in section 8.3.

8.3 Change
~~~~~~~~~~

The changes are in ``scripts/cdac_netlist.py`` and
``circuits/cdac_driver.spice``, and are listed below.

- M-side CBOOST A reaches VREFT through a 6 um PMOS with its gate on VSS,
  and M-side C0B reaches VREFB through a 0.5 um NMOS with its gate on VDD,
  as their P twins do while the drivers are enabled. Both carry the same
  estimated bottom-plate parasitic as the P side.
- The NMOS of every driver is narrowed until its path matches the PMOS
  path, which keeps the on-resistance of a 1 um PMOS per size step. The
  M-side inverter has a PMOS of 1 um per size step and an NMOS of
  1/4.4 of that, and each ``cdac_driver`` NMOS is twice the inverter's NMOS
  with each PMOS 4.2 times that NMOS. Where the inverter's NMOS would fall
  below 0.42 um (size below 1.85), it stays at 0.42 um and the PMOS grows
  to 1.85 um.

The widths are given in the table below, in um for each device, with the
former width in parentheses. The P columns are the devices of the
``cdac_driver`` stack and the M columns those of the M-side inverter.

================= ============ ============ ============ ============
Half              P PMOS       P NMOS       M PMOS       M NMOS
================= ============ ============ ============ ============
CBOOST B (size 6) 11.44 (12)   2.72 (6)     6 (6)        1.36 (3)
C8 (size 3)       5.72 (6)     1.36 (3)     3 (3)        0.68 (1.5)
C7 (size 1.5)     3.53 (3)     0.84 (1.5)   1.85 (1.5)   0.42 (0.75)
C6 to C0A (1)     3.53 (2)     0.84 (1)     1.85 (1)     0.42 (0.5)
================= ============ ============ ============ ============

A first version widened every PMOS instead (2.2 um per size step in the
M-side inverter, 4.2 um in the stack) and gave the same codes as the
version above. It sped up the CBOOST B step to VREFT, which pushed P-side
CBOOST A to 2.112 V at 1.98 V and raised the largest device voltage at
ss_cold from 2.097 V to 2.143 V (``signoff sim signoff/annex_dial.toml
device_voltage --corner ss_cold``, across ``XNPBOOSTA``). Narrowing the NMOS
keeps every edge to VREFT at its former speed and slows the large edges to
VREFB.

Below the floor, the widened PMOS raised the largest device voltage at
ss_cold from 2.097 V to 2.105 V (section 8.4). A second floor rule was
tried that keeps the former PMOS widths (1 um per size step in the M
inverter, 2 um in the stack) and lengthens the NMOS until the paths match
at tt instead. The lengths came from single-device operating points at tt
and 1.8 V with 10 mV across the device, the method that gives 3.62 kOhm for
a 1 um PMOS and 0.82 kOhm for a 1 um NMOS. The table below gives both paths
of each driver below the floor, with a stack measured as two devices in
series. Sizes are width/length in um.

============================================ ========== ========== =========
Driver and devices                           PMOS path  NMOS path  NMOS/PMOS
============================================ ========== ========== =========
M inverter, size 1, 1 and 0.42/0.305         3.621 kOhm 3.611 kOhm 0.997
M inverter, size 1.5, 1.5 and 0.42/0.15      2.342 kOhm 2.324 kOhm 0.992
``cdac_driver``, size 1, 2 and 0.84/0.3      3.466 kOhm 3.444 kOhm 0.994
``cdac_driver``, size 1.5, 3 and 0.84/0.175  2.285 kOhm 2.289 kOhm 1.002
M inverter, size 1 and 1.5, 1.85 and 0.42    1.880 kOhm 2.324 kOhm 1.236
============================================ ========== ========== =========

The last row is the widened PMOS that is kept. A narrow NMOS has more
resistance per width than the ratio of 4.4 assumes, so by this measure the
kept M inverters below the floor have an NMOS path 24 % above the PMOS
path at tt, and those of C8 and CBOOST B 17 % and 8 % (1.336 kOhm against
1.143 kOhm, 0.589 kOhm against 0.547 kOhm).

The table below compares the two rules on the schematic with the extracted
comparator, without mismatch. The device voltages come from ``signoff sim
signoff/annex_dial.toml device_voltage --corner CORNER`` at 1.98 V, the
thresholds from the ``decision`` runs of section 8.2 at ``tcode`` = 3 and
768, the codes from ``ramp --corner tt -j 2``, the settling from
``cdac_driver --corner ss_cold`` and the conversion from ``convert --corner
ss_cold --at vin_frac=1.0``. The kept rule's device voltages were run at
all three corners on a copy of the project, and its other figures are those
of sections 8.2 and 8.4 and of the note on the sampling switches, section
3.3.

=============================== ======== ============== ============
Figure                          Corner   Widened PMOS   Longer NMOS
                                         (kept)         (tried)
=============================== ======== ============== ============
Largest device voltage, V       tt       2.116          2.120
Largest device voltage, V       ss_cold  2.105          2.094
Largest device voltage, V       ff_hot   2.109          2.140
``threshold_mv``, tcode 3       tt       +0.064         +0.096
``trip_lsb``, tcode 3           tt       +0.066         +0.105
``threshold_mv``, tcode 768     tt       +0.126         +0.125
``trip_lsb``, tcode 768         tt       +0.137         +0.137
Ramp codes, eight inputs        tt       exact          exact
``model_diff_lsb``, worst       tt       0              0
Ramp conversion time, ns        tt       145.9 to 147.0 151.6 to 152.9
``settle_ns``, ``cdac_driver``  ss_cold  5.04           5.04
Conversion time, VIN = VDD, ns  ss_cold  228.9          239.5
Least settling before a clock   ss_cold  12.5 ns        12.95 ns
=============================== ======== ============== ============

The largest device voltage of the kept rule is across ``XNPC1A`` (the
P-side C1A pass NMOS) at tt, ss_cold and ff_hot. With the longer NMOS,
ss_cold moved to the kick NMOS of the shared bootstrap, and tt and ff_hot
moved to ``XPPC1B`` (the P-side C1B pass PMOS) as tracking starts after
the step from 0 to VDD. The longer NMOS lowered ss_cold by 11 mV but
raised the worst corner of the row from 2.116 V to 2.140 V, and it slowed
the conversion by about 6 ns at tt and 11 ns at ss_cold, so it was not
kept. The threshold at ``tcode`` = 3 moved 0.03 mV towards that at 768. The
``cdac_driver`` testbench holds only drivers of size 3 and 6, so its figure
cannot change. The ramp's four mismatch inputs (two samples each) all gave
``model_diff_lsb`` = 0 with the longer NMOS.

The match holds for any ``driver_size`` from 1.85 up, because both paths
scale with it. It is exact at tt only. Per unit width the PMOS has 5.5 times
the NMOS on-resistance at ss and -40 C and 3.8 times at ff and 85 C
(single-device operating points at 1.8 V), so the paths differ by up to
24 % at the extremes.

8.4 Results
~~~~~~~~~~~

The table below gives the ramp after the change, from ``signoff sim
signoff/annex_dial.toml ramp --corner CORNER -j 2`` (schematic with the
extracted comparator, model fitted at the same corner).

========== =============================== ============== =====================
Corner     Transistor codes (ideal codes   model_diff_lsb Conversion time, ns
           3 150 300 511 512 700 870 1020) worst
========== =============================== ============== =====================
tt         3 150 300 511 512 700 870 1020  0              145.9 to 147.0
ss_cold    3 150 300 511 512 700 870 1020  0              224.8 to 229.7
ff_hot     3 150 300 511 512 700 870 1020  0              119.7 to 120.0
========== =============================== ============== =====================

With TCODE = 0x300 the nominal circuit read +0.141 LSB in test mode after the
change, against -0.578 LSB before. The direct offset of the same run was
+0.141 LSB (0.124 mV), and +0.078 LSB (0.069 mV) before (``signoff sim
signoff/annex_dial.toml testmode --corner tt --samples 0 --at tcode=768``,
1/32 LSB steps). The first version of the match read +0.078 LSB in both
searches.

The change did not move the other whole-circuit rows. A convert run at
ss_cold with VIN = VDD gave a conversion time of 228.9 ns, a common-mode
deviation of 0.1262 VDD, ten clocks and at least 12.5 ns of settling before
each clock, and one at tt with VIN = VDD/2 drew 0.206 mW with at least 5.8 ns
of settling (``signoff sim ... convert`` at ``vin_frac`` = 1.0 and 0.5). That
input lies exactly on the transition into code 512 and converted as 511,
which a comparator offset of +0.14 LSB explains. One whole-circuit
conversion at ss_cold took 46 CPU-s to 49 CPU-s in the ramp runs above, two
runs side by side.

The largest device voltage at ss_cold and 1.98 V is 2.105 V after the
change (across ``XNPC1A``, the P-side C1A pass NMOS) against 2.097 V before
(across ``XDLMC2A``), from ``signoff sim signoff/annex_dial.toml
device_voltage --corner ss_cold``. The other corners are given in section
8.3.

9 Simulation time after the CDAC change
---------------------------------------

One convert run at ss_cold (vin_frac = 0.5, one thread) went from 332 CPU-s to
101 CPU-s with the shared bootstrap, the plain drivers and the tied halves. The
saving of each, and the profile, are in the note on the sampling switches and
bottom-plate drivers, section 6. The conversion time at ss_cold is now 193 ns at
VIN = VDD against 173 ns (``signoff sim`` of ``convert``, extracted comparator).
The first decision comes 9 ns later, because the P drivers wake only after the
shared bootstrap has discharged its gates.

10 Whole-circuit rows after the CDAC change
-------------------------------------------

The table below gives the worst figure of each whole-circuit row after the
change, from ``signoff sim`` of ``convert`` (three inputs at each corner),
``ramp`` (eight inputs at tt, the two inputs beside code 512 at ss_cold and
ff_hot) and ``testmode`` (tt, two samples), all on the schematic with the
extracted comparator.

================= ========== ======================= =======================
Row               Limit      Worst                   Where
================= ========== ======================= =======================
function_typical  1 LSB      1 LSB                   tt, codes 700, 870, 1020
function_corners  2 LSB      1 LSB                   ff_hot, code 512
conversion_time   350 ns     193.0 ns                ss_cold, VIN = VDD
cm_window         0.16666    0.12619                 ss_cold, VIN = VDD
power             0.6 mW     0.1999 mW               tt, VIN = VDD/2
vcmt_kick         10 mV      2.15 mV                 ff_hot, VIN = 0
testmode_offset   1 LSB      0.41 LSB                tt, sample 1 of 2
================= ========== ======================= =======================

The function rows are discussed in section 8. Every convert run gave the ideal
code (0, 512 and 1023), ten comparator clocks and at least 7.2 ns of settling
before each clock.
