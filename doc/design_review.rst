.. ----------------------------------------------------------------------------
.. design_review.rst    review findings on the annex-dial plan
.. ----------------------------------------------------------------------------

=====================================
annex-dial design review of the plan
=====================================

1 First review
==============

The plan was read by reviewers who had no part in it, with only the
requirements and the plan in hand. They worked concrete cases through it by
hand and reported the faults below, each with its failing case. One case was
confirmed by a single-device operating point on the kit's slow model at
-40 C. Every fix is carried by the architecture as built, and the last column
names the bench or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - At ss_cold a switch whose source sits at 0.81 V has both devices below
       threshold (0.91 V and 1.10 V), so the top-plate reset and any switch
       that carries a mid-rail level stop conducting. A plate rising from 0 V
       stalls near 0.70 V, about 40 mV short at the second decision.
     - blocker
     - Every switch that carries VIN, and the top-plate reset switches, has its
       NMOS gate bootstrapped to its source plus VDD. The mid state of the
       array is made by split capacitors, so the drivers only switch between
       the rails.
     - function_corners at ss_cold; sample_switch bench (on-resistance at
       VDD/2, ss_cold); crossing runs
   * - 2
     - With the top plates reset from VCM while the P array tracks VIN, each
       sample kicks Ct times the input step into VCM (3.1 pC at tt, 5.4 pC at
       ss_cold at 0.97 MHz and -0.5 dBFS), and the unsettled VCM lands one for
       one on the M-side sample.
     - blocker
     - The M side samples (VREFT + VREFB)/2 by charge, so VCMT reaches the
       conversion only as the reset level of both top plates, which is common
       mode. The top plates are shorted while tracking, and the buffer is
       sized for a 5.4 pC kick to 10 mV.
     - vcm_buffer_settle bench; convert prints vcmt_error_mv after a settling
       conversion at the other side of mid-scale; cm_window at every corner
   * - 3
     - A 2 mV VCM error is 1.14 LSB at 1.8 V and shifts every transition, so
       an input of 100.06 LSB converts to 98 and the test-mode reading moves
       by more than 1 LSB.
     - major
     - Removed with item 2, because the M side no longer samples VCM.
     - function_typical; testmode_offset
   * - 4
     - The unit MIM cell is 2.65 fF at tt, 3.46 fF with the capacitors high and
       1.98 fF low, not 2 fF, so every RC and charge budget was 1.73 times
       optimistic at ss_cold. A Cx drawn as one plate moves a from 0.46 to 0.54
       over the capacitor corners.
     - major
     - Budgets restated with the kit's values. Cx is built from the same unit
       cells as the array.
     - cm_window at every corner; convert prints the attenuation
   * - 5
     - A difference of 10 fF (0.18 %) between the P and M top-plate totals adds
       a 0.47 LSB DNL step at code 512 through the boost, and a model with one
       value of a can't show it.
     - major
     - The two totals are built alike and match within 5 fF. The model takes
       a for each side. Two ramp inputs straddle code 512.
     - function_typical and function_corners at codes 511 and 512; dnl (model,
       not built yet)
   * - 6
     - Decisions after the MSB run at up to VDD/2 + a VDD/4 and jump there at
       mid-scale. An offset change of 0.45 mV across that step is 0.5 LSB of
       DNL at code 512, and the noise is higher at the higher common mode.
     - major
     - Offset and noise are characterised at both common modes, the noise row
       takes the worse, and the model's offset and noise follow the common
       mode. The test-mode offset is read at TCODE = 0x200 with a VIN search.
     - comparator_noise; comparator_offset (offset_high_mv); testmode_offset;
       linearity (model, not built yet)
   * - 7
     - Kit delay cells delay both edges, so the AND of CLKC_REQ with its
       delayed copy is still high when CLKC_REQ returns after a 6 ns reset. The
       comparator gets a 2 ns runt clock with 1.7 mV of unsettled step.
     - major
     - Every stage of the rising-edge delay is gated by CLKC_REQ, so the line
       clears within one gate delay when CLKC_REQ falls.
     - convert prints clock_edges and min_settle_ns; conversion_time;
       function_corners at ss_cold
   * - 8
     - The handshake passes through the logic twice a decision, so a decision
       takes 21 ns, not 18, and the CDAC settles in 13 ns, not 8.
     - minor
     - Timing budget rebuilt from the handshake, 219 ns at ss_cold.
     - conversion_time
   * - 9
     - The CI budget summed to 39 minutes and took serial runs as parallel.
       Eight conversions in one run take 16 minutes or more, and a 10-bit
       test-mode search takes 20.
     - major
     - Budget kept in CPU-minutes. The ramp runs each input as its own run,
       the test mode runs a 100 ns EX_CLK period and a short search around
       mid-scale (item 15), and the CPU time of one conversion is measured.
     - .ci/run prints its elapsed time; the README records the CPU time of one
       conversion
   * - 10
     - ENOB 9.0 at -0.5 dBFS with no full-scale correction allows 0.545 LSB rms
       of error, not 0.577, so the 0.44 LSB budget gives 9.32 bits. A loose
       rule on the spread of switch resistance lets a flat mid-scale plateau
       reach 0.30 LSB of harmonics.
     - minor
     - Allowance corrected. The sampling switch is held to 0.15 LSB rms of
       harmonic tracking error.
     - sample_switch bench (tracking_error_lsb); enob and enob_stretch (model,
       not built yet)

2 Second review
===============

A second reading of the plan and the requirements, with no simulation, gave
the two cases below. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - A bootstrap capacitor recharges only while its switch is off. If the
       logic powers up with SAMPLE high in reset, or EX_CLK stops for long,
       the boosted gates are never charged or leak away, the top plates float
       and mid-range inputs are not tracked, and the next conversion reports a
       stale charge as valid.
     - major
     - SAMPLE is held low while RST_N is low, so every bootstrap capacitor is
       charged before the first tracking phase. A tracking phase may last at
       most 1 ms, and the first conversion after a longer pause is discarded.
       One conversion phase recharges a fully drained boost. The whole-circuit
       conversion after a long pause is not simulated yet.
     - ramp converts the first sample after reset, at every corner
       (function_typical, function_corners); the project's row tracking_hold
       and the drained and refreshed drives of the sample_switch testbench;
       the whole-circuit pause is listed as open in signoff/pending
   * - 12
     - No bench applied the VCMT kick, because the benches held VIN constant
       through the settling and measured conversions. A buffer that fails to
       settle would pass every row.
     - major
     - The settling conversion takes its input from the other side of
       mid-scale (0 V before VDD/2 and VDD, VDD before 0 V), and convert
       prints the VCMT error at the sampling instant. The buffer bench applies
       alternating worst-case kicks. Buffer settling in the model waits for
       the model.
     - the project's own row vcmt_kick on convert (vcmt_error_mv, at most
       10 mV at every corner); cm_window; vcm_buffer_settle; model, not built
       yet

3 Review of the first landing
=============================

The first landing, which converted on the schematic at every corner, was
reviewed by running its CI and the first command of its README in a fresh
clone with an empty HOME, by reading its netlists and testbenches, by plotting
the records of its convert runs at ss_cold and by profiling one whole-circuit
run with ngspice's ``rusage``. The cases below were found. Items 11 to 17
continue the numbering of the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - One whole-circuit conversion cost 214 CPU-s at tt on one thread, about
       2.4 times the 1.5 CPU-minutes that the CI budget allows. The time went
       into expanding and loading 1,573 MOS devices, 1,250 of them in the
       CDAC's 40 break-before-make drivers and 24 bootstrapped switches, and
       into 28 % rejected time points. All of CI took 225 CPU-minutes, close
       to the 120-minute limit of a 2-core machine.
     - major
     - One bootstrap drives the pass gates of all twenty P bottom-plate
       switches, the drivers are a tri-state inverter on the P side and an
       inverter on the M side, and the halves that only ever sit at one rail
       are tied to it. The CDAC level went from 1,250 to 354 MOS devices and
       the convert run at ss_cold from 332 to 101 CPU-s. The comparator offset
       testbench finds its trip by bisection (117 CPU-s for its twenty samples
       at tt, against 491 for the ramp), and the ramp stops 10 ns after the
       latest DONE that the limit allows.
     - CPU time of the convert run at ss_cold and of .ci/run, both in the
       README
   * - 12
     - The whole-circuit runs did not set num_threads=1, so ngspice loaded
       devices on several threads and parallel runs oversubscribed the cores.
     - minor
     - ``set num_threads=1`` is given once, in the ``[spice]`` section of each
       configuration.
     - CPU time against wall time of .ci/run
   * - 13
     - The shared whole-circuit deck set trapezoidal integration after the
       configuration's header had set gear, and the later line won, so the
       configuration's setting was dead for those testbenches and misled a
       reader.
     - minor
     - Trapezoidal integration is set once, in the configuration, for every
       testbench. Gear took 412 s of analysis and trapezoidal 281 s for the
       same convert run at ss_cold, with the same code, and the block
       testbenches gave the same figures with both.
     - doc/notes/integration.rst, section 5
   * - 14
     - The power row reads the supply and reference currents of the
       transistor circuit only. The SAR logic in d_cosim draws nothing there,
       so 0.191 mW leaves out the logic.
     - minor
     - The README says so beside the figure. The logic's power comes with its
       flow, and the datasheet will give the sum.
     - README power line; the flow's power figure, not built yet
   * - 15
     - The test-mode testbench ran 24 whole-circuit test cycles in each of its
       two samples, 670 s and 712 s, the longest runs of CI and its critical
       path.
     - minor
     - The search takes nine steps over 8 LSB either side of mid-scale, a
       resolution of 1/32 LSB, in place of twelve over 32 LSB, so each sample
       runs 18 test cycles instead of 24.
     - testmode run time in the CI log
   * - 16
     - The README's first command, ``make convert VIN=0.9 CORNER=tt TEMP=27``,
       printed its code and then stopped with an error, because signoff read
       vcmt_error_mv (0.18 mV at that input) as a figure that lacks its
       unit's prefix. CI passed only because its worst value looked
       plausible.
     - major
     - The convert testbench declares the figure as printed in its own unit
       (``as_printed``), and every command of the README was run once in a
       fresh clone before it was written down.
     - the README's commands, each run once in a fresh clone
   * - 17
     - Device voltages, which signoff does not check. At ff_hot a whole-circuit
       convert with VIN = VDD after a 0 V sample put 2.28 V across the gate
       oxide of a bootstrap device as the bottom switches opened, 2.21 V
       across a top-plate pass device after reset and 2.15 V across the
       CBOOST A pass device at the sampling edge. A release inverter's PMOS
       saw 2.40 V drain-source, and the guard NMOS of each discharge path
       held VDD plus a threshold (2.40 V) drain-source for the whole tracking
       phase at VIN = VDD, against the 1.98 V that the supply range allows a
       1.8 V device.
     - major
     - The node between the guard and the discharge device is held at VDD
       while a switch is on. The P bottom-plate switches close on
       current-limited edges, so the top plates stay within 0.10 V of VCMT,
       and the top-plate switches boost to about 0.78 VDD. What remains are
       edge overshoots of up to 0.15 V past a rail on devices that hold the
       full supply, 2.13 V at worst at 1.98 V. They are stated as exceptions,
       and the row is listed as open with its figure.
     - the project's own row device_voltage, at every corner

4 Review of the change to the sampling switches and drivers
===========================================================

The change that answers item 11 (one bootstrap for the P bottom-plate
switches, plain drivers, halves tied to their rail, device voltages held to
1.98 V) was reviewed before it was built, with only the specification, the
plan and the change in hand. The review worked the cases by hand and with
single-device runs on the kit's models, and gave the findings below. It
found the tied halves, the P and M top-plate totals, the common-mode window,
the settling of the largest step, the break-before-make of the tri-state
drivers and the power sound.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 18
     - With the top-plate switches already closed, a step of VIN from VDD to 0
       after code 1023 drags the P top plate by 0.5 V to 1 V at ff_hot,
       because the pass PMOS snaps on with its kit-cell edge and the first
       charge share of the bootstrap lifts the pass NMOS gates at once. The
       top-plate switches then see up to 2.57 V gate to drain.
     - major
     - Both halves of every P switch close on current-limited edges. The
       bottom plates slew at most 0.28 V/ns and the P top plate stays within
       0.10 V of VCMT, at every corner at 1.98 V.
     - device_voltage testbench (array_slew_v_per_ns, top_excursion_v) and
       its row
   * - 19
     - The change's CPU estimate did not follow from its device count, since
       factoring and rejected time points also cost time, and the run table
       at 180 CPU-s a conversion still summed to 206 CPU-minutes.
     - major
     - The saving is measured rather than estimated: the convert run at
       ss_cold takes 101 CPU-s, and the CI total comes from the final run.
     - README, CPU time of the convert run and of .ci/run
   * - 20
     - With a 0.6 pF bootstrap capacitor and the real gate load at ss_cold, the
       boost falls from 0.90 VDD at VIN = 0 to 0.81 VDD at VIN = VDD, below
       the 0.85 intended.
     - minor
     - The boost is defined as its smallest value over VIN, and the
       capacitor is 24 um by 24 um. The smallest boost is 0.891 at ss_cold.
     - sample_switch testbench (boost_k_min)
   * - 21
     - The boost is largest with high capacitors at 1.98 V, which none of the
       three corners combines, so a device-voltage row at ff_hot alone misses
       the worst case.
     - minor
     - The row runs every corner at 1.98 V.
     - device_voltage row
   * - 22
     - The bootstrap recharges only while the switches are off, which in test
       mode is one decision of about 35 ns, not the 150 ns of a conversion.
     - minor
     - The recharge path is sized for a 20 ns off phase. In a test-mode run
       at tt the shared gate reached 1.610 V to 1.618 V at every sampling
       edge.
     - testmode_offset
   * - 23
     - If reset left the switches tracking, the bootstrap capacitor would
       still be empty at the first sample and the P plates would not track a
       mid-rail input at ss_cold.
     - minor
     - None needed. The logic holds SAMPLE low in reset, so every bootstrap
       capacitor charges before the first tracking phase.
     - ramp, whose conversion is the first after reset, at every corner
   * - 24
     - A step from VDD to 0 after code 1023 kicks VCMT with 5.7 pC at ss_cold
       and 7.0 pC with high capacitors at 1.98 V, more than the 5.4 pC of
       the plan.
     - minor
     - The buffer is judged on the real kick. The convert testbench samples
       after the opposite input at every corner, and the buffer testbench was
       run at the crossing with high capacitors at 1.98 V.
     - vcmt_kick; vcm_buffer_settle at the crossing corners

5 Review of the logic budget and its flow
=========================================

The first run of the logic through the kit's stock flow took 4.97 ns from
VALID to its slowest capacitor control at the slow corner, against the 3 ns
a pass that the plan had given the logic. The change gives the logic 6 ns a
pass, which the flow's constraints hold, and puts the flow's slow-corner
delays on the logic's outputs in every whole-circuit testbench. It was
reviewed with only the specification, the plan and the change in hand. The
review worked the cases from the run records and found the conversion-time
margin, a runt comparator clock, the unsynchronised read of busy, the start
toggle and the hold of DEC sound. The findings below were answered before
the change was kept.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - CLKC_REQ leaves the logic one gate after VALID (1.74 ns at the slow
       corner), while UP, DN and BOOST come through the registers (5.38 ns).
       A testbench that gives every output one delay hides the difference.
       With the real skew the largest step (C8 with CBOOST) had 7.3 ns to
       settle at ss_cold before the next clock, against 12.2 ns in the
       equal-delay runs, and it is still 0.24 LSB from its final value at
       7 ns.
     - major
     - The testbenches carry the flow's VALID-to-CLKC_REQ delay on every
       output and the rest of the slowest delay on every output but
       CLKC_REQ. The comparator clock's rising-edge delay gained a tenth
       stage, whose delay cell drives 11 um by 11 um of MIM. The settling
       time is measured from the last change of a capacitor control at the
       core's pins, and is 12.5 ns at ss_cold and 3.8 ns at ff_hot (one
       conversion at VIN = VDD each, before the final run). Six plain stages
       gave 12.0 ns at ss_cold for 40 % more simulation time.
     - convert (min_settle_ns, conversion_time) and ramp at every corner
   * - 26
     - The M-side drivers took UP, DN and BOOST through plain kit cells. In
       test mode the logic sets its code with the same edge that drops
       SAMPLE, so the M plates moved before the top plates opened and part
       of their charge went to VCMT. The test-mode reading at TCODE = 0x300
       was 7.0 LSB and more than 7.5 LSB above the ideal transition (tt, two
       mismatch samples). At TCODE = 0x200 nothing switches, so the
       testmode_offset row could not see it.
     - major
     - Every M-side control passes an and2 or nand2 with drive_en, as the
       tri-state P drivers do, so no plate moves until the bottom plates
       have opened. The same reading is now 0.86 LSB and 1.05 LSB below the
       transition, the same shift that normal conversions show above
       mid-scale.
     - testmode at TCODE = 0x300 (``make testmode TCODE=0x300``), outside CI
   * - 27
     - ``converting`` is the AND of two XOR terms of the start toggle. If
       busy rises before first falls, the previous conversion's decisions
       pulse onto the ungated M drivers while the top plates open.
     - minor
     - The drive_en gating of item 26 holds every M plate through the
       sampling edge.
     - as item 26
   * - 28
     - The constraints took VALID's period (21.0 ns) and DEC's lead over VALID
       (0.36 ns) from ss_cold runs with equal output delays. The real
       shortest cycle is shorter, and at the fast corner DEC leads VALID by
       about two fast gate delays.
     - minor
     - The constraints take each corner's own figures from the runs with the
       skewed delays: 19.0 ns and 0.36 ns at the slow corner, 8.0 ns and
       0.14 ns at the fast corner (0.145 ns measured at ff_hot), and the flow
       itself the fast ones.
     - flow rows; logic flow notes, section 1
   * - 29
     - The plan's first budget step (sampling edge to the first comparator
       clock, 15 ns) is short of the 19.9 ns that the transistor runs take
       without the logic.
     - minor
     - None needed in the circuit. The conversion is 220.5 ns at ss_cold with
       the flow's delays, against 350 ns.
     - conversion_time

6 Review of the model, flow and drawn comparator landings
=========================================================

The landings that closed the corners, drew the comparator and added the
model, the linearity records and the flow were reviewed by running CI once
in a fresh clone, by rereading the circuits, the model and the datasheet,
and by conversions at code centres on the transistors and on the model
fitted to the same mismatch sample. Every locked row was met. The findings
below were answered in the next piece of work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 30
     - With the boost up, the transistors decided about half an LSB early.
       At tt the centres of codes 700, 870 and 1020 converted one code high
       (code 512 as well at ff_hot), and the test-mode transition at
       TCODE = 0x300 read 0.58 LSB low without mismatch. The model has no
       such term, so model_agreement held with no margin and the model's
       DNL at code 512 missed a step that the transistors carry.
     - major
     - The comparator's kickback divided between the floating top plates by
       their bottom-plate impedances. M-side CBOOST A and C0B were tied to
       their rails while their P twins sit behind a driver device, and each
       driver's PMOS path had 2.2 times the resistance of its NMOS path.
       Both halves now reach their rail through a device like the P twin's,
       and every driver's NMOS is narrowed until its path matches the PMOS
       path. The remaining shift is within 0.13 LSB at every corner at
       codes 3 and 768, so the model gets no term for it.
     - ramp at every corner (every code exact, model_diff_lsb 0);
       ``decision`` testbench and testmode at TCODE = 0x300, outside CI
       (whole-circuit design notes, section 8)
   * - 31
     - The fit drew its mismatch in its own block decks, so its sample k was
       another instance than the whole circuit's sample k. At tt the fit
       gave the comparator +1.52 mV on sample 1 where the whole circuit's
       direct search read -0.65 mV, and the model's codes lay 3 LSB below
       the transistors' at four code centres.
     - major
     - The comparator offsets and the capacitors are read from a deck that
       expands the analog core as the whole-circuit testbenches do, and the
       fit stops if the two expansions differ. The other fit decks run with
       mismatch off. The fit's offset and the testmode testbench's direct
       offset now agree within 0.06 mV on samples 1 and 2 at tt.
     - model_agreement_mismatch (the project's own row, two samples at tt,
       four code centres); real-number model notes, section 4
   * - 32
     - DEC led VALID by only 0.143 ns at ff_hot, and the flow's fast-corner
       setup slack of 0.105 ns rested on a lead of 0.14 ns in the
       constraints. Comparator mismatch or routing skew could take it away,
       and a late DEC flips a bit.
     - major
     - VALID passes a kit delay cell in adc_core that DEC does not pass. The
       least lead is 0.427 ns at ff_hot and 1.03 ns at ss_cold, and the
       constraints take 0.42 ns and 1.03 ns. The conversion at ss_cold and
       VIN = VDD takes 239.4 ns instead of 228.9 ns.
     - dec_lead (the project's own row, at least 0.3 ns at every corner);
       flow_setup_fast and flow_setup_slow
   * - 33
     - device_voltage was recorded as out of reach although the lever named
       in its own note, slower C8 and CBOOST drivers or stronger held ones,
       had not been tried.
     - minor
     - Tried as a fourth attempt at three sets of sizes. Weaker drivers push
       the held halves of the same capacitors further past VREFT, stronger
       ones do the reverse, and the worst event at ss_cold is not the MSB
       step at all. No size lowered the figure, so the sizes stayed.
     - device_voltage at every corner; fourth attempt record
   * - 34
     - CI took 51 minutes on 8 cores against an aim of 30, because the
       sign-off ran two testbenches at a time for a two-core machine, while
       CI runs on the machine that submits.
     - minor
     - The sign-off runs as many testbenches at a time as the machine has
       cores.
     - wall and CPU time of .ci/run, given in the README

7 Review of the driver match, the VALID delay and the fit on the core
=====================================================================

The changes that answered items 30 to 34 were reviewed with only the
specification, the plan and the change in hand, by reading and hand
calculation. The review found the driver widths of the generator, the
always-on devices of the M-side halves, the settling and conversion time,
the handshake with the slower VALID and the search arithmetic of
``fit_core`` sound. The findings below were answered before the change was
kept.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 39
     - The offset search of ``fit_core`` spans 6 mV either side of zero at
       VDD/2, half the span of the comparator testbench's search. A sample
       with 6.2 mV of offset ends in the end bin, the fit stops, and every
       row of that sample fails. The search at 0.625 VDD accepts a change of
       -0.47 mV to +0.66 mV from the VDD/2 trip.
     - major
     - None in the fit. The comparator's offset sigma is 1.15 mV on the
       extracted layout, so the span lies at five sigma, and the largest
       change between the two common modes read so far is 0.19 mV. A sample
       beyond either span stops the fit with a message and fails its rows,
       so it can never pass unseen.
     - comparator_offset_sigma; the linearity and ramp rows on every sample
   * - 40
     - ``fit_core`` costs about 45 CPU-s a run and runs in every fit, so
       the CI run's CPU time grows past the plan's 180 CPU-minutes at eight
       testbenches at a time.
     - major
     - A trial CI run with ``fit_core`` in every fit took 198 CPU-minutes.
       A fit without mismatch now takes its offsets from the comparator
       testbench and its capacitors from ``fit_cdac``, because every deck
       holds the same circuit there, which took one such fit from 55 to
       16 CPU-s. The final CI run's time is given in the README.
     - CPU time of .ci/run
   * - 41
     - The constraints gave DEC the measured leads of 1.03 ns (slow) and
       0.42 ns (fast), while the dec_lead row holds only 0.3 ns. A lead of
       0.5 ns at the slow corner would pass the row and miss the logic's
       setup.
     - major
     - The constraints give DEC 0.3 ns at both corners. The flow then has
       0.052 ns of setup slack at the slow corner and 0.265 ns at the fast
       corner, both on the DEC input.
     - dec_lead; flow_setup_slow and flow_setup_fast
   * - 42
     - ``fit_core`` runs at ngspice's 1 ns largest step, which the decision
       testbench showed to be too coarse for a comparator on floating plates.
     - minor
     - The plates of ``fit_core`` are driven through 100 Ohm. Its offsets at
       1 ns and at 0.1 ns are compared in the real-number model notes,
       section 4.1.
     - that comparison
   * - 43
     - No row reads the decision testbench, so a return to unequal driver
       paths would move codes by one at most and pass every row.
     - minor
     - The project's own row decision_shift holds the trip of a held
       decision within 0.25 LSB of the ideal transition at codes 3 and 768
       at tt. The two causes found show near code 0 and above mid-scale
       with opposite signs.
     - decision_shift

8 Review of the plan for the drawn array
========================================

The plan for drawing the unit-capacitor array as its own leaf cell, and the
CI budget that came with it, were reviewed before the work began, with only
the specification, the plan and the change in hand, by reading and hand
calculation. The review found the pitch of 1.84 um by 2.48 um (capm.11
exactly at its limit), the area of about 0.021 mm2 with dummies and the
spread of the P and M totals (0.7 fF sigma from unit mismatch) sound. The
four faults below were fixed in the plan before the array was drawn, and the
last column names the run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - The CPU budget was set for eight testbenches at a time, where each
       costs about half again what it costs at two. The 101.6 CPU-minutes
       measured at two become about 152 against a limit of 150, before the
       drawn array puts about 4,450 kit capacitors, each with a mismatch
       term of its own, into every whole-circuit run.
     - major
     - The budget is 180 CPU-minutes at eight at a time, about 120 at two.
       One conversion is measured alone on one thread, and the array may be
       signed off on an extraction with parallel units merged. The merged
       extraction was not needed. Magic's extraction (4,484 instances)
       gives one conversion at ss_cold 46.9 CPU-s, and a convert run with
       its settling conversion 97.9 CPU-s, against 97.0 CPU-s on the
       schematic array.
     - the ramp and convert runs at ss_cold alone, CPU time of .ci/run
   * - 36
     - The attenuation was held to 0.50 within 0.01, which the schematic
       already misses at ff_hot (0.491 at tt, about 0.487 with a fixed load
       at the cap-low corner). The stated reason was also reversed, since a
       lower attenuation widens the common-mode margin and shrinks the
       comparator's LSB.
     - minor
     - The attenuation may lie from 0.47 to 0.53 at every corner, and Cx is
       resized from the extracted load only where it leaves that range. It
       stayed in range with Cx at 1015 units, so Cx was not resized.
     - attenuation printed by convert at every corner; the array's
       attenuation rows
   * - 37
     - A budget of 0.1 unit of coupling for each bottom-plate wire lets the
       fifteen half nets below C8 add 1.5 LSB to the width of code 511.
     - minor
     - The budget is 0.1 unit for the sum over every net below a bit, at
       ff_hot, and the array's extracted DNL covers it. The drawn array
       keeps every unit's coupling alike, with shielded exits and bottom
       plates of equal ends (capacitor array notes, section 5).
     - array_dnl, array_dnl_nominal and array_coupling
   * - 38
     - Dropping every estimated wire load leaves the runs outside the
       drawn cell at 0 fF, although the CDAC and core levels still need
       estimates for them.
     - minor
     - Only the loads that the extraction covers left the netlist. The
       top-plate runs keep 6 fF and the forty bottom-plate runs 4 fF each,
       sized from the floorplan in the capacitor array notes, section 6.
     - the CDAC level's netlist

No change was made to the architecture in this work. The array was drawn
as the plan describes it, and the whole-circuit testbenches simulate Magic's
own extraction of it, so no further review was held.

9 Datasheet findings after the drawn array
==========================================

The fault below was reported from runs outside the project's testbenches
and fixed in the documents alone, so no run covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 44
     - Conversion times omitted the kit cells' junctions and wiring, and no
       VIN source impedance was given.
     - major
     - Times are marked short, DOUT is read on DONE, and the VIN source is
       at most 100 Ohm.
     - none, documents only
