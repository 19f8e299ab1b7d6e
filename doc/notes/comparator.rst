==========
Comparator
==========

1 Design
--------

The comparator is a StrongARM latch with an NMOS input pair. While ``clk`` is
low, four PMOS devices precharge both latch nodes and both pair drains to VDD.
When ``clk`` rises, the tail (w = 2 um, l = 0.5 um) pulls about 50 uA through
each side at mid common mode. The pair drains discharge first, then the latch
nodes, and the cross-coupled NMOS devices (l = 0.3 um) act as cascodes until
the latch nodes fall near VDD minus a PMOS threshold. Regeneration then
completes the decision. The input pair is large (w = 48 um, l = 0.5 um) for
two reasons. Its area sets the offset, and its transconductance against the
charge on the pair drains sets the input-referred noise.

Each latch node drives an inverter with a strong pull-up and a weak
pull-down (``outp``, ``outn``), so the inverters switch early as a latch node
falls. A NOR latch set by ``outp`` and cleared by ``outn`` holds ``dec``
through the reset phase, so the logic may sample it at any time until the
next decision. ``valid`` is a NAND of the two latch nodes with a low
threshold, followed by three inverters. It rises only once one latch node is
near VSS, and the inverters keep it about four gate delays behind ``dec``.
This order matters because the SAR logic samples ``dec`` on the rising edge of
``valid``.

The cell is ``comparator inp inn clk outp outn dec valid VDD VSS``.

========  =========  ========================================================
Port      Direction  Function
========  =========  ========================================================
inp       input      positive input, a CDAC top plate
inn       input      negative input, the other top plate
clk       input      high to decide, low to reset
outp      output     inverted latch node, high when inp won
outn      output     inverted latch node, high when inn won
dec       output     held decision, high when inp is above inn
valid     output     high once the decision is complete, after dec
VDD, VSS  supply     1.62 V to 1.98 V
========  =========  ========================================================

In the ADC the inputs are crossed (``inp`` on VDACM), so that ``dec`` is high
when VIN lies above the present threshold.

2 Noise
-------

ngspice has no periodic noise analysis, and its devices are silent in a
transient run. The input-referred noise is therefore an estimate from
``.noise``, made by ``benches/comparator_noise.sp`` as follows.

1. A transient decision at half an LSB gives the integration time, from
   ``clk`` crossing VDD/2 to the mean of the latch nodes reaching VDD/2.
2. A second instance is held in the integration phase at a DC operating point,
   with ``clk`` high and each latch node fed from VDD through 1 MH. The pair
   then carries its tail current in saturation. The operating point is
   checked, so that a latched instance is never used.
3. ``.noise`` refers the noise of the latch-node difference to the inputs and
   integrates it from 500 Hz to 1/(2 T), where T is the integration time.
4. The rms value is divided by VDD/2048.

The testbench repeats this at VDD/2 and at 0.625 VDD, the highest common mode
that the CDAC gives at a decision, and prints the larger. The probe drives
the inputs directly, so kT/C of the top plates is not included. The same
testbench prints the decision time at half an LSB (``decision_ns``) and with
0.45 V across the inputs (``decision_large_ns``), and the lag of ``valid``
behind ``dec`` in gate delays (``lag_gates``).

3 Offset
--------

``benches/comparator_offset.sp`` clocks the comparator once every 50 ns and
finds its trip point by bisection, first at VDD/2 and then at 0.625 VDD.
Twelve decisions halve a span of 24 mV down to 6 uV, and two more decisions
0.5 mV above and below the result must come out high and low. The inputs come
through 1 kOhm onto 2 pF of MIM, so the kickback of each decision leaks away
as it would from the top plates, and each new level settles for 40 ns before
its decision. The search itself is ``benches/trip_search.spice``, tested on a
stand-in comparator with known offsets. ``reltol`` is 3e-4 in this testbench,
because at 1e-3 decisions 0.1 mV apart at ss_cold came out in the wrong order
from step error alone.

The first form of the testbench ran a slow ramp of 240 decisions at each
common mode and took 491 CPU-s for the twenty samples at tt. The bisection
took 117 CPU-s and gave the same sigma, 1.08 mV at VDD/2 and 1.11 mV at
0.625 VDD (schematic with its estimated wire loads, ``signoff sim`` of
``comparator_offset`` at tt).

4 Results
---------

The figures below come from the schematic with its estimated wire loads,
before the layout, in ``signoff sim`` runs of the named testbench at tt. The
offset sigma was taken over four fixed-seed mismatch samples of the ramp form
of the offset testbench. The specification's row uses twenty, and its figure
is the one in the signoff report.

======================== ========= ======================= =============
Figure                   tt        Testbench               Limit
======================== ========= ======================= =============
noise_lsb (1.62 V)       0.159     comparator_noise        0.35
decision_ns (1.62 V)     2.44      comparator_noise        none
lag_gates (1.62 V)       4.2       comparator_noise        none
offset_mv, sigma         1.57      comparator_offset       5.0
power_uw at 20 MHz       16.5      comparator_offset       none
======================== ========= ======================= =============

Both rows are specified on the extracted layout. Section 5 gives the figures
of the drawn comparator.

5 Layout
--------

5.1 Floorplan
~~~~~~~~~~~~~

The comparator is drawn by ``layout/comparator.py`` (``make layout``), which
writes ``build/layout/comparator.gds``. The cell is 12.76 um wide and 36.63 um
tall. From the bottom it holds a ground tap, the tail device, the input pair in
two rows, a second ground tap, the latch NMOS row, the latch PMOS row, the
supply tap, the PMOS and NMOS rows of the logic and a ground tap at the top. A
P+ ring joins the two lower ground taps along both sides of the tail and the
pair. One n-well holds both PMOS rows and the supply tap, which is its N+ tap.
Every diffusion lies within 6 um of a tap of the opposite type, against the
15 um of the latch-up rules.

.. image:: ../comparator_layout.png
   :width: 180px

The picture is made by ``scripts/layout_picture.py`` (``make picture``) from
the drawn cell, with every drawing layer shown.

Everything from the tail device to the latch PMOS row is a mirror image about
the cell's vertical axis, with the p side on the left and the n side on the
right. The exceptions are the input lanes of the pair, the crossing of the
cross-coupled gates and the logic. The clock runs from a gate bar under the
tail device, away from the pair drains, up both edges of the cell on met3 to
the precharge gates of either half.

5.2 Input pair
~~~~~~~~~~~~~~

Each input device is drawn as eight fingers of w = 6 um and l = 0.5 um, in
pairs that share a drain strip, which merge to the schematic's 48 um. The rows
hold the fingers as follows, from left to right, where A is Xinputp, B is
Xinputn and D a dummy.

========== ==============================
Row        Fingers
========== ==============================
upper      D B B A A B B A A D
lower      D A A B B A A B B D
========== ==============================

Both devices have their centroid at the centre of the array in x and in y.
With A and B exchanged the pattern is its own mirror image about the axis, so
``drainp`` and ``drainn`` are mirror images as well. Every source strip is the
tail. Each dummy has its gate, source and drain on the tail, so LVS drops it.
The gate bars of each finger pair lie in the channel between the rows, with
``inp`` on the lower met2 lane and ``inn`` on the upper one. The drains run on
met2 tracks over each row, between tail tracks, and the met1 on a drain strip
covers only its crossing with that track. Each drain leaves the pair on met3
at its own edge of the cell.

5.3 Latch and logic
~~~~~~~~~~~~~~~~~~~

Each cross-coupled NMOS is two fingers of 2 um about its latch node. Each
cross-coupled PMOS is two fingers of 1 um on one diffusion with both precharge
devices of its half. The output inverters sit at the outer edges. The latch
nodes and the outputs go up to the logic on met3. The NOR latch, the valid
NAND and the four delay inverters stand in one row above the supply tap, with
the NAND's gates placed about the axis.

5.4 Ports and probed nets
~~~~~~~~~~~~~~~~~~~~~~~~~

Every port and every inner net that a testbench probes is labelled on metal
in the top cell, as follows.

======================== ======== ===========================================
Net                      Layer    Place
======================== ======== ===========================================
inp, inn                 met2     lanes between the pair rows
clk                      met3     left edge, at the precharge gates
outp, outn               met3     at the output inverters
dec                      met2     lane in the logic row
valid                    met1     output of the last delay inverter
VDD                      met1     supply tap
VSS                      met1     ground taps, joined on met2 at both edges
latchp, latchn           met3     at the latch nodes
drainp, drainn           met2     drain tracks and the latch NMOS row
tail                     met2     tail track of the lower pair row
hold, delay1, delay2     met2     logic row (delay1 on met1)
======================== ======== ===========================================

5.5 Results
~~~~~~~~~~~

``signoff run signoff/comparator.toml`` passed both DRC decks and LVS, and
gave an area of 467.4 um2 (``comparator.area_um2``) and 87.6 fF of extracted
wiring capacitance (``comparator.wiring_fF``). The figures below come from the
extracted layout. The noise and the decision time are from the same run. The
offsets are from ``signoff sim`` runs of ``comparator_offset`` with the
comparator's layout given in the ADC's configuration, the sigma over the row's
twenty fixed-seed samples at tt and the offset without mismatch from runs
with ``--samples 0``, both at each corner's own supply.

=============================== ========= ========= ========= ==========
Figure                          tt        ss_cold   ff_hot    Limit
=============================== ========= ========= ========= ==========
noise_lsb (1.62 V)              0.153     0.125     0.171     0.35
decision_ns (1.62 V)            3.09      3.58      2.71      none
offset_mv, sigma of 20 samples  1.14                          5.0
offset_mv, no mismatch          0.067     0.044     0.108     none
=============================== ========= ========= ========= ==========

The decision at half an LSB takes 0.65 ns longer at tt than on the schematic,
because each pair drain carries 11.3 fF of wiring and each latch node 7.3 fF
(from ``signoff extract``), against the 2 fF and 3 fF that the schematic
assumed. The noise is lower for the same reason. The offset without mismatch
is what the drawn asymmetries leave. A run at ff_hot and 1.62 V first gave no
figure, because ngspice passed one of the 'time =' stops that the bisection
had set up front, so every later decision was read one period late and the
closing check failed. The search now sets one 'time ge' stop before each
resume, and the same run gave 0.097 mV. The offset with mismatch was run at
tt only for this section. Its figures at every corner are in the signoff
report.

5.6 Design notes
~~~~~~~~~~~~~~~~

- Dummies with their gates on VSS and their source and drain on the tail were
  kept by LVS as one more device. LVS drops a dummy only when its gate, source
  and drain are one net, so the dummy gates are tied to the tail.
- Two via pads of one latch node left a 0.135 um notch on met2 (m2.2 in both
  decks). The met2 between them is filled.
- The met1 of a gate contact that is made over a finger was narrower than
  mcon needs on the upper row (met1.4, met1.5). It gets its own pad.
- The first layout decided +0.4 mV as low at ff_hot and 1.62 V, so
  ``comparator_noise`` gave no figure there. Its offset without mismatch was 0.35 mV at tt and
  0.45 mV at ff_hot (1.8 V and 1.98 V). The clock's gate bar and met2 ran beside
  the drainp strips only, which gave drainp 0.2 fF more to ``clk`` than
  drainn. The clock bar now lies under the tail device, the pair pattern is
  symmetric about the axis, each drain track lies between two tail tracks and
  the crossing track of ``latchn`` is kept clear of the NMOS row.
- With met1 over the full length of every drain strip, each pair drain carried
  15.2 fF of wiring, the largest part of it to the tail. With met1 only at the
  track crossing, and the drain met3 moved away from the clock's, each drain
  now carries 11.3 fF.
