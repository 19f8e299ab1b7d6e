================
Crossing corners
================

1 Corners
---------

The three sign-off corners (tt, ss_cold and ff_hot) pair slow process with
low supply and cold, and fast process with high supply and hot. The
specification's ranges of 1.62 V to 1.98 V and -40 C to 85 C also allow the
crossings below, which the crossing configuration (``crossings/crossings.toml``)
adds to the sign-off configuration. Each is run outside CI through
``make crossings``, and the corners listed here are defined there alone.

================= ======= ====== ====== =====================
Corner            Process VDD    Temp   Resistors, capacitors
================= ======= ====== ====== =====================
ss_hot            ss      1.62 V 85 C   typical
ff_cold           ff      1.98 V -40 C  typical
ff_hot_low        ff      1.62 V 85 C   typical
ss_passives_low   ss      1.62 V -40 C  low
ff_passives_high  ff      1.98 V 85 C   high
================= ======= ====== ====== =====================

``make crossings`` runs each block's shortest testbench once at every
crossing, one ``signoff sim crossings/crossings.toml BENCH --corner CORNER``
at a time, and keeps each run's printed lines in
``build/crossings/BENCH.CORNER.log``.
It then runs one whole-circuit conversion at VIN = VDD/2 at the crossing named
by ``CONVERT_CROSSING`` (ss_hot unless set), and the tracking-pause testbench
of section 6 at ss_cold. A missed row is kept in the run's log, and the
target stops at the first run that leaves out one of its figures. In a fresh
clone the whole target took 19 min 25 s of wall time and 1,560 s of CPU time
on 8 cores (``/usr/bin/time -v make crossings``), and gave the figures of
sections 2 to 6.

The figures of sections 2 and 3 come from ``signoff sim`` of the named
testbench, with the crossing configuration at the crossings and with the
sign-off configuration at tt, ss_cold and ff_hot.

2 Comparator
------------

The comparator figures are from its extracted layout. The noise row is
specified at 1.62 V, so the ``comparator_noise`` testbench runs at 1.62 V at
every corner, including ff_cold and ff_passives_high. The table below gives
the noise estimate from ``.noise``, the decision time at half an LSB and with
0.45 V across the inputs, and the lag of ``valid`` behind ``dec``.

======================== ======= ======= ======= ======= ======= ========== =============== ================
Figure (1.62 V)          tt      ss_cold ff_hot  ss_hot  ff_cold ff_hot_low ss_passives_low ff_passives_high
======================== ======= ======= ======= ======= ======= ========== =============== ================
noise_lsb                0.153   0.125   0.181   0.171   0.130   0.181      0.125           0.181
noise_lsb_high           0.140   0.120   0.161   0.158   0.122   0.161      0.120           0.161
decision_ns              3.09    3.57    2.71    3.86    2.43    2.71       3.59            2.70
decision_large_ns        2.08    2.52    1.80    2.63    1.63    1.79       2.54            1.79
lag_gates                3.9     3.2     4.4     4.3     3.4     4.4        3.2             4.4
======================== ======= ======= ======= ======= ======= ========== =============== ================

The extracted comparator holds no resistor or capacitor of the kit, only
its wiring capacitance, so the passive corners move only the MIM input plates
of the testbench. ss_passives_low therefore gives the noise of ss_cold, and
ff_passives_high, run at 1.62 V like every noise figure, that of ff_hot_low.
The slowest decision is at ss_hot, where the input pair has its least current
(41 uA per side at mid common mode).

The offset sigma below is taken over the 20 fixed-seed mismatch samples of
the ``comparator_offset`` testbench, at VDD/2 (``offset_mv``, the figure of
the row) and at 0.625 VDD (``offset_high_mv``).

======================== ======= ======= ======= ======= ======= ========== =============== ================
Figure                   tt      ss_cold ff_hot  ss_hot  ff_cold ff_hot_low ss_passives_low ff_passives_high
======================== ======= ======= ======= ======= ======= ========== =============== ================
offset_mv, sigma         1.142   1.133   1.147   1.147   1.141   1.144      1.133           1.147
offset_high_mv, sigma    1.17    1.16    1.18    1.18    1.17    1.18       1.16            1.18
======================== ======= ======= ======= ======= ======= ========== =============== ================

3 VCM buffer
------------

The VCM buffer figures are from its schematic. The loop figures come from the
``vcm_buffer_loop`` testbench, and the settling, current and start-up figures
from the ``vcm_buffer_settle`` testbench, whose plain transmission gates stand
in for the bootstrapped reset switches.

======================== ======= ======= ======= ======= ======= ========== =============== ================
Figure                   tt      ss_cold ff_hot  ss_hot  ff_cold ff_hot_low ss_passives_low ff_passives_high
======================== ======= ======= ======= ======= ======= ========== =============== ================
phase_margin_deg         129.7   127.3   129.4   127.9   128.4   127.9      128.4           128.4
pm_conversion_deg        131.6   129.4   130.8   129.7   130.2   129.6      130.0           130.3
ugf_mhz                  0.360   0.351   0.357   0.292   0.423   0.294      0.460           0.273
dc_gain_db               76.4    76.8    75.7    75.3    77.4    74.3       76.8            75.7
vcmt_error_mv            4.45    2.27    4.01    2.78    5.92    2.98       4.46            2.29
idd_ua                   68.5    62.9    73.1    67.1    69.7    68.2       63.2            72.8
startup_us               3.17    5.67    3.15    3.15    3.66    1.06       4.67            3.65
======================== ======= ======= ======= ======= ======= ========== =============== ================

Every opened loop has a single 0 dB crossing, in the tracking case as well
as in the conversion case. The unity-gain frequency rises with low capacitors
(0.460 MHz at ss_passives_low) and falls at 85 C, where the input pair in weak
inversion has less transconductance for its current. The largest vcmt error
is at ff_cold, where VCMT has already moved by 4.4 mV before the first kick
(``late_error_mv``). This points at the charge that the stand-in gates inject
when they switch (VCM buffer, section 5). At ff_hot_low VCMT stays within
10 mV of VDD/2 through the supply ramp itself, which gives the short start-up
time.

4 Sampling switches, drivers and device voltages
------------------------------------------------

The figures below come from ``make crossings`` on the final circuit (shared
P-side bootstrap, plain drivers), schematic with the extracted comparator.
The sample_switch and device_voltage rows were run again, through the same
make rules, after the top-plate release delay and the P-driver enable cells
changed (note on the sampling switches, section 5). The cdac_driver row is
from the run before that change.
The device-voltage testbench runs at 1.98 V at every corner, as its row does.
The sign-off figures beside them come from ``signoff sim`` of the same
testbenches at tt, ss_cold and ff_hot (sampling switches and drivers, section
1.4 and 5).

========================= ======= ======= ========== =========== ============ ==============
Figure                    ss_hot  ff_cold ff_hot_low ss_pass_low ff_pass_high Worst sign-off
========================= ======= ======= ========== =========== ============ ==============
ron_ohm                   187.8   71.3    129.5      134.6       97.0         129.6 (ss_cold)
ron_after_pause_ohm       188.6   71.4    130.2      135.2       97.4         130.0 (ss_cold)
tracking_error_lsb        0.052   0.016   0.036      0.042       0.047        0.058 (ss_cold)
boost_k_min               0.876   0.876   0.876      0.864       0.887        0.859 (ff_hot)
bootstrap_power_uw        2.60    4.01    3.19       2.34        5.66         5.13 (ff_hot)
settle_ns (cdac_driver)   3.59    2.13    2.81       3.04        2.82         4.85 (ss_cold)
top_excursion_v           0.113   0.073   0.092      0.087       0.100        0.099 (ss_cold)
device_v                  2.090   2.109   2.091      2.084       2.098        2.091 (ss_cold)
========================= ======= ======= ========== =========== ============ ==============

tracking_hold (at most 1000 ohm) is met at every crossing, with 188.6 ohm
at ss_hot, where the slow devices lose most of their drive to temperature.
The drivers settle the largest step well inside the 13 ns of the plan. The
device-voltage row is missed at every crossing as at the sign-off corners, by
edge overshoots of about 0.1 V past a rail on devices that hold the full
supply. The worst is 2.109 V at ff_cold. It is listed as out of reach with its
figure, and the three attempts and the exceptions are stated in the note on
the sampling switches, section 5.

5 Rows at the crossings
-----------------------

No block stopped working at any crossing, and every specification row that
its testbench holds was met. The table below sets the worst crossing against
the worst sign-off corner for each row, and for the project's own targets of
the VCM buffer.

======================== ============ ==================================== ==================
Row or target            Limit        Worst crossing                       Worst sign-off
======================== ============ ==================================== ==================
comparator_noise         ≤ 0.35 LSB   0.181 (ff_hot_low, ff_passives_high) 0.181 (ff_hot)
comparator_offset_sigma  ≤ 5 mV       1.147 (ff_passives_high)             1.147 (ff_hot)
vcm_buffer_phase_margin  ≥ 60 deg     127.9 (ff_hot_low, ss_hot)           127.3 (ss_cold)
tracking_hold            ≤ 1000 ohm   188.6 (ss_hot)                       130.0 (ss_cold)
device_voltage           ≤ 1.98 V     2.109 (ff_cold), missed              2.091 (ss_cold), missed
vcmt_error_mv            ≤ 10 mV      5.92 (ff_cold)                       4.45 (tt)
idd_ua                   ≤ 100 uA     72.8 (ff_passives_high)              73.1 (ff_hot)
startup_us               none         4.67 (ss_passives_low)               5.67 (ss_cold)
======================== ============ ==================================== ==================

Among the blocks, ss_hot shows the least margin: the slowest decision, the
highest on-resistance of the P array and the largest top-plate excursion. The
whole-circuit conversion therefore ran at ss_hot (``make crossings``,
``convert`` at vin_frac = 0.5, schematic with the extracted comparator). It
gave code 512, the ideal code, in 182.7 ns with ten comparator clocks, a
common mode within 0.1223 VDD of VDD/2, 0.173 mW and 0.66 mV of VCMT error,
so every whole-circuit row that the convert testbench holds was met there.

6 Tracking pause
----------------

6.1 Testbench
~~~~~~~~~~~~~

A tracking phase must not last longer than 1 ms, and after a longer pause of
EX_CLK the first conversion is discarded (Sampling switches and bottom-plate
drivers, section 1.6). The ``tracking_pause`` testbench checks both on the
whole circuit at ss_cold, where the boosted gates leak fastest at mid-rail. It
is a testbench of the crossing configuration, run by ``make crossings`` with
vin_frac = 0.50048828125 (the centre of code 512), and never in CI.

After reset the testbench runs four conversions, listed below. Each pause
begins 350 ns after the previous sampling edge, the conversion time that the
specification allows, so each tracking phase lasts at least the pause. 150 ns
before the first sampling edge after the long pause, the shortest tracking
phase at 2 MS/s, VIN steps to the centre of code 256. The P bottom plates
follow it through the shared bootstrap and kick the top plates, which only the
top-plate reset switches, drained by the pause, can restore.

============ ===================================== ================= =============
Conversion   Sampling edge                         VIN               Code must be
============ ===================================== ================= =============
reset        150 ns, first after reset             centre of 512     within 2 LSB
short        after a tracking phase of 1 ms        centre of 512     within 2 LSB
discarded    after a tracking phase of 100 ms      centre of 256     printed only
valid        500 ns after the discarded one        centre of 256     within 2 LSB
============ ===================================== ================= =============

The limit of 2 LSB is that of the function_corners row.
``scripts/conversion.py series`` reads every conversion from the record,
takes its ideal code from VIN at its own sampling edge, and prints
``ideal_code_LABEL``, ``code_LABEL``, ``code_error_LABEL_lsb`` and
``t_conv_LABEL_ns`` for each. The deck prints the length of the two long
tracking phases (``tracking_short_us``, ``tracking_long_ms``) and, as EX_CLK
crosses mid-rail at each sampling edge, two gate drives.
``drive_pass_LABEL_v`` is the gate of the P-side bottom-plate switches minus
VIN, and ``drive_top_LABEL_v`` the gate of the P top-plate reset switch minus
VCMT. These two gate nets are the only inner nets that the deck reads, and
they are named once, at its top.

The transient runs with a maximum step of 5 us (``max_step``). The corners of
the EX_CLK and VIN sources and the events of the logic cut the step back at
every sampling edge, so each conversion runs at the steps set by its own
edges. During the pauses the trapezoidal rule leaves a point-to-point ripple
below 5 uV on VCMT.

6.2 Checks of the step
~~~~~~~~~~~~~~~~~~~~~~

The coarse step was checked against the fine one on two revisions of the
circuit, with VIN held at VDD/2. The first had a bootstrap in every sampling
switch, with the P-side probe on the switch of C0A. The second is the present
one, with the shared bootstrap. The runs below are ``signoff sim`` of
``tracking_pause`` on the schematic, with the extracted comparator and one
ngspice thread. The CPU time covers the whole ``signoff sim`` run.

=== ============= ======= ================= ======== =========
Run Revision      Corner  Pauses            max_step CPU
=== ============= ======= ================= ======== =========
1   per switch    tt      20 us, 200 us     5 us     546 s
2   per switch    tt      5 us, 20 us       5 us     575 s
3   per switch    tt      5 us, 20 us       1 ns     985 s
4   per switch    ss_cold 1 ms, 100 ms      5 us     1108 s
5   shared        tt      20 us, 200 us     5 us     181 s
6   shared        tt      5 us, 20 us       5 us     148 s
7   shared        tt      5 us, 20 us       1 ns     290 s
8   shared        ss_cold 1 ms, 100 ms      5 us     318 s
=== ============= ======= ================= ======== =========

Runs 3 and 7 hold the step at 1 ns throughout, as the convert testbench does.
Against them, runs 2 and 6 gave the same four codes, gate drives within
0.2 mV and conversion times within 0.16 ns, so the coarse step keeps the
conversions. At 5 us the pauses of runs 4 and 8 took about 20,000 steps. With
VDD/2 held, every conversion of runs 4 and 8 came out at 511 or 512, either
side of the transition on which VDD/2 lies, and the discarded conversion was
as good as the others, because the plates had nothing to follow.

The drives of run 4 were read from its record at the EX_CLK crossings. Its
deck still measured them at edge times passed through ``$&``, which keeps six
digits and put the two late edges 150 ns and 350 ns off, inside a
conversion. The deck now finds each edge on the EX_CLK waveform.

6.3 Results
~~~~~~~~~~~

The final run (``make crossings``, ``tracking_pause`` at ss_cold, schematic
with the extracted comparator, present circuit, VIN stepping as in 6.1) gave
the codes below, with the error against the ideal code of each sampling edge
in parentheses.

================ ========= ========= ========= =========
Conversion       reset     short     discarded valid
================ ========= ========= ========= =========
ideal code       512       512       256       256
code             512 (0)   512 (0)   511 (255) 256 (0)
t_conv           190.7 ns  190.7 ns  193.8 ns  190.0 ns
================ ========= ========= ========= =========

The tracking phases lasted 1000.2 us and 100.0 ms. The gate drives at each
sampling edge are given below, in volts.

================ ========= ========= ========= =========
Drive            reset     short     discarded valid
================ ========= ========= ========= =========
pass             1.479     1.474     1.308     1.494
top              1.285     1.256     0.399     1.284
================ ========= ========= ========= =========

The conversion after 1 ms of tracking is exact. After 100 ms the top-plate
reset switches have drained to 0.40 V above VCMT, so they no longer restore
the top plates within the 150 ns of tracking, and the first conversion
reports the input before the step (511 for 256). That conversion's off phase
recharges every gate, and the next one is exact. This is the behaviour that
the datasheet's rule describes. The shared P-side bootstrap still held 1.31 V
after 100 ms.

7 Rerun after the driver match and the VALID delay
--------------------------------------------------

``make crossings`` was run again once the bottom-plate drivers had been
matched on their two paths and VALID had gained its delay cell
(whole-circuit design notes, section 8, and logic flow notes, section 5),
on the circuits of the final CI run at commit 27c021d (schematic with the
extracted comparator). The table below gives each row and target at every
crossing.

========================= ======= ======= ========== =========== ============
Figure                    ss_hot  ff_cold ff_hot_low ss_pass_low ff_pass_high
========================= ======= ======= ========== =========== ============
noise_lsb                 0.171   0.130   0.181      0.125       0.181
offset sigma, mV          1.147   1.141   1.144      1.133       1.147
phase_margin_deg          127.9   128.4   127.9      128.4       128.4
vcmt_error_mv             2.78    5.92    2.98       4.46        2.29
idd_ua                    67.1    69.7    68.2       63.2        72.8
startup_us                3.15    3.66    1.06       4.67        3.65
ron_after_pause_ohm       188.5   71.3    129.9      134.8       97.3
settle_ns (cdac_driver)   4.64    2.22    3.47       3.12        3.48
device_v                  2.105   2.123   2.104      2.120       2.099
========================= ======= ======= ========== =========== ============

Every row that these testbenches hold was met except device_voltage, which
is missed at every crossing as at the sign-off corners and is listed as out
of reach. Its worst is now 2.123 V at ff_cold, against 2.109 V before the
driver match. The drivers' settling stays far inside the 13 ns of the plan.
The conversion at ss_hot and VIN = VDD/2 gave code 511 in 213.4 ns, with ten
comparator clocks, 10.3 ns of settling before each, a common mode within
0.0016 VDD of VDD/2, 0.179 mW, 0.63 mV of VCMT error and DEC 0.90 ns ahead
of VALID. VDD/2 is the transition between codes 511 and 512, so either code
is correct there, and the first run gave 512.

The tracking pause at ss_cold gave the same result as before. The
conversion after reset and the one after 1 ms of tracking gave 512 exactly
(237.1 ns), the one after 100 ms gave 511 for an ideal 256, as the rule
expects, and the next one gave 256 exactly. The top-plate reset drive had
fallen to 0.40 V and the P-side drive to 1.31 V at the end of the long
pause. The whole target took 17 min 15 s of wall time and 1,450 s of CPU
time on 8 cores (``/usr/bin/time -v make crossings``, in the project's
working tree rather than a fresh clone).

8 Rerun on the drawn array
--------------------------

``make crossings`` was run again with the drawn capacitor array, on the
circuits of the final CI run at commit 0b16ce0 (schematic with the extracted
comparator and array), and now also runs the array's own testbench at each
crossing through ``crossings/cdac_array.toml``. The first pass stopped
after the block testbenches, because the array's figures were looked up only
in the log, where signoff shortens a long list, and the target now also
reads the post script's output. The array, convert and pause runs were then
made with ``make crossing_array crossing_convert crossing_pause``. The two
passes took 1,143 CPU-s and 432 CPU-s.

========================= ======= ======= ========== =========== ============
Figure                    ss_hot  ff_cold ff_hot_low ss_pass_low ff_pass_high
========================= ======= ======= ========== =========== ============
noise_lsb                 0.171   0.130   0.181      0.125       0.181
offset sigma, mV          1.147   1.141   1.144      1.133       1.147
phase_margin_deg          127.9   128.4   127.9      128.4       128.4
vcmt_error_mv             2.78    5.92    2.98       4.46        2.29
idd_ua                    67.1    69.7    68.2       63.2        72.8
startup_us                3.15    3.66    1.06       4.67        3.65
ron_after_pause_ohm       173.9   66.1    120.2      123.5       91.1
settle_ns (cdac_driver)   4.64    2.22    3.47       3.12        3.48
device_v                  2.097   2.124   2.092      2.093       2.089
array dnl_lsb             0.0064  0.0064  0.0064     0.0083      0.0050
array attenuation_p       0.4939  0.4939  0.4939     0.4915      0.4957
array coupling, units     0.0057  0.0057  0.0057     0.0074      0.0045
========================= ======= ======= ========== =========== ============

Every row was met except device_voltage, which is missed at every crossing as
at the sign-off corners and is listed as out of reach, at worst 2.124 V at
ff_cold. The array's figures depend only on the capacitor corner, so the
three crossings with nominal passives repeat those of tt. Its eight mismatch
samples, which signoff runs at every corner of the testbench, gave at most
0.234 LSB (ss_passives_low, sample 1), and its P and M totals were equal at
every crossing. The conversion at ss_hot and VIN = VDD/2 gave code 511 in 213.2 ns,
with the common mode 0.0014 VDD from VDD/2, 0.189 mW, 0.66 mV of VCMT error,
DEC 0.89 ns ahead of VALID and an attenuation of 0.485. The tracking pause
at ss_cold gave the codes of section 6.3 again (512, 512, 511 for 256, then
256), with conversion times of 236.9 ns to 241.2 ns, gate drives of 1.308 V
(pass) and 0.399 V (top) at the discarded conversion, and 1.494 V and
1.283 V at the valid one.

9 Not run
---------

``ramp`` and ``testmode`` are not part of ``make crossings`` and were not run
at any crossing. No crossing has mismatch samples other than the twenty of
``comparator_offset``. The tracking pause was run at ss_cold only.
