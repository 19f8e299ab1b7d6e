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
cap_mim_m3_1 and res_high_po. The comparator is drawn, and every
whole-circuit result below simulates its extracted layout with the other
blocks as schematics. sar_logic is synthesisable SystemVerilog.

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

==================== ============= =============================================
Parameter            Range         Note
==================== ============= =============================================
VDD                  1.62 to 1.98 V
Temperature          -40 to 85 C
VIN                  0 to VDD
Sample rate          up to 2 MS/s  at least 150 ns of tracking before each edge
Tracking phase       at most 1 ms  see section 7
IBIAS                10 uA
==================== ============= =============================================

The sign-off corners are tt (1.8 V, 27 C), ss_cold (slow process, high
resistors and capacitors, 1.62 V, -40 C) and ff_hot (fast process, low
resistors and capacitors, 1.98 V, 85 C).

.. _characteristics:

5 Electrical characteristics
============================

@@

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

@@

6.2 Test mode
-------------

With TM high, each rising edge of EX_CLK ends sampling as in a conversion.
The logic sets the DAC to the state in which a conversion would decide the
transition into code TCODE, clocks the comparator once, puts the decision on
TDEC and returns to sampling. TM and TCODE are taken at the rising edge of
EX_CLK. TDEC is valid from the rising edge of DONE until the end of the next
test-mode cycle.

7 Tracking rule
===============

A tracking phase must not last longer than 1 ms, which allows any rate down to
1 kS/s. The boosted gates of the sampling switches leak while the switches are
on, and each conversion recharges them. After a longer pause of EX_CLK, in
normal or test mode, the first conversion must be discarded. The next one is
valid. A reset is not a pause, because SAMPLE stays low in reset and every
bootstrap capacitor is charged before the first tracking phase.

@@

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

@@

9 Layout
========

The comparator is drawn. Its input pair is laid out common-centroid with
dummies, and the two halves of the latch are mirrored about the cell's
axis. The cell is 12.76 um by 36.63 um (467.4 um2) and carries 87.6 fF of
extracted wiring capacitance. It has no DRC error in either of the kit's
decks and matches its schematic, and every whole-circuit result of section
5 simulates its extracted netlist.

.. figure:: comparator_layout.png

   Comparator layout, drawing layers (``make picture``)

The other analog blocks are schematics with estimated wire loads and the
kit's junction areas. The unit-capacitor array is not drawn yet. The logic
(325 cells, 3482 um2) is placed and routed by the kit's stock OpenROAD flow
with no violation.

10 Not yet met
==============

@@
