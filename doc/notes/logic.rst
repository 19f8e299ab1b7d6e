=====
Logic
=====

1 Testbench
-----------

The self-checking testbench ``benches/logic/logic_tb.sv`` drives the
real-number model ``annex_dial_model``, which contains ``rtl/sar_logic.sv``
unchanged, and runs in Icarus with the ideal parameter set
(``model/ideal.params``, seed 1). That set has exact binary capacitors and no
comparator offset, comparator noise or VCMT error, so every code centre must
convert to its ideal code floor(1024 VIN/VDD) and every test-mode decision
half an LSB from its transition must fall on the right side. VDD is 1.8 V.
EX_CLK runs at 2 MS/s and is high for 200 ns of each 500 ns period. VIN, TM and
TCODE change 350 ns after each rising edge, so the model tracks for 150 ns,
the shortest tracking phase at 2 MS/s.

Each cycle is held to the rules below.

=================================  =====================================================================
Check                              Rule
=================================  =====================================================================
DONE rise                          exactly once, after the rising edge of EX_CLK and within 350 ns of it
DONE fall                          within 10 ns of the next rising edge, and not before it
DONE before the first conversion   low
DOUT                               the ideal code 10 ps after DONE rises, held until the next rising edge
TDEC                               high when VIN is at or above TCODE x VDD/1024, and always for TCODE = 0
=================================  =====================================================================

The 10 ns allowed for the fall of DONE covers the output delay of the logic,
which the model takes from its parameters (3 ns in the ideal set).

2 Sequence
----------

The run holds 1121 cycles after a reset of 90 ns, in the parts listed below.
Test mode follows the architecture description, section 1.3, and every test
code is tried with VIN on both sides of its transition.

=============================  ======  ==================================================================
Part                           Cycles  Inputs
=============================  ======  ==================================================================
Every code                     1024    centre of code (397 k + 263) mod 1024, for k = 0 to 1023
Range ends                     2       VIN = 0 and VIN = VDD
TCODE = 0x200                  4       0.5 LSB and 0.25 LSB above and below the transition
Single-bit TCODE               20      0x001 to 0x200, 0.5 LSB either side
Chosen TCODE                   32      0x3FF, 0x3FE, 0x201, 0x1FF, 0x300, 0x2AA, 0x155, 0x0FF, 0x301,
                                       0x17F, 0x280, 0x003, 0x3C0, 0x0A5, 0x35A, 0x1E1, 0.5 LSB either side
Spread TCODE                   32      (613 k + 91) mod 1023 + 1, for k = 0 to 15, 0.5 LSB either side
TCODE = 0                      3       VIN = 0, VDD/2 and VDD
Normal mode after test mode    4       centres of codes 512, 511, 0 and 1023
=============================  ======  ==================================================================

3 Reset test
------------

The reset test ``benches/logic/reset_tb.sv`` drives ``sar_logic`` directly,
because the model does not bring out SAMPLE, CLKC_REQ, BOOST, UP and DN. A
stand-in comparator answers each rise of CLKC_REQ after 13 ns with the
decision of an ideal CDAC. It compares the input code with the code that the
switched capacitors hold, plus a 1 at the bit under decision. VALID follows DEC
by 1 ns and falls 2 ns after CLKC_REQ. The stand-in ignores BOOST.

Every output (SAMPLE, CLKC_REQ, BOOST, UP, DN, DOUT, DONE, TDEC) is checked for
x or z at each change and once a nanosecond, from 1 ns after the first reset to
the end of the run. ``unknown_outputs`` counts the outputs that were unknown at
any of these instants. The resets are applied as listed below.

=============================  ===============================================  =====================================
Reset                          Applied                                          Followed by
=============================  ===============================================  =====================================
Power-up                       from 20 ns to 121 ns, before any EX_CLK edge     a conversion of code 683
During a conversion            3 ns after the fourth VALID, for 40 ns           a conversion of code 341
During a test-mode cycle       5 ns after CLKC_REQ rises, before the decision   TCODE = 0x1A0 at and one code below
                                                                                its transition, a conversion of 1023
Across an EX_CLK edge          from 10 ns before the edge to 30 ns after it     conversions of codes 0 and 512
=============================  ===============================================  =====================================

During the two resets in mid-cycle, SAMPLE, CLKC_REQ, BOOST, DONE, UP and DN
must be low. DONE must be low after both, and SAMPLE high after the one
during a conversion. Each following conversion or test-mode cycle must give
its code or TDEC. These function
checks are printed as ``reset_checks_failed`` and added to ``failures``.

The checker itself is tested by ``tests/test_logic_bench.py`` on two faulty
wrappers of ``sar_logic`` in ``tests/cases``. One leaves TDEC undriven (z) and
the other holds DOUT in a register without reset (x). Each gives
``unknown_outputs = 1``, and the unmodified logic gives 0.

4 Results
---------

The figures below were printed by
``signoff sim signoff/annex_dial.toml logic --corner tt``, which runs
``scripts/logic_bench.py`` (``make logic`` runs the same script) with Icarus
Verilog 13.0. The run took 1.6 s of CPU time, user plus system.

=====================  ======  ====================  =======
Figure                 Value   Row                   Limit
=====================  ======  ====================  =======
failures               0       logic_failures        0
conversions_checked    1030    logic_coverage        ≥ 1024
unknown_outputs        0       logic_reset           0
testmode_checked       91
codes_covered          1024
done_delay_max_ns      187.1
reset_checks_failed    0
=====================  ======  ====================  =======

The longest time from the rising edge of EX_CLK to DONE, 187.1 ns, comes from
the timing of the ideal parameter set and is not a figure of the circuit.

5 Planted fault
---------------

The fault ``tests/faults/test_mode_mask.patch`` widens the mask of the
capacitors that test mode keeps by one bit, so the capacitor below the lowest
set bit of TCODE is switched up as well. Normal conversions are unchanged.
Applied to a copy of the project, it gave ``failures = 28`` in the same
command, 27 in the testbench (every pair whose TCODE has its lowest set bit
above bit 0 reads TDEC low just above its transition) and one in the reset
test. logic_coverage and logic_reset stayed met.

6 Limits
--------

BOOST moves only the common mode, and the ideal parameter set gives the
comparator the same offset at every common mode. A wrong BOOST in test mode
therefore leaves every decision of the testbench unchanged. A copy of the
logic that raised BOOST at TCODE = 0x200 passed both benches. The testbench
runs in Icarus only, while the whole-circuit testbenches run the same RTL in
Verilator through d_cosim.
