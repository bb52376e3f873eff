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
``stability``, ``phases`` and ``pd_current``, run at every crossed corner. The power-down row
holds its own supplies (1.62 and 1.98 V), so ``pd_current`` runs at both at every corner, in place
of the corner's VDDA. The ``convert`` bench
(4.5, 6.0 and 7.5 pF) is run at ``ss_hv_cold``, ``ss_lv_hot``, ``ff_lv_hot`` and ``ff_hv_cold``,
where it feeds the rows ``function``, ``nonlinearity``, ``v1_swing`` and ``v2_swing``.
``wakeup`` and ``model`` are too long for this set.

Every run holds one ngspice process. The script runs four at a time by default, the conversions
first because they take longest, and ``make crossed JOBS=N`` sets another number up to the
machine's cores. With seven at a time the set took 13 minutes on 8 cores, most of it the 6.0 pF
conversion at ``ff_hv_cold`` (9.8 CPU-minutes, against 1.3 to 1.7 for every other conversion).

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

The figures below come from one run of ``make crossed JOBS=7`` on the circuit of commit
``bfe13c2``, started on 2026-12-21 at 20:57 UTC on an 8-core machine, on the schematic (every
block as transistors with estimated wire loads, the capacitor bank extracted from its layout, no
mismatch). A star marks a figure that misses its row.

========================= =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Row                       Limit       ss    ss    ff    ff    ss    ff    sf    sf    fs    fs
                                      hv    lv    lv    hv    cold  hot   cold  hot   cold  hot
                                      cold  hot   hot   cold  rc lo rc hi
========================= =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
upper_threshold           1 to 2      1.67  1.38  1.29  1.56  1.28  1.67  1.33  1.62  1.32  1.60
lower_threshold           1 to 2      1.70  1.40  1.31  1.61  1.33  1.70  1.38  1.65  1.35  1.63
middle_offset             +/- 20 mV   0.30  1.32  -3.79 -5.39 -3.32 0.40  -1.01 -2.70 -0.68 -1.17
comparator_leakage        <= 2 nA     0.18  0.20  0.19  0.16  0.16  0.21  0.13  0.20  0.16  0.26
vmid_kick_settling        <= 15 us    13.6  13.0  8.26  10.8  9.44  13.3  10.9  9.83  14.1  9.92
bias_startup              <= 50 us    42.3  42.2  27.5  30.7  30.5  42.5  34.6  32.5  41.5  32.7
bias_current              15 to 50 nA 24.5  27.8  34.0  29.9  30.1  27.3  23.6  31.7  25.3  33.4
phase_margin_int1         >= 55 deg   62.1  63.8  64.9  64.6  68.6  58.6  66.1  61.2  68.6  61.4
phase_margin_int2         >= 55 deg   68.6  65.8  64.8  67.3  61.8  70.8  68.1  68.5  64.1  65.8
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
pd_current at 1.62 V      <= 20 nA     4.74  5.14  5.78  4.77  4.84  5.83  4.77  5.31  4.65  7.22
pd_current at 1.98 V      <= 20 nA     6.10  6.48  7.48  6.21  6.04  7.44  6.14  6.71  6.17  8.66
========================= =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

The power-down row is held by the specification at fast process and 70 C. There the core draws
5.8 nA at 1.62 V and 7.4 nA at 1.98 V (the ``pd_current`` bench at ff_hot, and ``ff_hot_rc_high``
above), and 5.8 and 7.5 nA with the logic supply at 1.62 V (``ff_lv_hot``). No plate driver
conducts from VREF at either supply, because the NAND that drives each pull-up switch's gate is
supplied from VREF like the switch, and VREF gives 1.65 nA of the total at both. The other
corners' power-down figures are for information.

The ``ota`` bench feeds no row. Across the set its open-loop gain is 92.8 to 95.0 dB and its
unity-gain frequency 0.96 to 1.25 MHz. ``bias_startup`` is timed on the whole analog core with CLK
held high, to the last of VMID and both amplifiers' tail currents. The phases bench also times the
analog events that first use the logic's outputs, and ``ff_hv_cold`` has the earliest of them, so
the logic's output budgets are taken there (``doc/logic_flow.rst``).

Conversions
-----------

The same run converted 4.5, 6.0 and 7.5 pF at four corners, with 1 pF on each sensor lead. Every
row that the ``convert`` bench feeds is met except the first integrator's swing at ``ss_hv_cold``
and ``ff_hv_cold``. The power rows are held at tt by the specification, and the figures here are
for information.

========================= ========= ================ ================ ================= =================
Figure                    Limit     ss_hv_cold       ss_lv_hot        ff_lv_hot         ff_hv_cold
========================= ========= ================ ================ ================= =================
Codes at 4.5, 6.0, 7.5 pF           2150, 5257, 8366 2136, 5243, 8350 4678, 8633, 12587 4687, 8641, 12597
Coarse bands                        1, 5, 8          1, 5, 8          4, 8, 12          4, 8, 12
Reading error at 6.0 pF   +/- 60 fF -6.16 fF         -12.91 fF        -8.23 fF          -5.19 fF
Nonlinearity              <= 1 fF   0.48 fF          0 fF             0.19 fF           0.38 fF
v1 swing                  <= 0.35 V 0.384 V *        0.280 V          0.229 V           0.364 V *
v2 swing                  <= 0.35 V 0.145 V          0.106 V          0.082 V           0.086 V
Power                     (tt only) 2.27 uW          2.17 uW          2.46 uW           2.53 uW
CPU a conversion                    1.4 to 1.6 min   1.3 to 1.6 min   1.4 to 1.7 min    1.4 to 9.8 min
========================= ========= ================ ================ ================= =================

At 1.98 V the excitation driver's 20 units make EXC fall ahead of the bank's plates at the start of
phase 2, so the sense node and v1 swing past the row for a short time before OTA1 brings them back.
The same conversion at ``ff_hv_cold`` on the circuit before the plate drivers' NAND moved to VREF
(commit ``48c4f39``) read 0.362 V, so the move did not cause this. The nonlinearity stays within
0.48 fF at all four corners. The waveforms of the two swing misses have not been examined.

Tightest figures
----------------

Every block works at every crossed corner, and every short bench's figure meets its row. The
quantizer bench finds each threshold by successive approximation, and the middle comparator's
offset on 2 v1 + 3 v2 stays within -5.4 to +1.3 mV, with the outer thresholds 1.28 to 1.70 unit
steps from it. The upper threshold plate settles 1.73 ns before the strobe at ``sf_cold``, the
closest of the set to its 1 ns row. VMID settles after a reset kick within 14.1 us at ``fs_cold``
(15 us), and the bias starts within 42.5 us at ``ff_hot_rc_high`` (50 us).

The first integrator's phase margin is the tightest of the other figures, at 58.6 deg at
``ff_hot_rc_high`` against 63.0 deg at ``ff_hot``. The worst configuration is the holding phase
(phase 1), where OTA1 drives Cs2 and the comparators with a feedback factor near 1. High passives
cost 4 to 8 deg at either process corner, and the fast, hot process costs most of the rest. In
this OTA both the Miller capacitor and the nulling resistor are kit passives, and the bias current
comes from a poly resistor, so the passives corner moves the compensation independently of the
transistors.

An earlier run of this set found that ``pd_current`` gave no figure at ``sf_cold`` and
``ss_cold_rc_low``, because ngspice rejected a step behind the logic's co-simulation. The bench now
drives the core's logic inputs at their power-down levels, and reads a figure at every corner.
