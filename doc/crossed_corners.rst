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
--corner NAME --samples 0`` once for each bench and corner, up to four runs at a time, and keeps each run's output in
``build/crossed/BENCH.CORNER.log``. Each figure is judged by signoff against the row it feeds in
``signoff/cdc.toml`` and ``signoff/cdc.limits.toml``, and the verdicts are collected in
``build/crossed/table.md``. The script exits non-zero when a run prints no figure or a row is not
measured. The benches are ``quantizer``, ``ota``, ``comparator``, ``bias``, ``startup``,
``stability``, ``phases`` and ``pd_current``. ``convert``, ``wakeup`` and ``model`` are too
long for this set. A whole set took 16 minutes on 8 cores, beside other runs.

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

The figures below come from one run of ``make crossed`` on the schematic (every block as
transistors with estimated wire loads, no mismatch). A star marks a figure that misses its row.
The power-down row is held by the specification at ff_hot only, and is shown here for
information.

===================== =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Row                   Limit       ss    ss    ff    ff    ss    ff    sf    sf    fs    fs
                                  hv    lv    lv    hv    cold  hot   cold  hot   cold  hot
                                  cold  hot   hot   cold  rc lo rc hi
===================== =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
upper_threshold       1 to 2      1.60  1.34  1.70  1.66  --    1.66  1.63  1.63  1.41  1.63
lower_threshold       1 to 2      1.60  1.24  1.92  1.92  --    1.19  2.08* 1.70  0.96* 1.66
middle_offset         +/- 20 mV   -4.4  4.8   -46*  -46*  --    -1.4  -40*  -28*  -22*  -25*
comparator_leakage    <= 2 nA     0.08  0.07  0.08  0.07  0.06  0.10  0.05  0.09  0.06  0.12
vmid_kick_settling    <= 15 us    9.1   9.0   4.9   6.6   6.7   6.4   7.8   6.7   8.9   3.8
bias_startup          <= 50 us    9.3   9.8   6.9   6.9   7.4   8.6   8.4   7.8   9.0   7.3
phase_margin_int1     >= 55 deg   62.6  69.1  70.2  68.6  81.2  56.9  72.7  61.9  82.5  61.4
phase_margin_int2     >= 55 deg   85.3  83.9  82.0  83.8  77.4  89.3  84.6  87.0  80.3  82.6
strobe_after_s2       >= 2 ns     18.7  32.9  22.4  12.7  32.0  14.8  30.4  17.6  23.2  16.0
strobe_before_s1      >= 5 ns     12.5  22.3  17.7  10.0  22.4  9.8   24.0  12.5  18.2  10.4
phase_gap             >= 5 ns     26.7  47.9  34.0  19.7  50.4  21.2  48.2  25.7  36.3  22.4
phase_gap_back        >= 5 ns     31.2  55.2  40.1  22.7  54.4  24.6  54.3  30.1  41.4  26.5
plates_after_s2       >= 5 ns     74.4  136   98.8  56.5  142   60.3  139   74.0  104   63.6
plates_after_s1       >= 5 ns     22.1  39.8  29.9  17.2  37.7  19.8  34.0  22.5  31.0  22.3
plates_after_s2_opens >= 2 ns     11.1  17.3  12.8  7.2   18.9  8.3   19.0  10.3  12.1  8.9
upper_plate_before    >= 1 ns     2.41  2.70  3.19  1.67  2.63  1.92  2.38  2.48  2.07  2.62
lower_plate_before    >= 1 ns     5.74  8.20  5.92  3.72  7.65  4.70  7.99  5.48  5.61  5.12
power_down_current    <= 20 nA    5.9   4.6   4.7   5.9   4.4   6.4   4.4   6.3   4.2   6.2
===================== =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

The ``ota`` bench feeds no row. Across the set its open-loop gain is 92.8 to 95.0 dB and its
unity-gain frequency 0.96 to 1.25 MHz.

Tightest and missing figures
----------------------------

Every block works at every crossed corner. What misses is the quantizer's calibration on its own
bench. The middle comparator's offset on 2 v1 + 3 v2 reaches -46 mV at ff with either supply and
-40 mV at sf and cold, against 20 mV, as it does at the locked ff_hot corner (``signoff/pending``).
The outer thresholds' spacing leaves the range of 1 to 2 unit steps at sf and cold (2.08) and at
fs and cold (0.96), where the lower comparator's offset moves against the middle one's. The three
thresholds keep their order at every crossed corner. At ss, cold, with low passives the upper
run gave no figure. A later review read that run again: the upper comparator had switched to 1 at
about 90 mV, before its read window opened, and stayed there, so the bench never saw the edge that
it waits for. The quantizer bench's windows and 10 ns steps can misread a threshold by 10 to 15 mV
(``doc/design_review.rst``, R4-1 and R4-2), and every figure of this table from that bench carries
that error. These
misses are listed under ``crossed_corners`` in ``signoff/pending``. The converter itself was not
run at the crossed corners.

The first integrator's phase margin is the tightest of the other figures, at 56.9 deg at
``ff_hot_rc_high`` against 64.8 deg at ``ff_hot``. The worst configuration is the holding phase
(phase 1), where OTA1 drives Cs2 and the comparators with a feedback factor near 1. High passives
cost 4 to 8 deg at either process corner, and the fast, hot process costs most of the rest. In
this OTA both the Miller capacitor and the nulling resistor are kit passives, and the bias current
comes from a poly resistor, so the passives corner moves the compensation independently of the
transistors.

An earlier run of this set found that ``pd_current`` gave no figure at ``sf_cold`` and
``ss_cold_rc_low``, because ngspice rejected a step behind the logic's co-simulation. The bench now
drives the core's logic inputs at their power-down levels, and reads a figure at every corner.
