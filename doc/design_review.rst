Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked concrete cases
through it and recomputed its budgets, without simulating a circuit. A second review of the plan
added three cases (R2-1 to R2-3), and a review of the four-level fine step added five more (R3-1 to
R3-5). Later reviews of the landed design follow the table. The table keeps each finding, its fix and the run that now covers
it. The runs are those of ``signoff/cdc.toml``. Every figure they give comes from the schematic,
with the capacitor bank extracted from its layout.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The cascade-of-integrators residue was budgeted at its rms value, but the linearity rows are
       peak figures. With 74 fine decisions the residue alone peaks at 0.6 to 1.2 fF.
     - serious
     - The code adds the decision that the strobe takes on the last packet, weighted by 1.5
       feedback units, which brings the ideal-loop peak to 0.55 fF over 4 to 8 pF. The fine step
       has 76 packets (cycles 4 to 79).
     - ``convert.nonlinearity_ff``; the ``inl`` row
   * - DR-2
     - A delaying second integrator with Cs2 = Cint2 and 2 : 1 comparator weights swings past the
       supply.
     - serious
     - Cs2 / Cint2 = 2 pF / 6 pF and comparator pair widths 4 um : 6 um.
     - ``convert.v1_swing_v`` and ``convert.v2_swing_v`` against the project's rows of 0.35 V
   * - DR-3
     - S1 returned every packet to a weak common-mode node, leaving a residue that depends on the
       packet's sign and size.
     - serious
     - The sense node is referenced to ground. S1 returns it to VSSA, and the first amplifier's
       PMOS input pair holds its virtual ground at VSSA.
     - ``convert.nonlinearity_ff``, ``wakeup.wake_error_ff``
   * - DR-4
     - About 70 short-channel gates on VDDA leak 32 nA at ff_hot against 20 nA.
     - serious
     - HVT PMOS and NMOS with L of 0.5 um or more in the gates that sit on VDDA through
       power-down, and a budget by leaf. The core draws 6.1 nA at ff_hot, 3.9 nA of it in the phase
       generator, whose clock input still toggles.
     - ``pd_current.pd_current_na`` and the per-leaf figures of the same run
   * - DR-5
     - Phase margin was checked only while integrating, where the feedback factor is 0.3.
     - moderate
     - The stability bench breaks each loop in the integrating and holding configurations at the
       smallest load. In reset the series switch opens and there is no loop.
     - ``stability.pm_int1_deg``, ``stability.pm_int2_deg``
   * - DR-6
     - The code wrapped to 0 above the range.
     - moderate
     - The logic clamps the code to 0 to 16383.
     - ``logic.failures``, whose bench converts 2.5 pF and 12 pF at both MIM corners and expects
       0 and 16383
   * - DR-7
     - The wake-up reference was the second conversion after enable, which is not a steady state.
     - moderate
     - The reference conversion starts 500 us after enable in the same run, and the wake-up
       conversion starts 100 us after a later enable.
     - ``wakeup.wake_error_ff``
   * - DR-8
     - The CPU budget left out the seeded runs and the faults.
     - moderate
     - Each run of a command bench converts its inputs one after another on one ngspice thread, so
       CI never runs more ngspice processes than signoff hands out cores, and the corners and seeds
       run side by side. The measured time is given in the README.
     - the time of ``.ci/run``
   * - DR-9
     - The reference charge left out the EXC lead and the plates.
     - moderate
     - Budget ``(2 Cx + 1.3 pF) VREF f``.
     - ``convert.power_uw`` against ``active_power`` and ``active_power_stretch``
   * - DR-10
     - A slow drift common to both phases hardly moves the reading. OTA1 offset drift is what
       moves it, by 1 fF per 0.1 mV.
     - minor
     - The wake-up row holds the offset drift.
     - ``wakeup.wake_error_ff``
   * - R2-1
     - An integrator reset dumps up to 7 pC on a weak VMID node, and the next coarse decision
       reads the error (7.69 pF lands 0.7 Cu off).
     - serious
     - VMID is buffered by class-AB source followers (about 55 nA since the power cut of the
       fourth release, 175 nA before). After a 7 pC kick of either sign it settles within 5 mV in
       12.0 us at tt and 14.4 us at ss_cold (CI run of commit ad72191), inside the 25 us reset
       window.
     - ``bias.kick_settle_us``; ``wakeup.error_7p69_ff`` against the project's row
   * - R2-2
     - The 1 fF linearity budget leaves out code rounding (0.2 fF), the cap-high corner (x 1.13) and
       the three-point difference, which doubles a peak error.
     - serious
     - The four-level fine step (R3-1, R3-2) reads the final residue more finely, with the budget
       redone with code rounding and the cap-high unit. The nonlinearity row is met at every corner
       on transistors, with the figures that the README gives from the last CI run.
     - ``convert.nonlinearity_ff``; the ``inl`` row
   * - R2-3
     - A single conversion followed by power-down had no defined end and could lose its code.
     - moderate
     - A started conversion always finishes, including its last strobe, DOUT and DRDY, whenever
       START falls. PD may rise only after DRDY.
     - ``tests/bench/cdc_ctrl_start_tb.sv`` (START falling in cycles 1, 2, 40, 78 and 79); the
       convert bench drops START 50 us into its conversion

   * - R3-1
     - With two levels in the fine step, the control logic in an ideal loop errs by 0.77 fF at the
       cap-high unit, its INL against the end-point line is 1.19 fF at tt, and its three-point figure
       is 0.72 fF, before any analog error.
     - serious
     - A four-level fine quantizer: three comparators, ``D = k - 1 + L``, and the estimate from the
       cascade-of-integrators sum and the last two levels.
     - ``tests/test_ideal_loop.py`` at the unit of each corner; ``convert.nonlinearity_ff``; the
       ``inl`` row
   * - R3-2
     - The INL budget left 0.6 fF to analog errors, but rounding at both end points and at the worst
       code adds up to one code step.
     - serious
     - INL against the 4.0 and 8.0 pF codes, the estimate from the last two levels with constants
       fitted on the ideal loop (``scripts/fit_estimate.py``). The ideal loop reaches 0.39 fF at tt,
       0.53 fF at the cap-high unit and 0.41 fF at the cap-low unit, rounding included, so the
       0.46 fF that the plan budgets is missed at cap high.
     - ``tests/test_ideal_loop.py``; the ``inl`` row
   * - R3-3
     - Three comparators kick v1 and v2 three times as hard, while each copy of VMID was sized for
       one comparator.
     - moderate
     - Every copy is 0.12 pF, a third of what an integrator output shows at the strobe, and every copy
       is released with S2. In a converter transient at tt the kick on v1 and v2 then stays within
       2 mV of the kick on their copies (13 and 19 mV apart with 0.2 pF copies).
     - ``quantizer`` thresholds and offset at every corner and five seeds; the coarse result
       ``band_*`` printed by ``convert``
   * - R3-4
     - Two more comparators make a conversion and CI slower still.
     - moderate
     - The conversion decks use KLU, device bypass and steps up to 5 us, and each run of a command
       bench converts one input at a time. Looser truncation tolerances were tried and gave wrong
       comparator decisions, so a conversion still takes more than the 2 CPU-minutes planned. The
       figure stays open in ``signoff/pending``.
     - the conversion's CPU time and the CI time in the README
   * - R3-5
     - At ``k`` = 14 the estimate tops out near 16331 and bottoms near 26, so an input beyond the
       bank never reads 0 or 16383.
     - minor
     - The logic forces 0 or 16383 where ``k`` is 1 or 14 and the last eight strobes all kept ``D``
       at 0 or 16.
     - ``tests/test_ideal_loop.py`` reads 2.5 pF and 12 pF as 0 and 16383 at the unit of each corner;
       the logic bench, ``benches/cdc_logic_tb.sv``
   * - PD-1
     - At VDDA 1.62 V each plate driver's pull-up gate sat 0.18 V below its VREF source, drawing
       24.85 nA in power-down (ff_hot).
     - serious
     - NAND pull-ups on VREF, VDDA pin removed. Five more cases passed.
     - ``pd_current`` at ff_hot, both supplies

Review of the threshold plates and the integrator ports
-------------------------------------------------------

The two changes that the first list below marks as not reviewed (the strobe driver with its
threshold plates, and the integrators' AMP and SWIN ports) were then reviewed by a reader who had
no part in them. The reader ran the phases, quantizer and stability benches at ss_cold and ff_hot,
and probe decks with finer steps, but no conversion. Both circuits held in every case worked.
The findings, numbered TP-1 to TP-3, are in the bench that proves the thresholds.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - TP-1
     - The quantizer bench sweeps 22 to 34 mV a strobe just before its middle and upper read
       windows, so a threshold inside a jump reads as the window's first strobe. At ff_hot the
       upper threshold reads 110.1 mV where a sweep at 0.2 ns steps finds 93 to 94 mV (a gap of
       1.49 units, not 1.66), and at ss_cold with low passives the upper comparator switched at
       about 90 mV, before its window, and the run printed nothing.
     - medium
     - Fixed. The quantizer bench now finds each threshold by successive approximation on the
       node voltages, and prints no figure for a comparator whose readings do not bracket one
       threshold, 0 below and 1 above, within 4 mV. The model bench takes its thresholds from the same search.
     - ``quantizer.offset_mid_mv``, ``quantizer.upper_gap_units`` and
       ``quantizer.lower_gap_units`` at every corner and seed
   * - TP-2
     - The quantizer bench runs with 10 ns steps and the default truncation tolerance, which let
       a latch decide wrongly: at ff_hot the upper comparator read 1 at 80 to 88 mV and 0 at 84 and
       90 mV, against 0 up to 92 mV with 0.2 ns steps. Every threshold figure carries 10 to 15 mV.
     - medium
     - Fixed. The same bench runs at a truncation tolerance of 1, as a converter run does.
     - the same figures
   * - TP-3
     - The phases bench loads PHI2E with 20 fF, where the core hangs nine switches on it. With
       their gates, the time from S2 opening to the plate moving falls from 7.6 to 5.4 ns at
       ff_hot, still above the 2 ns row.
     - low
     - Not changed; the margin holds.
     - ``phases.s2_open_to_plate_ns``

Cases worked that found nothing: each copy is released (its PMOS gate at 90 %) 0.7 to 1.4 ns after
PHI2E falls and 5.4 to 11.9 ns before its plate moves; the plate's step on a copy equals that on a
copy released 30 ns earlier within 0.06 mV; every plate settles 2.2 to 3.0 ns before STROBED;
the copy switches leave -2.2 to -3.0 mV on every copy, common to the three comparators; the outer
copies drift against the middle one by at most 2.4 mV between the strobe and S1; COMP settles
4.7 ns after STROBED at ff_hot, against 10.4 ns to S1; the three thresholds keep their order at
3 sigma of mismatch (17.9 mV a comparator on 2 v1 + 3 v2, which leaves 0.41 unit at ss_cold, so
the 0.5-unit margin of the project's own mismatch rows would not hold there at 3 sigma); AMP and
SWIN are joined in the core and in every model deck; and the stability bench's operating-point
fixture holds each OTA at balance (-0.76 and -0.45 mV at the virtual grounds at ff_hot) with loads
that match the core.

Review of the landed third release
----------------------------------

The third release was reviewed by a reader who had no part in it. The reader read the netlists,
the benches and the results, reran short benches with the blocks' real neighbours one corner at a
time, ran conversions at two crossed corners and profiled a conversion. Its findings are R4-1 to
R4-7, with the failing cases as that review measured them. The runs that now cover them are those
of ``signoff/cdc.toml`` unless named otherwise.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4-1
     - The start-up bench loaded IBIAS1 and IBIAS2 with one small PMOS diode each. In the core each
       line drives a whole amplifier's mirror gates (29 units of W=1 L=8), parked at VDDA in
       power-down, and with both amplifiers on the bias OTA2's tail settled within 2 % only after
       67.4 us at ss_cold, 45.4 us at tt and 27.7 us at ff_hot, against 50 us.
     - serious
     - The start-up bench holds the whole analog core with CLK held high and times the last of VMID
       (5 mV) and both tail currents (2 %). The bias cell pulls both lines down from its start-up
       node at release (MKB1, MKB2, opened in power-down by MKEN), so the diodes settle them from
       below.
     - ``startup.settle_us`` against ``bias_startup``; ``bias_kick_on_nb`` still caught
   * - R4-2
     - The wake-up bench armed its conversion 125 us after PD fell, 25 us later than the datasheet
       allows.
     - moderate
     - PD falls on the rising edge at 4975 us and START is taken on the rising edge at 5075 us,
       two periods later.
     - ``wakeup.wake_error_ff`` against ``wake_up``
   * - R4-3
     - The logic set RST1 and RST2 on the falling CLK edge while PHI1 was still high for 15.8 to
       33.3 ns, so a reset window opened in the phase 1 of packet 78 and v1 lost 7 % of its state
       before the last strobe. The phases bench held the resets constant, the model reset on the
       rising edge, and the falling-edge outputs were budgeted 500 ns against about 95 ns.
     - moderate
     - The logic sets RST1 and RST2 on the rising edge, while PHI1 is low. The phases bench drives
       them as the logic does and has a defined starting state, the model reads them in phase 1,
       and each output's budget ends 10 ns before the analog event that first uses it at ff_hot.
     - ``phases.reset_outside_ns`` against ``reset_outside_phase``; ``flow.setup_slack_ns``
       against ``logic_setup_slack``
   * - R4-4
     - The model's switch charge came from a packet run at about 6.15 pF, next to the 6.0 pF point
       of ``model_agreement``.
     - moderate
     - The packet deck runs at about 4.4 and 7.9 pF and the model takes the mean. The capacitance
       deck holds a 4.0 pF sensor. ``doc/model.rst`` names each run.
     - ``model.agree_ff`` against ``model_agreement``
   * - R4-5
     - The datasheet said that lead capacitance does not enter the reading, and only 1 pF on each
       lead had been simulated.
     - moderate
     - The sensor model has a capacitance parameter for each lead, and ``make leads`` converts
       4.5, 6.0 and 7.5 pF at tt with 5 and 10 pF leads. The datasheet gives how each lead enters
       the reading.
     - ``doc/leads.rst``, outside CI; a row follows with the next margin work
   * - R4-6
     - A conversion at ff_lv_hot swung v1 by 0.46 V against the project's 0.35 V row, and the
       crossed corners ran short benches only.
     - moderate
     - ``make crossed`` also converts at ss_hv_cold, ss_lv_hot, ff_lv_hot and ff_hv_cold.
     - ``doc/crossed_corners.rst``, outside CI
   * - R4-7
     - A conversion costs 7 to 10 CPU-minutes, and CI takes 62 minutes on 8 cores and about
       387 CPU-minutes in all.
     - serious
     - Not fixed in this release.
     - the rows ``conversion_cpu_time`` and ``ci_time`` in ``signoff/pending``

Review of the repairs
---------------------

The repairs of R4-1, R4-3 and R4-4 were reviewed by a reader who had no part in them. The reader
read the logic, the model, the constraints and the benches, ran the phases bench at ss_cold and at
the crossed corner ff_hv_cold, the start-up bench at ss_cold, the power-down bench at ff_hot and
the logic bench, and reran the decks that signoff wrote by hand with changed reset edges, short PD
pulses, the clock running and finer time steps. The reader ran no conversion. Its findings are
RV-1 to RV-6.

.. list-table::
   :header-rows: 1
   :widths: 8 40 10 30 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-1
     - The model took the mean of the two packet runs' charges and offsets, which is one fit at
       their midpoint of about 6.15 pF. At ss_cold its charge a packet was 1.3 fC off at 4.9 pF
       and -1.9 fC off at 8.9 pF, with the slope against the node of the wrong sign.
     - moderate
     - The bench fits the line ``Qsw + Cp vos`` through the two runs, so the model meets both.
     - ``model.agree_ff`` against ``model_agreement``; ``tests/test_model.py``
   * - RV-2
     - The packet deck ran with 5 us steps and bypass, so its virtual ground wandered by 0.6 mV
       from packet to packet at ss_cold and its charge moved by 0.5 fC a packet at tt.
     - moderate
     - Steps of at most 0.2 us and no bypass. Halving the step moves each residue by less than
       0.02 fC at tt.
     - the packet runs of ``model``
   * - RV-3
     - The datasheet and README still gave the old start-up time of 10.2 us.
     - moderate
     - Restated from the new bench.
     - ``startup.settle_us`` in the README and datasheet
   * - RV-4
     - The kick overdrives both amplifiers for about 200 ns (tail currents of 4 to 6 uA against
       25 to 127 nA) and lifts VMID to 0.88 V at ss_cold and 1.22 V at ff_hot, so VMID now settles
       in 21.7 us at ss_cold against 10.2 us before.
     - minor
     - Not changed. The kick ends by itself within 0.2 us, no node leaves the supplies, and the
       start-up row holds with its margin.
     - ``startup.settle_us``
   * - RV-5
     - The output budgets were taken at ff_hot, but the phase events come earlier at the crossed
       corner ff_hv_cold (PHI1 at 39.4 ns, PHI1P at 59.7 ns and the plates at 92.5 ns, against
       42.4, 66.9 and 98.2 ns), which cut the 10 ns margin to 3.7 ns.
     - minor
     - The budgets are taken at ff_hv_cold.
     - ``flow.setup_slack_ns`` against ``logic_setup_slack``
   * - RV-6
     - No conversion, wake-up or model run had been made on the merged repairs.
     - moderate
     - The whole of ``signoff/cdc.toml`` is run in CI on the merged design.
     - the README's results

Cases worked that found nothing: the reset rule ``!active || packet < 4 || packet == 79`` resets
the phase 1 after packets 0 to 3 and 79 and in idle, and no other (logic bench, 5978 evaluations a
lane, none failed); PD released near either edge leaves RST1 and RST2 high until a rising edge;
``reset_outside_ns`` is 0 at ss_cold and ff_hv_cold, and a reset request moved 42 ns after CLK
rises at ff_hv_cold would open a 7.3 ns stray window, against 3.1 ns for the routed logic; the
last strobe comes 26.1 ns (ss_cold) and 10.5 ns (ff_hv_cold) before its reset window; PD pulses of
10, 15 and 30 ns restart the bias in 26.9 to 27.3 us; the kick transistors leak 1.6 pA once ``st``
has fallen; the power-down current is 6.51 nA at ff_hot; with the clock running, both tails are
within 0.1 % and VMID within its steady clock ripple 100 us after PD falls; and no other run that
feeds the model is taken at 6.0 pF.

Changes made after the review
-----------------------------

These details of the plan changed during design, and two budgets grew. They are listed so that the
next review can check them against the same cases. Only the strobe driver, the integrators'
ports and the repairs of R4-1, R4-3 and R4-4 have been reviewed since, as above.

* The three comparators are strobed by a buffered copy of the phase generator's strobe, about
  10 ns later (``cdc_strobe_driver``), so they are strobed 20 ns after S2 opens and 14.5 ns before S1
  closes at tt. The phase generator's strobe moves two 5 fF plates under the outer comparators' v1
  copies first, which sets the outer thresholds at about 1.6 unit steps of v1. The reset window is
  the rest of phase 1.
* Each comparator latch carries 100 fF on each output, which slows it to about 7 ns, so the
  transient solver follows every decision.
* The logic has a seventh output, EXC_EN, armed on the rising clock edge, so EXC is still in idle.
* RST1 and RST2 move on the rising clock edge, while PHI1 is low (R4-3).
* Every bottom-plate edge has the same time constant (one weak driver per 0.45 pF of plate, and
  20 for EXC, sized for a 6 pF sensor with a 3 pF lead), so the sense node sees little more than the
  net packet, rather than EXC leading or lagging the plates.
* Each integrator brings out its amplifier output and its series switch's input as two ports,
  which the core joins, so the stability bench can break the loop inside the cell.
* Each current mirror unit of the amplifier is one instance with a multiplier, so a mirror draws
  one mismatch value rather than one for each unit.
* The bias block draws 79 nA at tt against the 80 nA budgeted, and the first amplifier 405 nA
  against 300 nA, because its output must recover from the phase 2 plate edges within the phase at
  ss_cold. Active power is 2.29 uW at tt against the 4 uW row (the supply split in
  ``doc/datasheet.rst``, CI run of commit ea2756e), and the 2 uW stretch row is missed.
