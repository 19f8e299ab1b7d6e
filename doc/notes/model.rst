.. ----------------------------------------------------------------------------
.. model.rst    real-number model of annex-dial and its fit
.. ----------------------------------------------------------------------------

=================
Real-number model
=================

1 Design
========

``model/annex_dial_model.sv`` is a real-number SystemVerilog model of the
macro. It instantiates the unchanged ``rtl/sar_logic.sv`` and replaces the
analog core with the charge equations of the CDAC, a first-order tracking
network, a comparator with offset, .noise-estimated noise and a regenerative
decision time, and the delays of the core's kit cells. It runs in Icarus
(``iverilog -g2012``), and the logic sees the same handshake as in the
transistor benches: SAMPLE, CLKC_REQ, UP, DN and BOOST leave the logic with
the bench's d_cosim delay, the comparator clock follows the request after the
fitted rising-edge delay, and DEC and VALID return with the comparator's
decision time.

The ports are listed below.

========  =========  ======  ==============================================
Port      Direction  Type    Function
========  =========  ======  ==============================================
vin       input      real    input voltage, V
vdd       input      real    supply and VREFT, V (VREFB is 0 V)
ex_clk    input      logic   rising edge ends tracking
rst_n     input      logic   asynchronous reset, low active
tm        input      logic   test mode
tcode     input      [9:0]   test-mode code
dout      output     [9:0]   code, valid at DONE
done      output     logic   conversion complete
tdec      output     logic   test-mode decision
vcmt      output     real    VCMT at the last sampling instant, V
========  =========  ======  ==============================================

The parameters are read at time 0 from the file named by ``+params=FILE``,
one ``name value`` pair a line, with ``#`` comments. The noise draws use
``$dist_normal`` on the seed given by ``+seed=N``, so every record repeats. A
missing file, seed or parameter, or an unread line, stops the run with
``$fatal``. ``model/ideal.params`` is an ideal set (exact binary capacitors on
the 2.65 fF unit, no offset, noise, VCMT error or parasitic) for the logic
testbench.

``scripts/model_run.py`` compiles the model with its runner
(``model/annex_dial_tb.sv``) and converts a list of inputs, a ramp or a
coherent sine at 2 MS/s, writing one code a line. A sine is stepped every
0.2 ns over the last 8 ns before each sampling edge, about twenty tracking
time constants. With the ss_cold parameters of ``make model``, 20,000
conversions of a ramp took 9.2 CPU-s and a 4096-point sine 3.4 CPU-s, build
included.

2 Equations
===========

Times are in ns and voltages in V. The P bottom plates follow VIN through one
first-order network whose time constant depends on VIN.

.. code-block:: text

   dvb/dt = (vin - vb) / tau(vin)        tau linear between 0.05, 0.25, 0.5,
                                         0.75 and 0.95 VDD, held beyond

The port holds its value between events, so each interval is solved exactly,
vb(t1) = vin + (vb(t0) - vin) exp(-(t1 - t0)/tau(vin)). The sample is taken
when SAMPLE falls, which is the top-plate opening of bottom-plate sampling.
Both top plates then hold VCMT, which carries the error that the last charge
kick leaves, and each plate its own kT/C draw.

.. code-block:: text

   vcmt_s  = VDD/2 + e_up |dv| / (0.94 VDD)     (dv = vin - previous vin >= 0)
           = VDD/2 + e_down |dv| / (0.94 VDD)   (dv < 0)
   vt_P    = vcmt_s + n_P,   vt_M = vcmt_s + n_M,   n ~ N(0, kT/C_tot)

After sampling, every capacitor of a side sits at VREFT or VREFB as the
controls set it (annex-dial architecture, section 1.1: mid state until its
decision, then both halves of C8..C1 to one rail, CBOOST B with BOOST, C0A
with UP0 or DN0, C0B at VREFB). The top plates follow from charge
conservation with every half capacitor, Cx and the top-plate parasitic of
each side.

.. code-block:: text

   C_tot,s = sum(C_k,s) + Cx_s + Cp_s
   VDACP   = vt_P + (VDD sum(C_k,P on VREFT) - vb sum(C_k,P)) / C_tot,P
   VDACM   = vt_M + VDD (sum(C_k,M on VREFT) - sum(C_k,M on VREFT when sampled)) / C_tot,M

The M side samples with C0A on VREFT, as the circuit does. The comparator
inputs are crossed as in the analog core (inp on VDACM). Offset and noise
are taken at the two common modes of the comparator benches, VDD/2 and
0.625 VDD, linear between them and held beyond them.

.. code-block:: text

   cm       = (VDACP + VDACM)/2
   v        = VDACM - VDACP - offset(cm) + sigma(cm) N(0, 1)
   DEC      = v > 0,   sigma = noise_estimate_lsb (cm) x VDD/2048
   t_decide = t_large + (t_half - t_large) ln(0.45/|v|) / ln(0.45/(VDD/4096))

VALID rises t_decide after the comparator clock and DEC valid_lag before it.
The clock rises clock_delay after the request, which is CLKC_REQ and the
drivers' enable. The enable rises drive_wake after SAMPLE falls, so the first
clock comes drive_wake + clock_delay after the sampling edge. VALID falls
reset after CLKC_REQ falls. No figure is trimmed.

3 Parameters
============

Every parameter of the model and the testbench that gives it are listed
below. ``scripts/model_fit.py`` writes them, with the bench of each, in the
order of this table. The capacitors and both offsets carry the run's
mismatch sample and come from ``fit_core``. The other benches run without
mismatch (section 4).

=============================  =====  ============================================  ==================
Parameter                      Unit   Meaning                                       Bench
=============================  =====  ============================================  ==================
cap_{p,m}_{name}_ff            fF     each half of CBOOST and C8..C1, C0A, C0B      fit_core
cap_{p,m}_x_ff                 fF     Cx of each side                               fit_core
cap_{p,m}_parasitic_ff         fF     top-plate parasitic of each side              fit_cdac
track_tau_ns_{05,25,50,75,95}  ns     tracking time constant at that VIN/VDD        fit_cdac
top_noise_{p,m}_uv             uV     sqrt(kT/C_tot) of each top plate              fit_cdac (kT/C)
offset_mid_mv                  mV     offset at VDD/2                               fit_core
offset_high_mv                 mV     offset at 0.625 VDD                           fit_core
noise_estimate_mid_lsb         LSB    .noise estimate at VDD/2, LSB of VDD/2048     fit_noise
noise_estimate_high_lsb        LSB    .noise estimate at 0.625 VDD                  fit_noise
decision_half_lsb_ns           ns     decision at half an LSB, worse CM             fit_comparator
decision_large_ns              ns     decision at 0.45 V                            fit_comparator
vcmt_kick_up_mv                mV     VCMT error after a rising kick, signed        fit_vcmt
vcmt_kick_down_mv              mV     VCMT error after a falling kick, signed       fit_vcmt
logic_delay_ns                 ns     d_cosim output delay of the logic             adc_bench
drive_wake_ns                  ns     SAMPLE fall to drivers' enable                fit_timing
clock_delay_ns                 ns     request to comparator clock                   fit_timing
reset_ns                       ns     CLKC_REQ fall to VALID fall                   fit_timing
valid_lag_ns                   ns     DEC to VALID at the core's outputs            fit_timing
=============================  =====  ============================================  ==================

4 Fit
=====

The fit is part of every command testbench that uses the model (``ramp``,
``linearity`` and ``model_fit``), because testbenches share no results. Each
deck is written from the corner's header and cells that signoff gives the
command, runs in ngspice with the run's own ``.spiceinit``, and must print
every figure that the fit takes. The decks are the following.

- ``benches/fit_core.sp``: the whole circuit of the ramp and testmode
  testbenches (``benches/adc_bench.spice``) in one conversion of mid-scale,
  with both top plates driven through 100 Ohm as in the direct search of the
  testmode testbench. The drive overrides the array, so each decision sees
  the level that the search set at the VALID edge before it. Seven decisions
  bisect 12 mV at VDD/2 and the last three bisect 1.5 mV around that trip at
  0.625 VDD, which resolves 94 uV and 188 uV (section 4.1). The capacitors
  of the array are read from the run (section 4.3).
- ``benches/fit_comparator.sp``: the decisions of ``comparator_noise``
  without its held instances. On a 20 ps record that took the transient
  from 17 CPU-s to 3 CPU-s at tt. It gives both decision times and the
  integration times.
- ``benches/fit_noise.sp``: the held instances and the .noise estimate of
  ``comparator_noise``, integrated up to 1/(2 T_int) from
  ``fit_comparator``.
- ``benches/fit_cdac.sp``: the CDAC level with the comparator and its loads
  on the top plates. The capacitors are read from the run (section 4.3) and
  must follow their unit counts within 10 %, as must those of ``fit_core``. A ramp of VIN
  over 100 ns gives the lag of the charge-weighted P bottom plates, and
  tau = lag/slope. After sampling at VDD/2, CBOOST B steps both plates
  together from near VDD/2, which sets each total. The parasitic is that
  total less the drawn capacitors of the same run, and the model adds it to
  the capacitors of ``fit_core``. The comparator then decides once with both
  plates near 0.625 VDD (section 7).
- ``benches/fit_vcmt.sp``: the load and kicks of ``vcm_buffer_settle``,
  started from the operating point with 2 us of kicks instead of a supply
  ramp and 4 us.
- ``benches/fit_timing.sp``: the analog core without its CDAC and VCM
  buffer (written from ``circuits/adc_core.spice`` by the fit), driven from
  the logic side.

4.1 Mismatch
------------

ngspice draws mismatch device by device in the order in which the netlist
expands, so one seed gives two decks with different netlists two different
instances. ``fit_core`` therefore includes ``adc_bench.spice`` ahead of any
instance of its own, and expands the kit buffers of EX_CLK and RST_N and
then the analog core exactly as the ``ramp``, ``convert`` and ``testmode``
testbenches do. The fit stops if the top-level instances of ``fit_core``,
``ramp.sp`` and ``testmode.sp`` differ in name or order.

``fit_core`` runs at ngspice's largest step of 1 ns, while the decision
testbench needs 0.1 ns for a comparator on floating plates (whole-circuit
design notes, section 8.2). Its plates are driven through 100 Ohm instead.
The ``fit_core`` decks of the final sign-off run's linearity fits on sample
1 at tt and at ff_hot were run again with a largest step of 0.1 ns, and
both gave the same bins as at 1 ns, -0.516 mV at VDD/2 and at 0.625 VDD.

A run without mismatch (``MC_MM_SWITCH`` = 0 in the corner's header) has
one circuit in every deck, so its fit takes the offsets from the
``comparator_offset`` testbench with nine bisection steps (47 uV) and the
capacitors from ``fit_cdac``, as the fit did before ``fit_core``. That fit
took 16 CPU-s against 55 CPU-s with ``fit_core`` in a ramp run at tt and
vin_frac = 0.68408203125 (``signoff sim signoff/annex_dial.toml ramp
--corner tt --at vin_frac=0.68408203125``, which also ran the two mismatch
samples of the model_agreement_mismatch row), and it serves the 24 ramp
runs of the model_agreement row and the ``model_fit`` runs. The three runs
gave code 700, 700 and 701 on the transistors and the same on the model.

Every other deck runs with mismatch switched off (``MC_MM_SWITCH`` = 0).
Half an LSB lies inside the offset spread of a sample, so the decision times
and the .noise estimate are taken on a comparator without offset. The
tracking time constants, the top-plate parasitics, the VCMT kicks and the
delays move little from sample to sample, and in a deck of their own they
would come from another instance in any case. The VCM buffer's own offset is
therefore left out. It moves both top plates together, so it reaches a
decision only through the common-mode dependence of the offset.

The fitted offset at VDD/2 was compared with the direct offset of the
testmode testbench, which drives the same comparator's top plates through
100 Ohm after its test-mode search. The table below gives both from the
final sign-off run of CI (``.ci/run`` at commit 27c021d): the fit of each
model_agreement_mismatch run at tt, whose four inputs gave the same offsets,
and the testmode run of the same sample (schematic with the extracted
comparator). The first two columns of figures came from runs before the
bottom-plate drivers were matched (``signoff sim signoff/annex_dial.toml
model_fit --corner tt --samples 2 -j 2`` and ``signoff sim
signoff/annex_dial.toml testmode --corner tt --samples 2 -j 2``). The
matched drivers added devices ahead of the comparator in the netlist, so a
seed has drawn another instance since then.

=========  ===============  =================  ===============  =================  ==========
Sample     offset_mid_mv    offset_direct_mv   offset_mid_mv    offset_direct_mv   Difference
           before, fit      before, testmode   final, fit       final, testmode    final, mV
=========  ===============  =================  ===============  =================  ==========
1          -0.703           -0.645             -0.516           -0.536             0.020
2          +1.359           +1.360             -0.609           -0.591             0.019
=========  ===============  =================  ===============  =================  ==========

The difference is within 0.1 mV on both samples in both runs, and most of
it is the 94 uV resolution of the search. The earlier fit, which read the
offset from the ``comparator_offset`` testbench's own instance, gave
+1.52 mV and +0.45 mV for the seeds of the first run (annex-dial design
review of the plan, item 31).
An earlier form of ``fit_core`` with ten decisions at each common mode, in
two conversions, gave -0.662 mV and +1.342 mV at VDD/2 (the same
``model_fit`` command), within 0.02 mV of the testmode testbench, and
-0.791 mV and +1.389 mV at 0.625 VDD, at about twice the CPU time.

The decisions near each trip must come late in the conversion. In scratch
runs of the deck at tt (not kept), a search at 0.625 VDD that ended on the
second to fourth decisions of a conversion read -0.703 mV on sample 1,
against -0.791 mV and -0.805 mV for searches that ended on the last
decisions. The large bottom plates that have just switched are most likely
still settling then, and drive a current through the 100 Ohm.

This leaves the search at 0.625 VDD three decisions. An offset step between
the two common modes moves the transition at code 512, where a step of
0.45 mV is 0.5 LSB of DNL. The second search is therefore shifted by half
its 188 uV resolution, so that a trip within about 50 uV of the first reads
as no step. With the search centred on the first trip instead, the step
could never read zero, and the largest DNL of the fitted array without
mismatch rose from 0.05 LSB to 0.10 LSB at tt, ss_cold and ff_hot
(model_array_dnl, ``signoff sim ... model_fit`` at each corner). With the
shift it read 0.05 LSB again at tt. A larger step is still read to within
about 0.14 mV, which is up to 0.16 LSB of DNL at code 512.

4.2 Runs and CPU time
---------------------

``make model CORNER=ss`` runs the fit through ``signoff sim`` at the named
corner and writes ``build/model/ss.params``. Its ``fit_cdac`` runs at a
largest step of 0.1 ns for the kickback figure (section 7). The CPU time of
each deck at tt is given below, from the ``model_fit`` run of section 4.1
(one ngspice thread, two runs side by side on a machine shared with other
runs), against the earlier fit on an idle machine. The other corners were
not rerun.

================== =========== ========== ========== ==========
Deck, CPU-s        Earlier     No         Sample 1   Sample 2
                   fit         mismatch
================== =========== ========== ========== ==========
comparator_offset  6.0
fit_core                       52.1       46.3       54.2
fit_comparator     3.2         3.3        3.5        2.6
fit_noise          0.6         0.6        1.0        0.6
fit_cdac           9.8         13.4       11.3       9.6
fit_vcmt           0.6         0.7        0.9        0.6
fit_timing         3.8         3.9        4.2        3.6
Total              24.0        74.0       67.2       71.2
================== =========== ========== ========== ==========

``fit_core`` costs about 5 CPU-s a decision. The comparator clock's delay
line switches through ten stages before every decision, and no part of the
core can be left out without changing the instance. A copy of the deck with
``rusage`` (tt, sample 1, run by hand outside signoff) took 4,137 time
points for its 262 ns, 1,283 of them rejected. At ss_cold and ff_hot
without mismatch it took 45.2 CPU-s and 44.0 CPU-s (``signoff sim ...
model_fit --corner ss_cold`` and ``--corner ff_hot`` side by side, before
the half-bin shift of section 4.1).

In a ``ramp`` or ``linearity`` run the fit runs ``fit_cdac`` at 1 ns and
leaves the kickback figure out. The twelve ramp runs of section 5.1 took
51 CPU-s to 67 CPU-s for their fits, against 15 CPU-s to 22 CPU-s in the CI
at commit 2b18a1a. The twenty linearity runs at tt of section 6 took
1,365 CPU-s in all, 68 CPU-s a run, of which 49 CPU-s to 72 CPU-s for the
fit, against 36.5 CPU-s a run before.

The 84 fits of the CI's sign-off run (24 ramp and 60 linearity runs) took
1,483 CPU-s at commit 2b18a1a. At about 60 CPU-s each they would take about
5,000 CPU-s, and the eight runs of model_agreement_mismatch add about
900 CPU-s, so the sign-off run would grow by roughly 70 CPU-minutes from
101.6. This is an estimate from the runs above, which ran two at a time on
a machine shared with other runs. CI was not run.

The fitted values at each corner are given below, from earlier ``make
model`` runs with the 0.2 ns deck (schematic with the extracted comparator,
no mismatch), before ``fit_core``. With ``fit_core`` the offsets without
mismatch at tt are +0.047 mV and -0.047 mV (the ``model_fit`` run of section
4.1), and the rest of the table was not rerun.

========================== ========= ========= =========
Parameter                  tt        ss_cold   ff_hot
========================== ========= ========= =========
unit (C1 half), fF         2.645     3.457     1.981
cap_p_x_ff                 2685      3508      2011
cap_p_parasitic_ff         94.21     97.63     91.15
cap_m_parasitic_ff         94.18     97.66     91.15
a_P                        0.49358   0.49535   0.49113
a_M                        0.49359   0.49534   0.49113
track_tau_ns_05            0.282     0.357     0.208
track_tau_ns_50            0.344     0.496     0.224
track_tau_ns_95            0.298     0.473     0.193
offset_mid_mv              0.067     0.044     0.108
offset_high_mv             0.067     0.050     0.108
noise_estimate_mid_lsb     0.140     0.125     0.148
noise_estimate_high_lsb    0.133     0.120     0.138
decision_half_lsb_ns       2.22      3.57      1.65
decision_large_ns          1.61      2.52      1.22
vcmt_kick_up_mv            -4.37     -1.50     -3.61
vcmt_kick_down_mv          -1.96     -2.19     -0.95
top_noise_p_uv             27.5      21.2      34.6
logic_delay_ns             1.75      1.75      1.75
drive_wake_ns              7.74      12.26     5.56
clock_delay_ns             7.70      12.47     5.10
reset_ns                   1.38      2.01      1.08
valid_lag_ns               0.34      0.58      0.22
========================== ========= ========= =========

The P and M totals agree within 0.1 fF at every corner. The first form of
the fit averaged the CBOOST step with a C8 step, which moves the two plates
in opposite directions, and showed P 4.2 fF above M at tt. The parasitic of
the top plates is nonlinear, so that difference came from the plate
voltages and not from the circuit.

The noise estimate is taken at each corner's own supply. The specification's
row holds it at 1.62 V (``comparator_noise``).

4.3 Capacitors of the drawn array
---------------------------------

The testbenches simulate Magic's extraction of the drawn array, which holds
every unit as its own kit instance with its own mismatch draw, and fixed
coupling capacitors between nets. The fit reads the cell ``cdac_array`` from
the netlist that signoff gives the run, groups the unit instances by their
two nets, and appends a control block to ``fit_core`` and ``fit_cdac`` that
sums the drawn value of every unit of each capacitor from the run, mismatch
included. Dummies with both plates on VSS are left out, and a unit on any
other pair of nets stops the fit. The sums must follow their unit counts
within 10 %. Each bottom plate's coupling to its own top plate (0.255 fF a
unit on the present layout) is then added to its capacitor, because it moves
charge onto the top plate when the plate switches. The couplings of a top
plate to VSS and to the substrate stay in the parasitic of the CBOOST B step,
and the couplings of a bottom plate to the other side's top plate are
recorded as ``array_cross_coupling_ff`` and left out. The extraction holds
none (0 fF in every fit of the final CI run at commit 0b16ce0).

The first CI run on the drawn array (commit 3a7a1a8) added the couplings
before the count check. At ff_hot the unit is 1.98 fF and a bottom plate's
coupling 0.255 fF, so Cx, which carries none, fell 11 % below the median unit
and every fit at ff_hot stopped. The check now runs on the drawn values
alone, and the couplings are added after it. ``signoff sim
signoff/annex_dial.toml model_fit --corner ff_hot --samples 2`` then fitted
the corner and both samples, with model_array_dnl at 0.050 LSB.

5 Agreement with the transistors
================================

The ``ramp`` command converts each of its eight inputs once on the whole
circuit (``benches/ramp.sp``, extracted comparator) and once on the model
fitted at the same corner, and prints ``code_error_lsb`` and
``model_diff_lsb``. The table gives the model's agreement after the
bottom-plate drivers were matched, from ``signoff sim
signoff/annex_dial.toml ramp --corner CORNER -j 2``, on a machine shared with
other runs.

========== =============================== ============== ================== ===============
Corner     Transistor codes (ideal codes   model_diff_lsb Conversion time,   CPU-s per run
           3 150 300 511 512 700 870 1020) worst          transistor, model  (circuit, fit)
========== =============================== ============== ================== ===============
tt         3 150 300 511 512 700 870 1020  0              145.9-147.0,       48-53, 16-18
                                                          144.9-145.4
ss_cold    3 150 300 511 512 700 870 1020  0              224.8-229.7,       46-49, 15-17
                                                          227.0-228.0
ff_hot     3 150 300 511 512 700 870 1020  0              119.7-120.0,       48-62, 15-19
                                                          112.6-113.0
========== =============================== ============== ================== ===============

The transistors and the model gave the ideal code at every input and corner.
The first version of the driver match (wider PMOS, whole-circuit design
notes, section 8.3) gave the same codes at every corner.
Before the drivers were matched, the transistors converted codes 700, 870
and 1020 one code high at tt, and codes 512, 700, 870 and 1020 one code high
at ff_hot (section 7). The model's conversion time follows the transistors
within 3 ns at tt and ss_cold. At ff_hot it is 7 ns short, which was not
examined. The fit CPU times of this table come from the block decks
that the fit used before it read the core's own instance (section 4).

The final sign-off run of CI (``.ci/run`` at commit 27c021d), with the
delay cell on VALID and the flow delays of 1.728 ns and 5.623 ns, gave the
ideal code on the transistors and on the model at every input and corner.
Its conversion times were 152.5 ns to 153.6 ns (tt), 236.1 ns to 241.1 ns
(ss_cold) and 124.4 ns to 124.9 ns (ff_hot) on the transistors, against
147.5 ns to 148.0 ns, 231.0 ns to 231.9 ns and 114.7 ns to 115.1 ns on the
model, which leaves out the delay cell's rising edge (logic flow notes,
section 5).

5.1 Mismatch samples
--------------------

The model_agreement_mismatch row (the project's own) holds the same figure
on mismatch samples 1 and 2 at tt, at the centres of codes 200, 511, 512
and 800. The table below gives its codes in the final sign-off run of CI
(``.ci/run`` at commit 27c021d, schematic with the extracted comparator, and
the model fitted on each sample), and in a run before the bottom-plate
drivers were matched (``signoff sim signoff/annex_dial.toml ramp --corner
tt --samples 2 --at
vin_frac=0.19580078125,0.49951171875,0.50048828125,0.78173828125 -j 2``).
The matched drivers changed the instance that a seed draws (section 4.1),
so the two runs hold different samples under the same numbers.

=========== ======== =================== =================== ===============
Run         Sample   Transistor codes    Model codes         model_diff_lsb
=========== ======== =================== =================== ===============
before      none     200 511 512 801     200 511 512 800     1 (code 800)
before      1        201 512 513 801     201 512 513 801     0
before      2        199 510 511 799     198 509 510 798     1 (every input)
final       1        201 512 512 800     201 512 512 800     0
final       2        201 512 513 801     201 512 513 801     0
=========== ======== =================== =================== ===============

The row is met with model_diff_lsb 0 at every input in the final run. Before
the fit read the core's own instance, sample 1 gave 198, 509, 510 and 798
on the model, 3 LSB below the transistors (annex-dial design review of the
plan, item 31). Before the drivers were matched, the model converted one
code below the transistors at every input of sample 2, because its offset
put each code centre 0.07 LSB below a transition and the transistors
decided higher by the kickback of section 7, which the model leaves out.
In the final run each of the eight runs took 47 CPU-s to 58 CPU-s for the
conversion and 53 CPU-s to 58 CPU-s for the fit, eight testbenches side by
side.

6 Linearity
===========

The ``linearity`` command fits the model on its corner and mismatch sample,
converts a ramp from -8 LSB to VDD + 8 LSB with 18 conversions per code
(18,721 in all) and a 4096-point sine of 1987 cycles at 2 MS/s (0.970 MHz) at
-0.5 dBFS, and passes the codes to ``scripts/linearity.py``. The codes, the
parameter file and the records of DNL and INL per code (``density.txt``) and
of the spectrum (``spectrum.txt``) stay in the run folder.

The capacitors and the comparator offsets of a linearity run are those of
the whole circuit's instance for the run's seed (section 4.1). The records
of sample k therefore describe the circuit that the ramp, convert and
testmode testbenches simulate as sample k, with its mismatch in the array
and the comparator. The mismatch of the sampling switches, the VCM buffer
and the delays is left out.

The figures below come from the model, worst of ten fixed-seed mismatch
samples, from ``signoff sim signoff/annex_dial.toml linearity --corner
CORNER --samples 10 -j 3`` (``make linearity``). ENOB is taken at 1.62 V.
The first three columns were made with the earlier fit, which drew the
offsets on the ``comparator_offset`` testbench and the capacitors on
``fit_cdac``, each on its own instance of the seed. They are draws of the
same statistics but not of the circuit's instances.

============================ ========= ========= ========= ========= =========
Figure, worst of 10 samples  tt        ss_cold   ff_hot    tt,       Limit
                                                           fit_core
============================ ========= ========= ========= ========= =========
dnl_lsb (corner supply)      0.333     0.375     0.333     0.445     0.9
inl_lsb (corner supply)      0.394     0.332     0.421     0.420     1.0
enob_bits (1.62 V)           9.695     9.741     9.629     9.690     9.0
============================ ========= ========= ========= ========= =========

The last column was made with ``fit_core`` and the present bench, 18
conversions a code (``signoff sim signoff/annex_dial.toml linearity --corner
tt --samples 10 -j 2``). All three worst figures come from sample 9, whose
comparator has +2.95 mV of offset at VDD/2 in the whole circuit, 3.4 LSB at
the input. With the ramp ending 2 LSB past VDD, as it did before, code 1023
was never reached on that sample and the run failed, so the ramp now runs
8 LSB past each end. The ss_cold and ff_hot columns were not rerun.

The final sign-off run of CI (``.ci/run`` at commit 27c021d, eight
testbenches at a time) took every corner on the circuit's own instances,
with the matched bottom-plate drivers. Its worst figures are given below.

============================ ========= ========= ========= =========
Figure, worst of 10 samples  tt        ss_cold   ff_hot    Limit
============================ ========= ========= ========= =========
dnl_lsb (corner supply)      0.500     0.500     0.444     0.9
inl_lsb (corner supply)      0.489     0.414     0.478     1.0
enob_bits (1.62 V)           9.669     9.719     9.592     9.0
============================ ========= ========= ========= =========

The stretch row on DNL (0.5 LSB) is missed by 0.0001 LSB at tt (0.500082)
and at ss_cold (0.500136), both on sample 5 and both at code 512, which took
9 conversions against about 18 on average. Sample 5 reads -0.234 mV of
offset at VDD/2 and -0.422 mV at 0.625 VDD in ``fit_core``, a step of one
188 uV bin of its second search, about 0.2 LSB at code 512, where the
sample's own C8 and CBOOST mismatch adds the rest. At 18 conversions a code
one count is 1/18 LSB, so the figure sits on the limit to within the
resolution of the record, and the step itself is read only to within one
bin (section 4.1). The linearity runs of that sign-off took 57 CPU-s (ff_hot) to
68 CPU-s (ss_cold) for their fits on average.

The final sign-off run on the drawn array (``.ci/run`` at commit 0b16ce0)
fits every capacitor from the extracted array (section 4.3). The mismatch
instances differ from those above, because the array's units now draw their
mismatch one by one. Every row is met there, including both stretch rows.

============================ ========= ========= ========= =========
Figure, worst of 10 samples  tt        ss_cold   ff_hot    Limit
============================ ========= ========= ========= =========
dnl_lsb (corner supply)      0.389     0.334     0.389     0.9
inl_lsb (corner supply)      0.416     0.473     0.436     1.0
enob_bits (1.62 V)           9.673     9.696     9.589     9.0
============================ ========= ========= ========= =========

In the earlier runs every row was met, including the stretch rows (ENOB
9.3 bit, DNL 0.5 LSB). The runs of the first three columns used 24 conversions per code, a DNL resolution of 1/24 LSB. The
bench now uses 18 to save CPU time, and the figures of the final sign-off run
are in the datasheet. At 1.62 V the worst DNL was 0.417 LSB (tt),
0.375 LSB (ss_cold) and 0.458 LSB (ff_hot). One run took 36.5 CPU-s (tt),
36.8 CPU-s (ss_cold) and 38.8 CPU-s (ff_hot) on average, fit included. A
first set of runs, fitted with the C8 and CBOOST steps averaged (section 4),
gave a DNL of 0.583 LSB at code 512 at tt, from the 4.2 fF that that fit put
between the plates.

7 Comparator decisions on the floating plates
=============================================

The comparator decides on the floating top plates, and its kickback moves
them during the integration phase. The model gives the comparator its own
offset only (section 2), which is enough while the kick stays common mode.
Before the bottom-plate drivers were matched, part of the kick became
differential. The transistors then decided about half an LSB early above
mid-scale, the inputs at codes 700, 870 and 1020 converted one code high at
tt, and the model converted them exactly, so model_agreement was met with no
margin. The cause and the change are in the whole-circuit design notes,
section 8.

After the change the ``decision`` testbench shows the threshold on the real
plates at the comparator's own offset. The table below gives its threshold
against the offset that the fit takes from ``comparator_offset`` (nine
bisection steps, 47 uV), both without mismatch, on the schematic with the
extracted comparator (``signoff sim signoff/annex_dial.toml decision
--corner CORNER --at tcode=N``, and the ``model.params`` of the ``ramp``
runs of section 5).

======= ===== ============ ============== ========== ===========
Corner  tcode threshold_mv offset_high_mv Shift, mV  Shift, LSB
======= ===== ============ ============== ========== ===========
tt      3     +0.064       +0.070         -0.006     -0.01
tt      768   +0.126       +0.070         +0.056     +0.06
ss_cold 3     +0.141       +0.070         +0.071     +0.09
ss_cold 768   +0.047       +0.070         -0.023     -0.03
ff_hot  3     -0.004       +0.117         -0.121     -0.13
ff_hot  768   +0.209       +0.117         +0.092     +0.10
======= ===== ============ ============== ========== ===========

A positive shift is a late decision. Before the change the shift at tt was
-0.59 mV at 768, about two thirds of an LSB. After it a shift of up to
0.13 LSB remains, with opposite signs at the two ends of the range, because
the PMOS and NMOS paths of the drivers are matched at tt only
(whole-circuit design notes, section 8.3). Why 0.06 LSB remains at tt with
768 was not examined. The ramp converted every input exactly at all three
corners on both the transistors and the model (section 5).

The model takes no term for this shift. It follows the state of the array,
so a fit would need at least two bisections of the decision testbench in
every fit. Each bisection runs eight transients at a 0.1 ns step, and one
such transient took 24 CPU-s at tt (a scratch copy of the deck), against
15 CPU-s (no mismatch) to 68 CPU-s (a mismatch sample, with ``fit_core``)
for a whole fit now. The ``kickback_high_mv`` figure of
``fit_cdac``, which ``make model`` records among the derived figures, read
-0.020 mV at tt after the change, against +0.45 mV before (``signoff sim
signoff/annex_dial.toml model_fit --corner tt``).


8 Not covered
=============

The model leaves out the settling of the CDAC, the kickback of the
comparator, the charge injection of the switches, the leakage of the boosted
gates and the supply resistance. The tracking error comes from one time
constant for the whole P array. The VCMT error is linear in the input step
and ignores the history before the last conversion. Mismatch enters through
the capacitors and the comparator offsets of the whole circuit's instance of
the run's sample, and the model draws none of its own. The other fitted
figures are those of the circuit without mismatch.
