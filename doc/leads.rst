Sensor leads
============

The sensor is floating, and each of its two leads (EXC and SNS) has its own capacitance to ground
from the cable and the pads. The benches model the sensor with ``benches/sensor.spice``, in which
``cdc_sensor`` takes ``cexc`` and ``csns`` for the two lead capacitances beside ``cx``. Both are
1 pF by default, and every deck that does not set them converts with 1 pF on each lead.

The SNS lead is charged to the virtual ground of the first integrator in phase 2 and grounded in
phase 1, so it carries OTA1's offset into the integrator at every packet. The EXC lead is driven by
the excitation driver from the reference, so it loads that driver and draws its charge from VREF
in every packet.

Running the cases
-----------------

``corners/leads.toml`` includes ``signoff/cdc.toml`` and adds one command bench for each lead case.
Each bench runs ``scripts/convert.py`` with the leads given on its command line, for example::

    python3 scripts/convert.py --exc-lead-pf 10 --sns-lead-pf 1

and converts 4.5, 6.0 and 7.5 pF exactly as the ``convert`` bench does. Run every case at tt with::

    make leads

The target runs ``scripts/leads.py``, which starts the four cases at once (one ngspice process
each, about 27 minutes in all) through ``signoff sim corners/leads.toml CASE --corner tt
--samples 0``. Each run's output is kept in ``build/leads/CASE.log`` and its folder in
``build/leads/CASE``. The script judges each figure against the row of ``signoff/cdc.toml`` that
holds the same figure of the ``convert`` bench, marks a miss with a star and writes the table
below. A case that prints no figures is a row that says so, and the script then exits non-zero
after writing the table. A missed limit alone does not change the exit status. The target is kept
out of CI.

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

No run of ``make leads`` has written this table yet.

.. table of make leads, end
