CDAC array testbench
====================

1 Testbench
-----------

``benches/cdac_array.sp`` measures the capacitor array cdac_array on its own,
in the form that signoff simulates: the schematic (one instance a half
capacitor, ``m`` and ``mult`` set to its unit count) before the array is
drawn, and Magic's flat extraction (one kit instance a drawn unit, dummies
with both plates on VSS, fixed coupling capacitors between nets) after it.
The deck instantiates the cell by name and includes no netlist, because
signoff writes the listed cell into each run's ``cells.spice`` and includes
it.

Every port sits on its own 0 V source. In a control loop one source at a
time carries 1 V of AC, and one ``.ac`` point at 1 MHz is solved. The
current in the source of each top plate gives the capacitance from the driven
net to that plate, C = Im(I) / (2 pi f). With a top plate itself driven, its
own current, sign turned, is its whole capacitance: the array, Cx, the
couplings to the other side and any wiring to VSS. A result is printed only
from a plot that the analysis has just made, and a failed analysis prints
``failed`` in its place. A series resistance R in a unit moves Im(I) by about
(2 pi f R C)^2, which is far below the printed ten digits at 1 MHz.

The deck prints one line for each driven net and top plate, as listed below.

===================================  =====================================================
Line                                 Value, fF
===================================  =====================================================
``cap_NET_p_ff``, ``cap_NET_m_ff``   NET (a bottom-plate net or vss) to VDACP and to VDACM
``cap_vdacp_total_ff``               whole capacitance of VDACP
``cap_vdacp_m_ff``                   VDACP to VDACM
``cap_vdacm_p_ff``                   VDACM to VDACP
``cap_vdacm_total_ff``               whole capacitance of VDACM
===================================  =====================================================

``scripts/array_dnl.py`` runs after each run of the deck and reads its
``run.log``. It stops with an error on a missing, repeated, failed or
unreadable line, and on a side whose capacitors are not positive or whose
total does not exceed its array. It prints the figures below.

============================  ===========================================================
Figure                        Meaning
============================  ===========================================================
dnl_lsb, dnl_code             largest \|DNL\| over codes 1 to 1022, and its code
total_p_ff, total_m_ff        whole capacitance of each top plate
total_difference_ff           P total less M total
attenuation_p, attenuation_m  sum of the side's twenty bottom-plate capacitances over its total
coupling_below_bit_units      largest \|sum\| over C8..C1 and both sides of the non-MIM
                              couplings to the top plate of the nets below the bit
coupling_bit                  the bit of that sum
unit_ff                       median of capacitance per unit over the forty bottom-plate nets
============================  ===========================================================

2 Equations
-----------

The DNL follows the real-number model's charge equations with the measured
capacitors in the model's order (CBOOST A and B, C8 A and B down to C1 A and
B, C0A, C0B). ``array_p`` is the sum of the twenty P bottom-plate
capacitances to the P top plate and ``total_p`` the P plate's whole
capacitance, and the same holds for M. With both plates reset to one level,
ideal tracking and no comparator offset or noise, the transition into code c
is the input at which ``plate_p`` equals ``plate_m`` in the test-mode state of
c (annex-dial architecture, section 1.3):

    (VDD reft_p - VIN array_p) / total_p = VDD (reft_m - sampled_reft_m) / total_m

``reft_p`` and ``reft_m`` are the capacitance on VREFT, as the model's
functions of the same names give it. BOOST A is always there, BOOST B with
BOOST, C0A with UP0 (P) or DN0 (M), and each pair of C8..C1 with both halves
when its UP (P) or DN (M) is set, with its A half when neither is set. For c
with its lowest set bit at m, capacitor j (C8..C1, C0A for j = 0) is kept for
j >= m with UP = c[j+1] and DN = not c[j+1], the others are mid, and BOOST is
c[9] for m below 9. ``sampled_reft_m`` is CBOOST A, C0A and the A halves of
C8..C1. DNL(c) = (T(c+1) - T(c)) / mean step - 1 over codes 1 to 1022, where
the mean step is (T(1023) - T(1)) / 1022, as in the code-density DNL of the
linearity testbench.

The coupling figure needs each net's unit count, which comes from ARRAY and
CX_UNITS of the CDAC generator. The part of a net's capacitance beyond its
units times the median unit is taken as its coupling, and the couplings of
all nets below a bit are summed. This is an estimate of the part that is not
proportional. An error in the median unit moves the sum by that error times
the units below the bit (256 below C8), and on a mismatch sample the unit
mismatch alone moves it by several hundredths of a unit (section 4), so the
figure is read on runs without mismatch.

3 Configuration
---------------

The array gets a configuration of its own, of kind analog. The sections
below were tried as a scratch configuration (schematic, and the flat stand-in
of section 4 in place of the schematic). The corners are those of the ADC's
limits file, copied exactly.

::

    kind = "analog"
    kit  = "sky130"

    [spice]
    init = ["set num_threads=1"]

    [[corner]]
    name    = "tt"
    process = "tt"
    vdd     = 1.8
    temp    = 27

    [[corner]]
    name    = "ss_cold"
    process = "ss"
    vdd     = 1.62
    temp    = -40
    res     = "high"
    cap     = "high"

    [[corner]]
    name    = "ff_hot"
    process = "ff"
    vdd     = 1.98
    temp    = 85
    res     = "low"
    cap     = "low"

    [library]
    cells     = ["cdac_array"]
    schematic = "circuits/{cell}.spice"
    layout    = ""

    [[bench]]
    name = "cdac_array"
    deck = "benches/cdac_array.sp"
    post = "python3 scripts/array_dnl.py"

    [[spec]]
    name    = "array_dnl"
    figure  = "cdac_array.dnl_lsb"
    max     = 0.5
    unit    = "LSB"
    about   = "Largest |DNL| of the array's ratios, model charge equations, fixed-seed mismatch (project's own)"
    samples = 8
    corners = ["tt"]
    reason  = "unit mismatch is sampled at the typical corner; the ratios without mismatch are recorded at every corner by the stretch rows"

The figures without mismatch at ss_cold and ff_hot are not made by the row
above, which runs its eight samples at tt only. A [[goal]] cannot bring them
in, because a goal reads figures of the run (such as
``spec.array_dnl.schematic``), and no run without mismatch exists for it to
read. A partial ``signoff run --only spec,goals`` with a goal on
``cdac_array.dnl_lsb`` ended in the error "this run measured no figure
cdac_array.dnl_lsb; it has spec.array_dnl.schematic". A row at the
three corners without samples does make those runs, and signoff accepts it
with no bound when it is a stretch row, which gates nothing and is printed as
"measured (no limit)" with one value a corner in ``values.csv``. These rows
set no limit, because the annex-dial architecture (section 6.4) sets only
the one row above on the array. Each needs a reason that says the array has no supply, because signoff
leaves a row unmeasured at corners that set a VDD that the deck never uses.

::

    [[spec]]
    name    = "array_dnl_nominal"
    figure  = "cdac_array.dnl_lsb"
    unit    = "LSB"
    about   = "Largest |DNL| of the array's ratios without mismatch (project's own)"
    stretch = true
    reason  = "the array has no supply; the corners set its capacitor corner"

    [[spec]]
    name    = "array_total_difference"
    figure  = "cdac_array.total_difference_ff"
    unit    = "fF"
    about   = "P top-plate total less the M total, without mismatch (project's own)"
    stretch = true
    reason  = "the array has no supply; the corners set its capacitor corner"

    [[spec]]
    name    = "array_attenuation_p"
    figure  = "cdac_array.attenuation_p"
    about   = "P array over the P top-plate total, without mismatch (project's own)"
    stretch = true
    reason  = "the array has no supply; the corners set its capacitor corner"

    [[spec]]
    name    = "array_attenuation_m"
    figure  = "cdac_array.attenuation_m"
    about   = "M array over the M top-plate total, without mismatch (project's own)"
    stretch = true
    reason  = "the array has no supply; the corners set its capacitor corner"

    [[spec]]
    name    = "array_coupling"
    figure  = "cdac_array.coupling_below_bit_units"
    unit    = "unit"
    about   = "Largest sum of the couplings to the top plate of the nets below a bit, an estimate, without mismatch (project's own)"
    stretch = true
    reason  = "the array has no supply; the corners set its capacitor corner"

Until the array is drawn, ``signoff run`` fails the row's item array_dnl
("cdac_array has no layout yet; met on the schematic") and holds the
schematic to it in the item array_dnl/schematic, so the configuration needs
the pending row ``cdac_array:spec:array_dnl`` until the layout key is set.
Note that a stretch row without a limit reports its first corner as its
worst.

4 Results
---------

The figures of this section up to section 4.1 come from the schematic of the
array or from a flat stand-in, made before the array was drawn. The stand-in is written into the
build folder by ``python3 tests/array_standin.py
build/scratch/standin/cdac_array.spice``, and a copy of the scratch
configuration names that folder in its schematic key. It has one kit
instance for every unit (4,078), 186 dummies a side with both plates on VSS (4,450
instances in all), and twelve fixed couplings: 40 fF from VDACP and 41 fF
from VDACM to VSS, 0.5 fF between the top plates, 0.05, 0.03 and 0.02 fF from
P C3A, C1B and C0A to VDACP, 0.04 and 0.01 fF from M C2B and C0B to VDACM,
0.1 fF from P CBOOST A to VDACM, 0.2 fF from M C8B to VDACP, and two that no
top plate sees. Its couplings below C4 of the P side sum to 0.10 fF and its
totals differ by -0.85 fF.

The first table gives the figures without mismatch at the three corners,
from ``signoff run build/scratch/array.toml --only spec -v -j 2`` and the
same with the stand-in's configuration. The scratch configuration holds the
sections of section 3.

===========  =======  =========  ==========  ================  =============  ===============
Netlist      Corner   dnl_lsb    total_p_ff  total_difference  attenuation_p  coupling, units
===========  =======  =========  ==========  ================  =============  ===============
schematic    tt       2.3e-13    5393.15     0                 0.502207       0
schematic    ss_cold  1.7e-13    7047.92     0                 0.502207       0
schematic    ff_hot   2.3e-13    4039.64     0                 0.502207       0
stand-in     tt       0.0340     5433.95     -0.85 fF          0.498455       0.0378
stand-in     ss_cold  0.0260     7088.72     -0.85 fF          0.499331       0.0289
stand-in     ff_hot   0.0454     4080.44     -0.85 fF          0.497210       0.0505
===========  =======  =========  ==========  ================  =============  ===============

The schematic's attenuation is 1024/2039 at every corner, because Cx is made
of the same units. The stand-in's coupling figure equals its 0.10 fF over the
corner's unit (0.10/2.645 fF at tt), and attenuation_m lies 0.000067
(ss_cold) to 0.000116 (ff_hot) below attenuation_p, since the M plate carries
0.85 fF more.

The second table gives the row array_dnl, eight fixed-seed mismatch samples
at tt, from the same runs.

===========  ================  ============  ===================  ==================
Netlist      dnl_lsb           Worst         total_difference_ff  coupling, units
===========  ================  ============  ===================  ==================
schematic    0.0719 to 0.2471  sample 5      -0.68 to 1.46        0.020 to 0.083
stand-in     0.0951 to 0.2219  sample 6      -1.54 to -0.23       0.049 to 0.191
===========  ================  ============  ===================  ==================

The largest \|DNL\| sits at code 511 or 512 on 14 of the 16 samples. The
coupling figure on these samples is mostly unit mismatch (the schematic has
no coupling at all), which is why it is read without mismatch.
``signoff sim build/scratch/array.toml cdac_array --corner tt --samples 2``
gave 0.1039 and 0.1372 LSB on the schematic and 0.1781 and 0.1093 LSB on the
stand-in, the first two samples of the runs above.

The unit's mismatch in the two forms agrees. Over the eight samples the
relative spread of the P CBOOST A half (256 units) was 0.022 % on the
schematic and 0.026 % on the stand-in, and of P C1A (one unit) 0.59 % and
0.25 %, where the kit's model gives 0.029 % and 0.47 %.

4.1 Extracted array
~~~~~~~~~~~~~~~~~~~

The final CI run (``.ci/run`` at commit 0b16ce0, ``signoff run
signoff/cdac_array.toml``) ran the testbench on Magic's extraction of the
drawn array. The table below gives its figures without mismatch. The P and M
sides are mirror images, so their totals and attenuations agree to the
printed digits.

=======  =========  ========  ==========  ================  =============  ===============
Corner   dnl_lsb    at code   total_p_ff  total_difference  attenuation_p  coupling, units
=======  =========  ========  ==========  ================  =============  ===============
tt       0.00637    96        6013.39     0                 0.493873       0.00573
ss_cold  0.00498    992       7668.15     0                 0.495671       0.00448
ff_hot   0.00826    927       4659.87     0                 0.491452       0.00743
=======  =========  ========  ==========  ================  =============  ===============

The median unit, coupling included, is 2.900 fF at tt, 3.712 fF at ss_cold
and 2.236 fF at ff_hot. The row array_dnl read 0.0585 LSB to 0.2202 LSB
over its eight samples at tt, the largest on sample 1, against 0.5 LSB.

5 Run time
----------

``/usr/bin/time -v signoff sim build/scratch/array_standin.toml cdac_array
--corner tt --samples 8 -j 2`` on the 4,450-instance stand-in (eight
mismatch samples and the run without mismatch, one ngspice thread, two runs
at a time) took 7.91 s of user and 1.20 s of system time, 9.1 CPU-s in all,
and 5.1 s of wall time. One of those runs alone (``ngspice -b run.sp`` in the
run folder of sample 1) took 0.66 CPU-s. The schematic's eight samples took
4.4 CPU-s under the same command, in an earlier run with the row array_dnl
alone.

6 Tests
-------

``tests/test_array_dnl.py`` holds known answers for the equations: a binary
array gives transitions at c/1024 and no DNL, d units more on P C1B
(d = 0.5 and -0.5) give DNL of (1 + d) / ((1022 + d) / 1022) - 1 at code 4
and (1 - d) / ((1022 + d) / 1022) - 1 at code 7 of every eight,
and a total difference gives code 512 a width of 257 - 256 r with
r = total_p / total_m, narrower when P is heavier and wider when M is. A
doubled C5B or C8A swapped with C7B, on either side, gives more than 10 LSB.
The worst is picked in both orders, and a missing, repeated, failed, unknown
or unreadable line, an empty log and a negative capacitor each stop the
script. The model test runs the real-number model's noise-free code-density
ramp (20 conversions a code) with the ideal parameter set changed in five
places (P C8A 340.5 fF, M C6B 84.0 fF, P C1B 3.3 fF, M CBOOST B 679.0 fF, a
4 fF P parasitic), and every code's DNL agrees with the equations within 1.1
hits of the mean (0.055 LSB), against a largest \|DNL\| of 0.547 LSB. The bench
test runs the deck in plain ngspice on the stand-in with plain 2.65 fF units
and checks its couplings, totals and coupling figure exactly.

7 Failures met
--------------

Each failure below was met while the bench was written.

1. ``if $curplot eq $before`` in the control loop evaluated the two plot
   names as vectors (ngspice warned that vector ac1 is not available), so a
   failed analysis could not be told apart reliably. The check now uses
   ``strcmp`` on the two names.
2. ``echo`` with ``$&name`` prints six significant digits whatever
   ``numdgt`` is set to. The capacitances are printed with ``print`` of
   vectors named after the net, which follows ``numdgt = 10``.
3. A stretch row at all three corners stayed unmeasured, with signoff's note
   that the deck never uses {vdd} which the corners set. The rows without
   mismatch now give the reason that the array has no supply.
4. The first known-answer test of a changed C1B failed by 9e-5 LSB because
   the test's totals grew with the changed capacitor, which the hand
   derivation had held equal. The test's totals are now those of the binary
   array.
5. Trial edits of the script showed that the coupling test did not catch a
   sum that included the bit's own nets or left out the next bit's, nor a
   unit taken as the smallest ratio instead of the median. The test now puts
   a coupling on C8A (below no bit) and on C7B, and checks the median on an
   array with two stray small nets.
