Sensor leads
============

The sensor is floating, and each of its two leads (EXC and SNS) has its own capacitance to ground
from the cable and the pads. The benches model the sensor with ``benches/sensor.spice``, in which
``cdc_sensor`` takes ``cexc`` and ``csns`` for the two lead capacitances beside ``cx``. Both are
1 pF by default, and every deck that does not set them converts with 1 pF on each lead.

How the leads enter the reading
-------------------------------

The SNS lead is switched with the sense node between VSSA in phase 1 and the first integrator's
virtual ground in phase 2, which sits at OTA1's offset rather than at 0 V. Each packet therefore
adds the lead's capacitance times that offset to the charge, and the reading moves by
``C_SNS x Vos / VREF``. At tt the sense node ends phase 2 at -0.60 mV, so the reading moves by
-0.33 fF per pF on SNS. This is an offset that does not depend on the sensor, and the calibration
with the sensor removes it. A larger SNS lead also lowers OTA1's feedback factor in phase 2 and
slows its settling.

The EXC lead is charged from VREF by the excitation driver in every packet, which costs
``C_EXC x VREF x 20 kHz`` from the reference. With 10 pF on each lead against 1 pF, VREF gave
321 nA more at each of the three sensors (693.6, 801.0 and 909.6 nA against 372.4, 479.3 and
587.4 nA over the conversion), and the power rose from 2.54 to 3.12 uW (``leads_10p`` and
``convert`` at tt, commit ``7fbaa71``).

The lead also slows EXC's falling edge at the start of phase 2, which must keep pace with the rise
of the bank's plates. If the plates' charge reaches the sense node first, the node rises by a few
tenths of a volt and OTA1 does not always return it within the phase. The error then depends on the
sensor and on the packet sequence, so it costs linearity as well as gain. EXC therefore takes 20
unit drivers, which match the plates' edge for a 6 pF sensor with a 3 pF lead. With the lightest
load (4.5 pF, 1 pF lead) EXC falls ahead of the plates and the sense node dips, and with the
heaviest (7.5 pF, 10 pF lead) it falls behind them and the node rises. Both limiters of every driver take their gate drive
from VREF, so the two edges keep their ratio at every supply. Leads heavier than 10 pF have not
been simulated.

Running the cases
-----------------

``corners/leads.toml`` includes ``signoff/cdc.toml`` and adds one command bench for each lead case.
Each bench runs ``scripts/convert.py`` with the leads given on its command line, for example::

    python3 scripts/convert.py --exc-lead-pf 10 --sns-lead-pf 1

and converts 4.5, 6.0 and 7.5 pF exactly as the ``convert`` bench does. Run every case at tt with::

    make leads

The target runs ``scripts/leads.py``, which starts the four cases at once (one ngspice process
each, about 25 minutes in all) through ``signoff sim corners/leads.toml CASE --corner tt
--samples 0``. Each run's output is kept in ``build/leads/CASE.log`` and its folder in
``build/leads/CASE``. The script judges each figure against the row of ``signoff/cdc.toml`` that
holds the same figure of the ``convert`` bench, marks a miss with a star and writes the table
below. A case that prints no figures is a row that says so, and the script then exits non-zero
after writing the table. A missed limit alone does not change the exit status. The target is kept
out of CI. ``python3 scripts/leads.py --cases leads_5p,leads_sns_10p`` runs only the cases named,
and tables the others as not run.

================= ======== ======== ================================================
Case              EXC lead SNS lead Command
================= ======== ======== ================================================
``leads_5p``      5 pF     5 pF     ``convert.py --exc-lead-pf 5 --sns-lead-pf 5``
``leads_10p``     10 pF    10 pF    ``convert.py --exc-lead-pf 10 --sns-lead-pf 10``
``leads_exc_10p`` 10 pF    1 pF     ``convert.py --exc-lead-pf 10 --sns-lead-pf 1``
``leads_sns_10p`` 1 pF     10 pF    ``convert.py --exc-lead-pf 1 --sns-lead-pf 10``
================= ======== ======== ================================================

Results
-------

.. table of make leads, start

The table below comes from ``make leads`` started on 2026-12-20 22:35 UTC at commit ``8376190``, on
vm, 8 cores, Intel(R) Xeon(R) Processor @ 2.00GHz, at corner tt. Every block is a schematic, and the
capacitor bank is extracted from its layout.

============= ======== ======== ======================== ==================== ================= ============ ============ ========== =============================
Case          EXC lead SNS lead Codes 4.5 / 6.0 / 7.5 pF Error at 6.0 pF (fF) Nonlinearity (fF) v1 swing (V) v2 swing (V) Power (uW) Result
============= ======== ======== ======================== ==================== ================= ============ ============ ========== =============================
Limit                                                    within 60            at most 1         at most 0.35 at most 0.35 at most 4
leads_5p      5 pF     5 pF     3300 / 6795 / 10290      -7.75                0                 0.27         0.0872       2.93       met
leads_10p     10 pF    10 pF    3297 / 6792 / 10303      -9.04                3.43 *            0.325        0.0961       3.25       missed nonlinearity
leads_exc_10p 10 pF    1 pF     3304 / 6802 / 10329      -4.74                6.22 *            0.425 *      0.0852       3.25       missed nonlinearity, v1_swing
leads_sns_10p 1 pF     10 pF    3297 / 6791 / 10286      -9.46                0.215             0.183        0.094        2.67       met
Worst                                                    -9.46                6.22              0.425        0.0961       3.25
============= ======== ======== ======================== ==================== ================= ============ ============ ========== =============================

.. table of make leads, end

The table above predates the present excitation driver. The case with 10 pF on both leads first
missed the nonlinearity row with 3.43 to 4.29 fF (``doc/failures.rst``). With 20 excitation drivers
it gave these figures (``signoff sim corners/leads.toml leads_10p``, commit ``7fbaa71``), which the
rows ``leads_nonlinearity`` and ``leads_reading`` of the ``leads`` bench in ``signoff/cdc.toml``
were meant to hold at every corner. The cases with 10 pF on one lead alone have not been run again.

======= ======================== ==================== ================= ============ ============ ==========
Corner  Codes 4.5 / 6.0 / 7.5 pF Error at 6.0 pF (fF) Nonlinearity (fF) v1 swing (V) v2 swing (V) Power (uW)
======= ======================== ==================== ================= ============ ============ ==========
tt      3297 / 6791 / 10289      -9.46                0.858             0.257        0.094        3.12
ss_cold 2142 / 5252 / 8365       -8.57                0.724             0.245        0.086        2.71
ff_hot  4669 / 8623 / 12579      -12.02               0.379             0.340        0.140        3.95
======= ======================== ==================== ================= ============ ============ ==========

In the clean-clone CI run of commit ea2756e, with the plate drivers' NAND supplied from VREF, the
``leads`` bench read a nonlinearity of 0.86, 0.96 and 0.00 fF and a 6.0 pF error of -9.5, -9.1 and
-11.6 fF at tt, ss_cold and ff_hot, so both rows are met at every locked corner. In the CI run of
commit ad72191 the 6.0 pF conversion at ff_hot took coarse band 12 against 8, because a comparator's
decision flipped while its strobe stayed high through the integrators' reset, before the logic
sampled it. That hold is unchanged (``doc/failures.rst``).
