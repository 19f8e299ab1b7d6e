.. ----------------------------------------------------------------------------
.. datasheet.rst    annex-dial 10-bit SAR ADC datasheet
.. ----------------------------------------------------------------------------

==========================================================
annex-dial, 10-bit 2 MS/s asynchronous SAR ADC for SKY130
==========================================================

1 Description
=============

annex-dial is a 10-bit, 2 MS/s single-ended asynchronous SAR ADC hard macro
for the diagnostics channel of an optical-link transceiver. It converts
ground-referenced monitor voltages, such as laser bias sense, received-power
sense, temperature and supply, over the full range from 0 V to VDD. The
supply rails are its references, so one LSB is VDD/1024 and no extra
reference is needed. It runs from 1.62 V to 1.98 V and from -40 C to 85 C on
the 1.8 V core devices of SKY130, untrimmed.

The input is sampled on the bottom plates of a capacitive DAC that uses
VCM-based switching in half rail-to-rail mode. A CBOOST of twice C8 moves to
VREFT when the MSB resolves high, which keeps the comparator's input common
mode within VDD/2 ± VDD/6 over the whole input range, so a StrongARM latch
with an NMOS input pair stays accurate. The SAR control is asynchronous: the
comparator's VALID output clocks each decision, and EX_CLK only starts a
conversion. A test mode lets a production tester read the comparator offset
and any transition level of the DAC through TDEC.

2 Block diagram
===============

The macro is an analog core and a logic block, as drawn below.

::

              +----------------------------- adc_core ------------------------------+
   VIN ------>| sample_boost --> pass gates of the P bottom plates \                 |
              |                                                   CDAC  VDACP ---+  |
              | vcm_buffer --> VCMT --> sample_switch x 4        /      VDACM -+ |  |
   IBIAS ---->|     ^ res_high_po divider  (top-plate reset)     M bottom plates| |  |
              |                                                                 v v  |
              | cdac_driver x 36 <-- kit buffers <-- UP, DN, BOOST    comparator     |
              | kit delays --> switch phases, comparator clock        DEC, VALID     |
              +------------------^--------------------------------------|-----------+
                                 | SAMPLE, CLKC_REQ, UP[8:0], DN[8:0], BOOST
                                 |                                      v
   EX_CLK, RST_N, TM, TCODE --> sar_logic (SystemVerilog) --> DOUT[9:0], DONE, TDEC

The analog blocks are transistor circuits on nfet_01v8, pfet_01v8,
cap_mim_m3_1 and res_high_po. The comparator and the unit-capacitor array
are drawn, and every whole-circuit result below simulates their extracted
layouts with the other blocks as schematics. sar_logic is synthesisable SystemVerilog.

3 Pins
======

The macro has the pins below. Digital pins swing between VSS and VDD.

=========== ========= ==================================================================
Pin         Direction Function
=========== ========= ==================================================================
VIN         input     analog input, 0 V to VDD, sampled on the rising edge of EX_CLK
VREFT       input     top reference, tied to VDD
VREFB       input     bottom reference, tied to VSS
VDD         supply    1.62 V to 1.98 V
VSS         supply    ground
IBIAS       input     bias current of the VCM buffer, 10 uA drawn out of the pin
VCMT        output    top-plate reset level, VDD/2, for test only
EX_CLK      input     sampling clock, 2 MHz, only its rising edge is used
RST_N       input     asynchronous reset, low active
TM          input     test mode when high
TCODE[9:0]  input     transition code read in test mode
DOUT[9:0]   output    result, valid while DONE is high
DONE        output    high from the end of a conversion to the next rising edge of EX_CLK
TDEC        output    test-mode decision, high when VIN is at or above the TCODE transition
=========== ========= ==================================================================

4 Operating conditions
======================

Every figure of section 5 holds over the conditions below.

==================== =============== =====================================================
Parameter            Range           Note
==================== =============== =====================================================
VDD                  1.62 to 1.98 V
Temperature          -40 to 85 C
VIN                  0 to VDD
VIN source impedance at most 100 Ohm the testbenches' source, with 100 fF at the pin.
                                     A 10 kOhm source fails the first conversion after
                                     a reset (reported from a run outside the project's
                                     testbenches, tt).
Sample rate          up to 2 MS/s    at least 150 ns of tracking before each edge
Tracking phase       at most 1 ms    see section 7
IBIAS                10 uA
==================== =============== =====================================================

The sign-off corners are tt (1.8 V, 27 C), ss_cold (slow process, high
resistors and capacitors, 1.62 V, -40 C) and ff_hot (fast process, low
resistors and capacitors, 1.98 V, 85 C).

.. _characteristics:

5 Electrical characteristics
============================

The table below holds every row of the final sign-off run of CI
(``.ci/run`` at commit c96d6e2, in a fresh clone), worst over its corners,
inputs and mismatch samples. The source column says what was simulated: the
transistor schematics with the extracted layouts of the comparator and the
capacitor array (schematic), the comparator's or the array's extracted
layout alone (extracted), the real-number model fitted at the same corner
from the extracted array (model), or the logic's flow and testbench (logic).
The rows marked own are the project's own, and the others are the
specification's. One row is not met, the device voltage (section 10).

=========================== ====================================== ============ ============ ========================== =========
Parameter                   Condition                              Limit        Value        Worst at                   Source
=========================== ====================================== ============ ============ ========================== =========
Resolution                                                         10 bit       10 bit
Code error                  eight inputs over the range, tt        ≤ 1 LSB      0 LSB        every input                schematic
Code error                  eight inputs, every corner             ≤ 2 LSB      0 LSB        every input                schematic
Conversion time             sampling edge to DONE, see below       ≤ 350 ns     241.3 ns     ss_cold, VIN = VDD/2       schematic
Comparator common mode      abs(Vcm - VDD/2) / VDD, every decision ≤ 0.16666    0.1251       ss_cold, VIN = VDD         schematic
DNL                         ten mismatch samples                   ≤ 0.9 LSB    0.389 LSB    ff_hot, sample 6           model
INL                         ten mismatch samples                   ≤ 1.0 LSB    0.473 LSB    ss_cold, sample 6          model
ENOB                        0.97 MHz, -0.5 dBFS, 1.62 V            ≥ 9.0 bit    9.589 bit    ff_hot, sample 6           model
ENOB, stretch               as above                               ≥ 9.3 bit    9.589 bit    ff_hot, sample 6           model
DNL, stretch                ten mismatch samples                   ≤ 0.5 LSB    0.389 LSB    ff_hot, sample 6           model
Model against transistors   eight ramp inputs, every corner        ≤ 1 LSB      0 LSB        every input                model
Comparator noise            .noise estimate, 1.62 V                ≤ 0.35 LSB   0.181 LSB    ff_hot                     extracted
Comparator offset sigma     20 mismatch samples                    ≤ 5 mV       1.147 mV     ff_hot                     extracted
Test-mode offset reading    against the direct offset, 2 samples   ≤ 1 LSB      0.094 LSB    tt, sample 1               schematic
Power, transistors          2 MS/s, tt                             ≤ 0.6 mW     0.2302 mW    VIN = 0                    schematic
Power, logic                2 MS/s, tt, activity below                          0.078 mW                                logic
VCM buffer phase margin     real load                              ≥ 60 deg     127.3 deg    ss_cold                    schematic
VCMT error at sampling      after the opposite input (own)         ≤ 10 mV      2.37 mV      ff_hot, VIN = 0            schematic
DEC lead over VALID         every decision, logic pins (own)       ≥ 0.3 ns     0.422 ns     ff_hot, VIN = VDD/2        schematic
Model against transistors   codes 200, 511, 512, 800 (own)         ≤ 1 LSB      0 LSB        tt, samples 1 and 2        model
Decision shift              held decision, TCODE 3 and 768 (own)   ≤ 0.25 LSB   0.156 LSB    tt, TCODE 768              schematic
P-array on-resistance       after 1 ms of tracking (own)           ≤ 1000 Ohm   121.3 Ohm    ss_cold                    schematic
Fitted array DNL            model, noise set to zero (own)         ≤ 0.5 LSB    0.050 LSB    ss_cold                    model
Array ratio DNL             eight mismatch samples (own)           ≤ 0.5 LSB    0.220 LSB    tt, sample 1               extracted
Device voltage              any own MOS device, 1.98 V (own)       ≤ 1.98 V     2.094 V      ff_hot, not met            schematic
Logic testbench             1030 conversions, 91 test cycles       0 failures   0                                       logic
Reset test                  unknown outputs after reset, Icarus    0            0                                       logic
Setup slack                 slow and fast corners, 5 % derate      ≥ 0 ns       0.052 ns     slow, DEC to TDEC          logic
Hold slack                  slow and fast corners, 5 % derate      ≥ 0 ns       0.295 ns     fast                       logic
On-chip variation derate    cells and nets, read back              ≥ 5 %        5 %                                     logic
Route violations            detailed route and antennas            0            0                                       logic
=========================== ====================================== ============ ============ ========================== =========

The conversion time of the table is shorter than drawn cells would give,
because the kit's standard cells inside adc_core (the delay lines, the phase
logic and the buffers) are simulated from the kit's netlists, which carry no
junction areas or cell wiring. DOUT must be read on DONE, and a system must
be designed to the specification's 350 ns, not to the figure in the table.

The macro's power at tt and 2 MS/s is therefore 0.2302 mW in the transistors
and 0.078 mW in the logic, 0.308 mW in all. The transistor figure is the
largest of the three inputs, read from the supply and reference currents of
the whole-circuit testbench, in which the logic runs in d_cosim and draws
nothing. The logic figure is OpenROAD's estimate on the routed logic at tt,
with EX_CLK at 2 MHz, VALID at a mean of 20 MHz and DEC changing at half of
the decisions.

DNL, INL and ENOB are read on the real-number model, fitted at the row's
corner on each fixed-seed mismatch sample. The fit reads the comparator
offsets and the capacitors of the array from a testbench that expands the
analog core exactly as the whole-circuit testbenches do, so sample k of
these rows is the instance that the transistor testbenches simulate with
the same seed. The linearity rows of the table are therefore on the
circuit's own instances. Without mismatch every testbench holds the same
circuit, and the fit takes the offsets from the comparator testbench and the
capacitors from the CDAC fit. Each capacitor is the sum of its drawn units in
the extracted array, mismatch included, plus its bottom plate's extracted
coupling to the top plate (real-number model notes, section 4.3). On mismatch
samples 1 and 2 at tt the fitted offset at VDD/2 was 1.922 mV and 1.547 mV,
and the testmode testbench read 1.854 mV and 1.524 mV by driving the same
comparator's top plates directly, 0.068 mV and 0.023 mV apart (sign-off run,
schematic with the extracted comparator and array). The model converted the
centres of codes 200, 511, 512 and 800 exactly as the transistors did on
both samples (model_agreement_mismatch). The comparison is described in the
real-number model notes, section 4.1.

The plots below come from the same sign-off run. The first shows one
conversion of VIN = VDD/2 at ss_cold on the transistors. The other two show
the model on sample 6, the mismatch sample with the largest INL at ss_cold
and the largest DNL at any corner.

.. figure:: conversion_ss_cold.png

   Top plates of one conversion at ss_cold, VIN = VDD/2, sign-off run
   (schematic, extracted comparator and array)

.. figure:: dnl_inl_ss_cold.png

   DNL and INL from the code density of a slow ramp, 18 conversions a code,
   ss_cold, sample 6, sign-off run (model)

.. figure:: spectrum_ss_cold.png

   Spectrum of a 4096-point record, 0.97 MHz at -0.5 dBFS, 1.62 V, ss_cold,
   sample 6, ENOB 9.70 bit, sign-off run (model)


6 Timing
========

6.1 Conversion
--------------

The rising edge of EX_CLK ends tracking. The top-plate switches open first
and set the sampling instant, and the bottom-plate switches follow a few
nanoseconds later. The comparator then makes ten decisions, each clocked by
the VALID of the one before, and the logic switches one capacitor pair after
each of the first nine. After the tenth decision DOUT is loaded, DONE rises and
the array returns to tracking. DONE falls at the next rising edge of EX_CLK.
The duty cycle of EX_CLK does not matter.

VALID passes a kit delay cell (``clkdlybuf4s50_1``) in adc_core and DEC does
not, so DEC settles at the logic's pins at least 0.42 ns ahead of VALID
(dec_lead in section 5). The logic's timing constraints give DEC a lead of
0.3 ns at both corners.

The table below gives the time of the first, fifth and tenth VALID after the
sampling edge, the end of the conversion and the least settling time, for
VIN = VDD/2 (sign-off run, schematic with the extracted comparator and
array). The core's kit cells carry no junction areas or cell wiring in this
run, so the times are shorter than drawn cells would give, and DOUT is read
on DONE (section 5). The logic's outputs carry the routed logic's
slow-corner delays at every corner, 1.728 ns from VALID to CLKC_REQ and
5.623 ns to the slowest capacitor control.

======================== ========= ========= =========
Event                    tt        ss_cold   ff_hot
======================== ========= ========= =========
First decision (B9)      22.9 ns   35.6 ns   18.1 ns
Fifth decision (B5)      77.7 ns   122.9 ns  62.5 ns
Tenth decision (B0)      147.9 ns  235.6 ns  119.3 ns
DONE                     153.6 ns  241.3 ns  125.0 ns
Least settling time      6.1 ns    12.9 ns   4.0 ns
======================== ========= ========= =========

The settling time runs from the last change of a capacitor control at the
analog core's pins to the next comparator clock. The slow corner's gap of
3.9 ns between CLKC_REQ and the capacitor controls is kept at tt and ff_hot,
where the routed logic has less, so the figures there are pessimistic. A
tracking phase of at least 150 ns must follow DONE before the next rising
edge of EX_CLK, which holds at 2 MS/s at every corner.


6.2 Test mode
-------------

With TM high, each rising edge of EX_CLK ends sampling as in a conversion.
The logic sets the DAC to the state in which a conversion would decide the
transition into code TCODE, clocks the comparator once, puts the decision on
TDEC and returns to sampling. TM and TCODE are taken at the rising edge of
EX_CLK. TDEC is valid while DONE is high and holds until the decision of the
next test-mode cycle.

7 Tracking rule
===============

A tracking phase must not last longer than 1 ms, which allows any rate down to
1 kS/s. The boosted gates of the sampling switches leak while the switches are
on, and each conversion recharges them. After a longer pause of EX_CLK, in
normal or test mode, the first conversion must be discarded. The next one is
valid. A reset is not a pause, because SAMPLE stays low in reset and every
bootstrap capacitor is charged before the first tracking phase.

The rule was checked on the whole circuit at ss_cold, where the leakage is
largest (the tracking-pause testbench of ``make crossings``, schematic with
the extracted comparator, before the changes of the last design review).
After 1 ms of tracking the conversion was exact. After 100 ms, with VIN
stepped 150 ns before the sampling edge, the first conversion gave 511 for an
ideal 256 and the next one was exact. The on-resistance of the P array at
VDD/2 after 1 ms of tracking is in section 5 (tracking_hold).


8 Test mode and offset reading
==============================

For a TCODE whose lowest set bit is at position m, capacitors C8 down to
C(m) (C0A for m = 0) follow TCODE[9:m+1], the others stay in their mid state,
and CBOOST is at VREFT when TCODE[9] is set and m is below 9. TDEC high means
that the sampled input is at or above the transition into TCODE. TCODE = 0 is
reserved and always reads TDEC high.

A tester reads the comparator offset by holding TCODE = 0x200 and searching
VIN for the level at which TDEC changes. The comparator then sits at its
mid-scale common mode, and the search resolves finer than one code. The
offset is that level less VDD/2, referred to the input. Any other transition
level is read by sweeping VIN at its TCODE.

The testmode_offset row of section 5 compares the test-mode reading at
TCODE = 0x200 with the comparator's own offset, found by driving the top
plates directly in the same run. At TCODE = 0x300 on the nominal circuit at
tt, the test-mode reading and the direct offset both gave +0.141 LSB
(``signoff sim ... testmode --corner tt --samples 0 --at tcode=768``,
schematic with the extracted comparator, a run before the final sign-off
run). Before the bottom-plate drivers were matched, the same run read
0.578 LSB below the ideal transition against a direct offset of +0.078 LSB,
0.656 LSB apart.

The shift came from the comparator's kickback on the floating top plates.
The kick moves each top plate by the charge divided by a capacitance that
depends on every bottom-plate driver of its side, and the two sides had
unequal driver impedances. M-side CBOOST A and C0B were tied to their rails
while their P twins reach the same rails through a PMOS and an NMOS, and the
PMOS path of every driver had 2.2 times the resistance of its NMOS path.
Normal conversions showed the same shift above mid-scale. Every driver now
has equal PMOS and NMOS path resistance at tt, and M-side CBOOST A and C0B
reach their rails through always-on devices, as described in the
whole-circuit design notes, section 8.
The project's own row decision_shift holds the trip of a held decision at
TCODE 3 and 768 within 0.25 LSB of the ideal transition.


9 Layout
========

The comparator and the unit-capacitor array are drawn. Both have no DRC
error in either of the kit's decks and match their schematics, and every
whole-circuit result of section 5 simulates their extracted netlists. The
table below gives their size and the wiring capacitance of each extraction
(sign-off run, extracted layout, capacitance only).

================= ========================= ========== ==================
Cell              Size                      Area       Wiring capacitance
================= ========================= ========== ==================
comparator        12.76 um by 36.63 um      467.4 um2  87.6 fF
cdac_array        189.96 um by 151.08 um    28,699 um2 4,619 fF
================= ========================= ========== ==================

The comparator's input pair is laid out common-centroid with dummies, and
the two halves of the latch are mirrored about the cell's axis.

.. figure:: comparator_layout.png

   Comparator layout, drawing layers (``make picture``)

The array holds both CDAC sides, the P side left of the macro's axis and the
M side its mirror image, each a grid of 1 um by 1 um MIM units at a pitch of
1.84 um along a met3 strip and 2.48 um between strips, inside a ring of
dummies on VSS. Every capacitor half and Cx is split into parts placed
point-symmetrically about the centre of its side, and the top plates are
joined in met4 over the units. Each top plate couples 0.255 fF a unit to its
bottom plates outside the MIM units, alike for every bit. The array's own
figures come from its extracted netlist in the sign-off run, the largest DNL
of its ratios with the model's charge equations being 0.220 LSB over eight
mismatch samples at tt and at most 0.008 LSB without mismatch. The P and M
top-plate totals are equal and the array alone attenuates by 0.491 to 0.496
over the corners. In the whole circuit the attenuation from a bottom plate
to the comparator is 0.480 at ff_hot to 0.491 at ss_cold.

.. figure:: cdac_array_layout.png

   Capacitor array layout, drawing layers (``make picture``)

The project's other analog blocks are schematics with junction areas on
every device and estimated wire loads, those of the runs from the array's
ports sized from a floorplan of the macro (capacitor array notes,
section 6). The kit's standard cells in the core are the kit's netlists,
without junction areas or cell wiring (section 5). The logic (323 cells,
3435 um2) is placed and routed by the kit's stock OpenROAD flow with no
violation.

10 Not yet met
==============

One row is not met, the project's own device_voltage row. The largest
voltage across a MOS device of the project's own cells is 2.093 V at tt,
2.088 V at ss_cold and 2.094 V at ff_hot, each across a driver device of the
M-side C1 halves at 1.98 V (sign-off run, schematic with the extracted
comparator and array). Before the array was drawn the same run read up to
2.116 V, across the P-side C1A pass NMOS. The overshoots last about a
nanosecond at edges, when the MSB step moves the top plate while the other
bottom plates are held at a rail, and as tracking starts.

The table below lists the four attempts to meet the row, with the worst of
the three corners after each (``signoff sim ... device_voltage`` at 1.98 V,
schematic with the extracted comparator, runs before the final sign-off
run).

======= ============================================== ========= ========
Attempt Change                                         Worst     Outcome
======= ============================================== ========= ========
1       design as first measured                       2.134 V   baseline
2       longer release device in the top-plate switch  2.103 V   kept
3       stronger cells on the two driver enables       2.091 V   kept
4       CBOOST and C8 driver sizes halved              2.097 V   rejected
======= ============================================== ========= ========

The limit is out of reach with the present drivers. Slower CBOOST and C8
drivers relieve the held small plates but push the held CBOOST A and C8A
halves further past VREFT, and stronger drivers do the reverse. The
matched drivers of section 8 then raised the row by up to 0.026 V, because
the PMOS of the smaller drivers is widened to 1.85 um where the NMOS reaches
its width floor. They are kept, because the decision shift cost up to one
code. The exceptions are listed in the note on the sampling switches and
bottom-plate drivers, section 5.

Other limits of this release are the following.

- The VCM buffer, the switches and the drivers are not drawn. Only the
  comparator and the unit-capacitor array are extracted, capacitance only.
- The runs from the array's ports to the comparator, the switches and the
  drivers carry estimated loads (6 fF a top plate, 4 fF a bottom plate).
- The model leaves out the comparator's kickback on the floating top plates.
  With the drivers matched it converts every ramp input of model_agreement
  and every input of model_agreement_mismatch exactly as the transistors do.
- The comparator noise is an estimate from .noise, because ngspice has no
  periodic noise analysis.
- The logic's delays are taken from its slow corner at every corner of the
  whole-circuit testbenches.
