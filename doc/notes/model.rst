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
order of this table.

=============================  =====  ============================================  ==================
Parameter                      Unit   Meaning                                       Bench
=============================  =====  ============================================  ==================
cap_{p,m}_{name}_ff            fF     each half of CBOOST and C8..C1, C0A, C0B      fit_cdac
cap_{p,m}_x_ff                 fF     Cx of each side                               fit_cdac
cap_{p,m}_parasitic_ff         fF     top-plate parasitic of each side              fit_cdac
track_tau_ns_{05,25,50,75,95}  ns     tracking time constant at that VIN/VDD        fit_cdac
top_noise_{p,m}_uv             uV     sqrt(kT/C_tot) of each top plate              fit_cdac (kT/C)
offset_mid_mv                  mV     offset at VDD/2                               comparator_offset
offset_high_mv                 mV     offset at 0.625 VDD                           comparator_offset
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

- ``benches/comparator_offset.sp``, with nine bisection steps instead of
  twelve (47 uV): the trip point at both common modes, on the run's mismatch
  sample.
- ``benches/fit_comparator.sp``: the decisions of ``comparator_noise``
  without its held instances. On a 20 ps record that took the transient
  from 17 CPU-s to 3 CPU-s at tt. It gives both decision times and the
  integration times.
- ``benches/fit_noise.sp``: the held instances and the .noise estimate of
  ``comparator_noise``, integrated up to 1/(2 T_int) from
  ``fit_comparator``.
- ``benches/fit_cdac.sp``: the CDAC level with the comparator and its loads
  on the top plates. The capacitors are printed from the run, mismatch draw
  included, and must follow their unit counts within 10 %. A ramp of VIN over
  100 ns gives the lag of the charge-weighted P bottom plates, and
  tau = lag/slope. After sampling at VDD/2, CBOOST B steps both plates
  together from near VDD/2, which sets each total and so each parasitic. The
  comparator then decides once with both plates near 0.625 VDD (section 7).
- ``benches/fit_vcmt.sp``: the load and kicks of ``vcm_buffer_settle``,
  started from the operating point with 2 us of kicks instead of a supply
  ramp and 4 us.
- ``benches/fit_timing.sp``: the analog core without its CDAC and VCM
  buffer (written from ``circuits/adc_core.spice`` by the fit), driven from
  the logic side.

Half an LSB lies inside the offset spread of a mismatch sample, so
``fit_comparator`` and ``fit_noise`` run with mismatch switched off. Note
that each deck draws its own mismatch from the run's seed, so the offset and
the capacitors of one fit come from different instances of one fixed-seed
sample.

``make model CORNER=ss`` runs the fit through ``signoff sim`` at the named
corner and writes ``build/model/ss.params``. The CPU time of the fit is given
below (``signoff sim ... model_fit`` at each corner, the two extremes side by
side, one ngspice thread, no mismatch). Its ``fit_cdac`` runs at a largest
step of 0.1 ns for the kickback figure (section 7).

================== ========= ========= =========
Deck               tt        ss_cold   ff_hot
================== ========= ========= =========
comparator_offset  6.0       4.8       4.6
fit_comparator     3.2       2.9       2.6
fit_noise          0.6       0.6       0.6
fit_cdac           9.8       9.6       9.6
fit_vcmt           0.6       0.6       0.8
fit_timing         3.8       3.7       3.6
Total, CPU-s       24.0      22.2      21.8
================== ========= ========= =========

In a ``ramp`` or ``linearity`` run the fit runs ``fit_cdac`` at 1 ns and
leaves the kickback figure out. One ramp run at tt took 18.7 CPU-s for its
fit on an idle machine (``signoff sim ... ramp --corner tt --at
vin_frac=0.49951171875``), against 21.8 CPU-s at 0.2 ns. In the sign-off run
of the CI at commit 0f04e53, four runs side by side, the fits of the ramp
runs took 21 CPU-s to 37 CPU-s with the 0.2 ns deck, and in the CI at
commit 2b18a1a, two runs side by side, 15 CPU-s to 22 CPU-s with the 1 ns
deck. The fitted values at
each corner are given below, from earlier ``make model`` runs with the 0.2 ns
deck (schematic with the extracted comparator, no mismatch).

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
examined.

6 Linearity
===========

The ``linearity`` command fits the model on its corner and mismatch sample,
converts a ramp from -2 LSB to VDD + 2 LSB with 18 conversions per code
(18,505 in all) and a 4096-point sine of 1987 cycles at 2 MS/s (0.970 MHz) at
-0.5 dBFS, and passes the codes to ``scripts/linearity.py``. The codes, the
parameter file and the records of DNL and INL per code (``density.txt``) and
of the spectrum (``spectrum.txt``) stay in the run folder. The figures below
come from the model, worst of ten fixed-seed mismatch samples, from
``signoff sim signoff/annex_dial.toml linearity --corner CORNER --samples 10
-j 3`` (``make linearity``). ENOB is taken at 1.62 V.

============================ ========= ========= ========= =========
Figure, worst of 10 samples  tt        ss_cold   ff_hot    Limit
============================ ========= ========= ========= =========
dnl_lsb (corner supply)      0.333     0.375     0.333     0.9
inl_lsb (corner supply)      0.394     0.332     0.421     1.0
enob_bits (1.62 V)           9.695     9.741     9.629     9.0
============================ ========= ========= ========= =========

Every row is met, including the stretch rows (ENOB 9.3 bit, DNL 0.5 LSB).
These runs used 24 conversions per code, a DNL resolution of 1/24 LSB. The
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
15 CPU-s to 21 CPU-s for a whole fit now. The ``kickback_high_mv`` figure of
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
the capacitors and the comparator offset of the fit's own sample, and the
model draws none of its own.
