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

8 Comparator margin at code centres above mid-scale
---------------------------------------------------

The ramp inputs sit at code centres, half an LSB from each transition. In the
eight-input ramp at tt the inputs at codes 700, 870 and 1020 now convert one
code high, and at ff_hot the input at code 512 does (schematic, ``signoff sim``
of ``ramp``, extracted comparator). Both rows still hold (1 LSB at most, 2 LSB
at most). At the last decision for code 700 the residue between the top plates
0.2 ns before the clock was +0.43 mV with the first build, which decided
correctly, and +0.41 mV with the present CDAC, which decided wrongly. A trial
run with the top-plate switches back at size 4 gave +0.44 mV and also decided
wrongly. One comparator LSB there is
0.86 mV. The decision threshold in the converter at that common mode (1.04 V)
thus lies about half an LSB from zero, and a few microvolts of change in the
CDAC move these codes. The comparator's own offset does not explain it. The
offset testbench, which drives the inputs through 1 kOhm, gives 0.067 mV at
both common modes on the extracted layout without mismatch (``signoff sim`` of
``comparator_offset`` at tt with ``--samples 0``). The rest arises while the
comparator decides on the floating top plates, and its cause has not been
found yet. It will show in the model as a step of about half an LSB at code
512 and must be measured there.

The model's fit later showed that the P and M top-plate totals agree within
0.1 fF, so the boost step does not cause it, and that the plates agree with
the model within 0.1 mV before each of the last decisions. The shift comes
from the comparator's kickback on the floating plates within 0.2 ns of the
clock edge, which depends on the drivers' state as well as the common mode
(note on the real-number model, section 7). The model leaves it out, so
model_agreement is met with no margin at tt and ff_hot.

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
