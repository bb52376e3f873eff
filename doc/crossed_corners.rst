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
--corner NAME`` once for each bench and corner, two runs at a time, and keeps each run's output in
``build/crossed/BENCH.CORNER.log``. Each figure is judged by signoff against the row it feeds in
``signoff/cdc.toml`` and ``signoff/cdc.limits.toml``, and the verdicts are collected in
``build/crossed/table.md``. The script exits non-zero when a run prints no figure or a row is not
measured. The benches are ``ota``, ``comparator``, ``bias``, ``startup``, ``stability``, ``phases``
and ``pd_current``. ``convert`` and ``wakeup`` are too long for this set. A whole set takes about
10 minutes.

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
transistors with estimated wire loads, no extracted layout, no mismatch). Every row that was
measured is met. The power-down row is held by the specification at ff_hot only, and is shown
here for information.

=================== =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
Row                 Limit       ss    ss    ff    ff    ss    ff    sf    sf    fs    fs
                                hv    lv    lv    hv    cold  hot   cold  hot   cold  hot
                                cold  hot   hot   cold  rc lo rc hi
=================== =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
phase_margin_int1   >= 55 deg   62.6  69.1  70.2  68.6  81.1  56.9  72.7  61.9  82.5  61.4
phase_margin_int2   >= 55 deg   85.3  83.9  82.0  83.9  77.4  89.3  84.6  87.0  80.3  82.6
bias_startup        <= 50 us    9.3   9.8   6.9   6.9   7.3   8.6   8.4   7.8   9.0   7.3
vmid_kick_settling  <= 15 us    9.1   9.0   4.9   6.6   6.7   6.4   7.8   6.7   8.9   3.7
comparator_leakage  <= 2 nA     0.08  0.07  0.08  0.07  0.06  0.10  0.05  0.09  0.06  0.12
strobe_after_s2     >= 2 ns     9.6   16.6  12.0  6.6   17.3  6.7   17.2  9.3   11.7  7.6
strobe_before_s1    >= 5 ns     21.9  38.7  28.2  16.3  37.2  18.0  37.2  21.3  29.3  19.0
phase_gap           >= 5 ns     26.8  48.0  34.1  19.9  50.5  21.4  48.3  25.9  36.4  22.6
phase_gap_back      >= 5 ns     31.5  55.3  40.2  23.0  54.5  24.7  54.4  30.5  41.1  26.7
plates_after_s2     >= 5 ns     74.8  135.9 98.4  56.5  143.6 60.2  138.4 73.7  103.5 63.6
plates_after_s1     >= 5 ns     22.0  39.6  30.1  16.9  37.4  19.7  33.6  22.0  30.9  22.3
power_down_current  <= 20 nA    5.7   4.5   4.6   5.7   --    6.1   --    6.1   4.3   5.9
=================== =========== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

The ``ota`` bench feeds no row. Across the set its open-loop gain is 92.8 to 95.0 dB and its
unity-gain frequency 0.96 to 1.25 MHz. VMID from the bias spans 0.636 V (``ff_hot_rc_high``) to
0.740 V (``fs_cold``).

Tightest and missing figures
----------------------------

The first integrator's phase margin is the tightest figure, at 56.9 deg at ``ff_hot_rc_high``
against 64.8 deg at ``ff_hot``. The worst configuration is the holding phase (phase 1), where OTA1
drives Cs2 and the comparators with a feedback factor near 1. High passives cost 4 to 8 deg
at either process corner (81.1 deg with low passives against 77.0 deg with high ones at ss, 1.62 V
and 0 C), and the fast, hot process costs most of the rest. In this OTA both the Miller capacitor
and the nulling resistor are kit passives, and the bias current comes from a poly resistor, so
the passives corner moves the compensation independently of the transistors.

``pd_current`` gave no figure at ``sf_cold`` and ``ss_cold_rc_low``. ngspice stops about 50 us into
the run with ``time reversal ... in Icarus Shim VPI``: the transient step is cut back to a time
before the one that the logic co-simulation has already reached. The run repeats the same way,
so it is a simulator failure of that bench at these two corners, not a measured current.

The comparator bench's weighted cases (case 5 and case 6, where the 2 : 3 pair weights leave
+0.3 mV and -0.3 mV at the input) both read low at most corners, at ``tt`` too. No row is fed by
these two cases.
