.. ----------------------------------------------------------------------------
.. ci_time.rst    CPU and wall time of the CI run
.. ----------------------------------------------------------------------------

=============
CI run time
=============

1 Testbenches side by side
==========================

``.ci/run`` builds the logic and both drawn layouts, runs the unit tests
and then ``signoff run`` on each configuration in ``signoff/``. The sign-off
run takes ``SIGNOFF_JOBS`` testbenches at a time, one ngspice thread each.
The Makefile sets it to the number of cores (``nproc``), because CI runs on
the machine that submits the work, which has eight cores here and may have
two later. The cores of this machine are shared, so each run's CPU time grows
with the number of runs beside it, and the CPU figure of a CI run moves by a
quarter or more with the load of the machine.

2 CI runs
=========

The table below lists the full CI runs whose times were recorded, each
``/usr/bin/time -v .ci/run`` in a fresh clone with an empty HOME on 8 cores.
CPU time is user plus system.

=========== ======================= ========== ============ ==========================
Commit      Testbenches at a time   Wall time  CPU-s        Notes
=========== ======================= ========== ============ ==========================
189b2fd     eight                   7 min 36   2,977        before the model and flow
c2015af     eight                   --         7,948        longer fit, wall not kept
465d0ae     eight                   --         11,042       machine visibly slower
0f04e53     four                    42 min 36  9,838
2b18a1a     two                     51 min 08  6,094        cheaper fits, see below
075a47c     six, and two others     35 min 54  11,866       fit_core in every fit
27c021d     eight                   21 min 55  9,510        fit_core on samples only
3a7a1a8     eight                   about 22   --           first on the drawn array,
                                                            failed, CPU not kept
0b16ce0     eight                   22 min 38  9,633        extracted array
c96d6e2     eight                   21 min 27  9,105        same, final
5dcf965     eight                   42 min 53  18,051       documents only, machine
                                                            about 2.3 times slower
=========== ======================= ========== ============ ==========================

The run at 3a7a1a8 stopped in the ADC's configuration, because every model
fit at ff_hot failed its check of the capacitors against their unit counts
(note on the real-number model, section 4.3). Its spec group took 1,203 s of
wall time, and the later configurations did not run. In the run at 0b16ce0
the ADC's spec group took 1,225 s, the array's whole configuration about
16 s and the comparator's about 27 s. The run at c96d6e2 gave every figure
of the run at 0b16ce0 again, and its ADC spec group took 1,166 s. The run
at 5dcf965 changed only documents and gave every figure of the run at
c96d6e2 again, but its ADC spec group took 2,339 s and the run as a whole
went over the plan's 180 CPU-minutes (section 3 gives the machine's speed).

Three changes took the run at 2b18a1a below the one at 0f04e53. Two
testbenches side by side instead of four took the ramp conversion at tt and
VIN = 0.4995 VDD from 79 to 44 CPU-s and its fit from 29 to 16 CPU-s. The
fit's CDAC deck takes a largest step of 1 ns instead of 0.2 ns inside the
ramp and linearity runs (note on the real-number model, section 4). The
comparator_noise transient takes 20 ps instead of 2 ps, 15 against 47 CPU-s
at tt (the deck of a ``signoff sim ... comparator_noise --corner tt`` run,
timed with each step). By the figures that each run prints, the 24 ramp runs
of the run at 2b18a1a took 1,257 CPU-s for their whole-circuit conversions
(43 to 62 CPU-s each) and 403 CPU-s for their model fits (15 to 22 CPU-s
each), and the 60 linearity runs 1,080 CPU-s for their fits. The other
testbenches were not timed one by one.

The run at 075a47c was a trial before the final one, made while two other
ngspice runs shared the machine, so that eight runs were side by side as in
a run at eight a time. Every model fit then read its offsets and capacitors
from ``fit_core``, which costs about 45 CPU-s of the whole circuit. A fit
without mismatch now uses the comparator testbench and ``fit_cdac`` instead
(note on the real-number model, section 4.1), which took one such fit from
55 to 16 CPU-s and serves the 24 ramp runs of the model_agreement row and
the ``model_fit`` runs. In the run at 27c021d the ramp runs without mismatch
took 45 to 64 CPU-s for their conversions and 15 to 17 CPU-s for their
fits, and those of the model_agreement_mismatch row 47 to 58 CPU-s for
their conversions and 53 to 58 CPU-s for their fits.

3 One whole-circuit conversion
==============================

One convert run at ss_cold (VIN = VDD/2, a settling conversion and the
measured one) took the CPU times below, each on one ngspice thread.

========================================================= ========= =====================================
Circuit                                                   CPU-s     Run
========================================================= ========= =====================================
first build, before the CDAC change                       309       ``make convert`` at ss_cold, idle
shared bootstrap, plain drivers, tied halves              76.7      ``make convert`` at ss_cold, idle
flow delays, M-side gating, fifteen plain delay stages    194.5     ``make convert`` at ss_cold, idle
final loaded tenth stage of the clock delay               135       ``signoff sim ... convert``, four
                                                                    at a time, vin_frac = 1.0
driver match and VALID delay, schematic array             97.0      ``signoff sim ... convert``, alone,
                                                                    vin_frac = 0.5
the same, flat stand-in of 4,458 unit instances           90.7      as above, other runs beside it
extracted array (4,484 unit instances) and comparator     97.9      as above, alone
========================================================= ========= =====================================

The ``make convert`` runs were ``/usr/bin/time -v make convert VIN=0.81
CORNER=ss VDD=1.62 TEMP=-40``.

The stand-in gave every unit of the array its own kit instance, as Magic's
extraction does, with made-up couplings. Its run showed that the 4,450 or so
instances cost no more than the run's spread, so the array is signed off on
Magic's own extraction and no extraction with merged units was written.

The convert run holds two conversions. One conversion alone is the
transistor run of the ramp testbench, which converts the first sample after
reset. At ss_cold and code 511 on the extracted array and comparator it took
46.9 CPU-s (``/usr/bin/time -v signoff sim signoff/annex_dial.toml ramp
--corner ss_cold --samples 0 --at vin_frac=0.49951171875``, alone, one
thread), against the plan's 1.5 CPU-minutes. In the final CI run the ramp
conversions took 46 to 63 CPU-s each at eight testbenches a time. The same
command, run alone on an idle machine at commit 5dcf965, gave the same code
and conversion time (241.27 ns) in 108.5 CPU-s, about 2.3 times the earlier
figure, which is close to the ratio of the CI runs at 5dcf965 and c96d6e2.
