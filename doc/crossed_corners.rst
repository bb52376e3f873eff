Crossed corners
===============

The locked corners pair slow process with low supply, cold and high passives (``ss_cold``) and fast
process with high supply, heat and low passives (``ff_hot``). The specification allows every
combination of process, 1.62 to 1.98 V and 0 to 70 C, so the short benches are also run where
these directions cross. These runs are kept out of CI, and the locked corners stay as they are.

Running the set
---------------

``corners/crossed.toml`` includes ``signoff/cdc.toml`` and adds the corners below. Run every short
bench at each of them with::

    make crossed

The target runs ``scripts/crossed.py``, which calls ``signoff sim corners/crossed.toml BENCH
--corner NAME --samples 0`` once for each bench and corner, each in its own folder
``build/crossed/runs/BENCH.NAME``, and keeps each run's output in ``build/crossed/BENCH.NAME.log``.
Each figure is judged by signoff against the row it feeds in ``signoff/cdc.toml`` and
``signoff/cdc.limits.toml``, and the verdicts are collected in ``build/crossed/table.md``. The
script exits non-zero when a run prints no figure or a row is not measured.

The short benches are ``quantizer``, ``ota``, ``comparator``, ``bias``, ``startup``,
``stability``, ``phases`` and ``pd_current``, run at every crossed corner. The ``convert`` bench
(4.5, 6.0 and 7.5 pF) is run at ``ss_hv_cold``, ``ss_lv_hot``, ``ff_lv_hot`` and ``ff_hv_cold``,
where it feeds the rows ``function``, ``nonlinearity``, ``v1_swing`` and ``v2_swing``.
``wakeup`` and ``model`` are too long for this set.

Every run holds one ngspice process. The script runs four at a time by default, the conversions
first because each takes about 27 minutes, and ``make crossed JOBS=N`` sets another number up to
the machine's cores. With four at a time the set takes about 45 minutes on 8 cores, the four
conversions side by side and then the 80 short runs. The short set alone took 16 minutes.

Corners
-------

The reference stays at 1.8 V and the logic supply follows VDDA. The skewed corners keep typical
passives.

==================== ======= ======= ====== ==============
Corner               Process VDDA    Temp   Res and cap
==================== ======= ======= ====== ==============
``ss_hv_cold``       ss      1.98 V  0 C    high
``ss_lv_hot``        ss      1.62 V  70 C   high
``ff_lv_hot``        ff      1.62 V  70 C   low
``ff_hv_cold``       ff      1.98 V  0 C    low
``ss_cold_rc_low``   ss      1.62 V  0 C    low
``ff_hot_rc_high``   ff      1.98 V  70 C   high
``sf_cold``          sf      1.62 V  0 C    typical
``sf_hot``           sf      1.98 V  70 C   typical
``fs_cold``          fs      1.62 V  0 C    typical
``fs_hot``           fs      1.98 V  70 C   typical
==================== ======= ======= ====== ==============

Results
-------

A run of ``make crossed JOBS=8`` on the circuit of commit ad72191 (the bias, VMID buffer and plate
drivers of the power cut), started on 2026-12-21 at 08:57 UTC on the same machine, gave these
figures on the schematic:

* Every short bench met every row at every crossed corner, except the power-down current at
  ``ff_lv_hot``: 24.8 nA against 20 nA, which the specification holds at ff_hot only (7.0 nA
  there). At 1.62 V the reference (1.8 V) stands above VDDA, so each plate driver's short pull-up
  switch, whose gate rests at VDDA in power-down, sees 0.18 V of gate drive. The leakage of the 43
  switches was not measured apart.
* The tightest figures: VMID kick settling 14.1 us at ``fs_cold`` (15 us), start-up 42.5 us at
  ``ff_hot_rc_high`` (50 us), IB1 23.6 to 34.0 nA, phase margins 58.6 deg (first integrator,
  ``ff_hot_rc_high``) and 61.8 deg (second, ``ss_cold_rc_low``), middle offset -5.4 to +1.3 mV.
* Conversions at ``ss_hv_cold``, ``ss_lv_hot`` and ``ff_lv_hot`` met the reading and nonlinearity
  rows (0.48 fF worst, at ``ss_hv_cold``). The first integrator's swing now meets the row at
  ``ff_lv_hot`` (0.24 V, against 0.46 V before), because EXC no longer falls late there, but misses
  it at ``ss_hv_cold`` (0.389 V against 0.35 V), where EXC's 20 drivers make it fall ahead of the
  plates. The conversion at ``ff_hv_cold`` was stopped unfinished, after more than 25 minutes in its 6.0 pF
  deck, to end the session.

The table below is the earlier run, on the circuit before the power cut. The figures below come from one run of ``make crossed`` started on 2026-12-20 at 22:35 UTC at
commit ``8376190``, on this release's 8-core 2.0 GHz machine, on the schematic (every block as
transistors with estimated wire loads, the capacitor bank extracted from its layout, no mismatch).
A star marks a figure that misses its row. The power-down row is held by the specification at
ff_hot only, and is shown here for information.

========================= =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Row                       Limit       ss    ss    ff    ff    ss    ff    sf    sf    fs    fs
                                      hv    lv    lv    hv    cold  hot   cold  hot   cold  hot
                                      cold  hot   hot   cold  rc lo rc hi
========================= =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
upper_threshold           1 to 2      1.67  1.38  1.29  1.56  1.28  1.67  1.33  1.62  1.32  1.60
lower_threshold           1 to 2      1.70  1.40  1.32  1.61  1.33  1.70  1.38  1.65  1.36  1.63
middle_offset             +/- 20 mV   0.36  1.47  -3.62 -5.26 -3.23 0.52  -0.89 -2.60 -0.56 -1.10
comparator_leakage        <= 2 nA     0.18  0.20  0.19  0.16  0.16  0.21  0.13  0.20  0.16  0.26
vmid_kick_settling        <= 15 us    9.07  9.03  4.90  6.64  6.65  6.40  7.73  6.72  8.85  3.75
bias_startup              <= 50 us    25.4  25.7  19.5  18.8  21.3  23.5  22.3  20.3  25.6  22.7
bias_current              15 to 50 nA 24.6  27.8  34.1  30.0  30.3  27.2  23.8  31.6  25.4  33.2
phase_margin_int1         >= 55 deg   62.0  64.0  64.9  64.6  69.0  58.7  66.0  61.3  69.1  61.5
phase_margin_int2         >= 55 deg   68.5  65.7  64.6  67.3  61.5  70.6  68.0  68.4  64.0  65.1
strobe_after_s2           >= 2 ns     17.9  30.7  21.8  12.8  31.7  14.6  29.3  17.1  23.6  15.4
strobe_before_s1          >= 5 ns     12.7  24.2  18.2  10.0  24.7  10.1  25.2  12.9  17.7  10.8
phase_gap                 >= 5 ns     26.8  48.0  34.3  19.7  50.4  21.2  48.6  25.9  36.4  22.4
phase_gap_back            >= 5 ns     30.7  54.9  40.0  22.8  56.4  24.7  54.4  30.1  41.3  26.2
plates_after_s2           >= 5 ns     74.6  135   98.5  56.4  143   60.3  140   73.6  104   63.6
plates_after_s1           >= 5 ns     22.2  39.7  29.8  17.1  37.5  19.8  33.9  22.4  30.9  22.3
plates_after_s2_opens     >= 2 ns     11.3  16.8  11.5  7.85  21.1  8.60  16.1  10.4  15.0  8.74
upper_plate_before_strobe >= 1 ns     2.56  2.73  2.65  1.93  3.70  2.28  1.73  2.67  3.53  2.96
lower_plate_before_strobe >= 1 ns     4.88  6.44  5.00  3.51  7.34  4.20  5.86  4.73  6.30  4.47
reset_outside_phase       0 ns        0     0     0     0     0     0     0     0     0     0
power_down_current        <= 20 nA    5.92  4.67  4.75  5.94  4.44  6.51  4.38  6.39  4.25  6.30
========================= =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

The ``ota`` bench feeds no row. Across the set its open-loop gain is 92.8 to 95.0 dB and its
unity-gain frequency 0.96 to 1.25 MHz. ``bias_startup`` is timed on the whole analog core, to the
last of VMID and both amplifiers' tail currents. The phases bench also times the analog events that
first use the logic's outputs, and ``ff_hv_cold`` has the earliest of them (PHI1 39.4 ns and PHI1P
59.7 ns after CLK rises, the plates 92.5 ns after CLK falls), so the logic's output budgets are
taken there (``doc/logic_flow.rst``).

Conversions
-----------

The same run converted 4.5, 6.0 and 7.5 pF at four corners, with 1 pF on each sensor lead. Every
row that the ``convert`` bench feeds is met except the first integrator's swing at ``ff_lv_hot``.
The power rows are held at tt by the specification, and the figures here are for information.

========================= ========= ================ ================ ================= =================
Figure                    Limit     ss_hv_cold       ss_lv_hot        ff_lv_hot         ff_hv_cold
========================= ========= ================ ================ ================= =================
Codes at 4.5, 6.0, 7.5 pF           2148, 5257, 8366 2135, 5243, 8354 4678, 8633, 12587 4687, 8642, 12597
Coarse bands                        2, 5, 8          2, 5, 8          4, 8, 12          4, 8, 12
Reading error at 6.0 pF   +/- 60 fF -6.16 fF         -12.91 fF        -8.23 fF          -4.81 fF
Nonlinearity              <= 1 fF   0 fF             0.72 fF          0.19 fF           0 fF
v1 swing                  <= 0.35 V 0.337 V          0.336 V          0.461 V *         0.315 V
v2 swing                  <= 0.35 V 0.089 V          0.082 V          0.084 V           0.082 V
Power                     (tt only) 2.66 uW          2.49 uW          2.91 uW           3.00 uW
CPU a conversion                    8.5 to 8.9 min   8.1 to 8.6 min   8.3 to 8.8 min    8.3 to 8.7 min
========================= ========= ================ ================ ================= =================

The v1 swing at ``ff_lv_hot`` stays listed here as a miss. It is a transient in the first 300 ns
of phase 2 of the 7.5 pF conversion's 14-unit packets. The bank's plates rise on PHI2 and reach
the sense node 15 ns later, while EXC falls half-way only 228 ns after PHI2. The sense node rises
to 0.51 V and v1 follows to 0.46 V before OTA1 brings both back, and every packet still ends
within 0.10 V of VMID, so the nonlinearity there is 0.19 fF. The plates' pull-up is driven from
VREF, which stays at 1.8 V, while the excitation driver's pull-down gate follows VDDA, so at
1.62 V and 70 C the falling EXC edge loses drive and the rising plates do not. The same imbalance
is what a 10 pF EXC lead makes at tt (``doc/leads.rst``). Supplying the plate driver's gate
inverter from VREF would scale both edges together, but that changes ``cdc_plate_driver``, which
every plate and EXC share, and it is left to the margin work on the sensor's leads
(``doc/failures.rst``). The swing at ``ss_hv_cold`` and ``ss_lv_hot`` (0.34 V) is close to the
row, and the nonlinearity at ``ss_lv_hot`` (0.72 fF) is the largest of the set. Their waveforms were
not examined.

Tightest and missing figures
----------------------------

Every block works at every crossed corner, and every short bench's figure meets its row. The
quantizer bench finds each threshold by successive approximation, and the middle comparator's
offset on 2 v1 + 3 v2 stays within -5.3 to +1.5 mV, with the outer thresholds 1.28 to 1.70 unit
steps from it. An earlier run of this set, with the quantizer and the read windows of the second
release, read a middle offset of -46 mV at ff with either supply, and missed the lower spacing at
sf and cold and at fs and cold. The first run with the resized quantizer found the upper
threshold plate settling 0.97 ns before the strobe at ``ss_hv_cold`` and 0.02 ns after it at
``sf_cold``, so the strobe driver's plate inverters were widened (``doc/failures.rst``).

The first integrator's phase margin is the tightest of the other figures, at 58.7 deg at
``ff_hot_rc_high`` against 63.1 deg at ``ff_hot``. The worst configuration is the holding phase
(phase 1), where OTA1 drives Cs2 and the comparators with a feedback factor near 1. High passives
cost 4 to 8 deg at either process corner, and the fast, hot process costs most of the rest. In
this OTA both the Miller capacitor and the nulling resistor are kit passives, and the bias current
comes from a poly resistor, so the passives corner moves the compensation independently of the
transistors.

An earlier run of this set found that ``pd_current`` gave no figure at ``sf_cold`` and
``ss_cold_rc_low``, because ngspice rejected a step behind the logic's co-simulation. The bench now
drives the core's logic inputs at their power-down levels, and reads a figure at every corner.
