Solver settings
===============

The conversion decks (``benches/conversion.spice``, ``benches/wakeup.spice``) run ngspice with KLU,
device bypass, steps of up to 5 us and a truncation tolerance of 1. ngspice sets that tolerance
itself once the logic's XSPICE bridges are in the circuit, and the decks keep it. A conversion then
takes 6 to 8 CPU-minutes, against the 0.4 of the third release's conversion that the speed issue
asks for. This page records the setting that came closest and why it is not used. Every
conversion here simulates the schematic with the capacitor bank extracted from its layout.

Clock corners as breakpoints
----------------------------

With the clock written as a PULSE source, ngspice lost the end of some clock edges as breakpoints
as soon as the truncation tolerance was above 1. At a tolerance of 3, the first 700 us at tt lost
the corners at 175.02, 275.02 and 425.02 us, and at 275 us a single step of 23 ns crossed the
clock edge and the whole phase sequence behind it: PHI2E, both threshold plates, the strobe and
PHI1 all changed within that one step, and the comparators latched on the result. A PWL source with
``r=`` lost corners in the same way. The wrong coarse decisions that earlier tolerance sweeps met
(``doc/failures.rst``) fit this cause.

With every corner of the clock listed in a plain PWL source, no corner was lost, and the 14 strobes
of the first 700 us at tt gave the same three decisions at tolerances of 1, 3, 4 and 7. A tolerance
of 12 changed 3 of them, and so did ``chgtol=1e-13`` at a tolerance of 7.

Tolerance of 7 against the adopted decks
----------------------------------------

The setting tried was ngspice's own truncation tolerance of 7 (``set xtrtol=7``), with every clock
corner listed (commit 631fed5, reverted by the next commit). The table compares its codes with
those of the adopted decks. The CPU column is not a fair comparison, because the old runs shared
the machine with seven others.

.. include:: solver_table.rst

Measured side by side on the same machine, with both runs started together, the tried setting took
2.85, 3.63 and 3.25 CPU-minutes for the three conversions at tt, and the third release's decks
(commit c281904) took 7.43, 5.76 and 6.85. That is 0.49 of the third release's time, where the
issue asks for 0.4. In the 7.5 pF deck at ss_cold it took 91 788 Newton iterations against 206 511,
0.44 of the adopted decks.

Every row of the convert bench kept its verdict (nonlinearity 0.43 fF at worst, and the 2 uW stretch
row missed as before). The setting is
still not used, for two reasons:

- 14 of the 24 codes moved, and the 7.5 pF code at ss_cold moved by two steps.
- The 6.0 pF code at ss_cold moved from 5256 to 5255, three steps from the model's 5258, so the
  ``model_agreement`` row would read 1.44 fF against its 1 fF.

Why the codes move
------------------

The moves do not come from decisions that sat near a threshold. In the 7.5 pF conversion at ss_cold,
every decision of the two settings after START agreed up to 1.525 ms. Meanwhile the middle comparator's input
(2 v1 + 3 v2 against its copies, read 0.5 ns before each strobe) drifted apart by about 1.8 mV a
packet. At 1.525 ms the lower comparator's input stood 21 mV apart in the two runs, on either side
of its threshold, and that decision flipped. The drift lies in the second integrator. Its output gains 0.6 mV less a packet at a tolerance
of 7, and most of the difference builds up between 0.5 and 10 us after the falling edge, while OTA2
settles.

The adopted decks drift too, only less. The table gives the drift of the same input against the
adopted decks after 13 packets (0.9 to 1.55 ms) of that conversion, for other settings:

.. list-table::
   :header-rows: 1

   * - Setting
     - Drift after 13 packets
     - Newton iterations, 0 to 1.6 ms
   * - tolerance 1, clock corners listed
     - +2.0 mV
     - 75 503
   * - tolerance 2, clock corners listed
     - +5.8 mV
     - 59 230
   * - tolerance 3, clock corners listed
     - -12.0 mV
     - 51 142
   * - tolerance 7, clock corners listed, bypass off
     - -20.3 mV
     - 35 585
   * - relative tolerance 1e-4, tolerance 7
     - +9.4 mV
     - 89 030
   * - relative tolerance 1e-4, tolerance 1
     - +21.4 mV
     - 149 360

The tightest setting drifts from the adopted decks about as far as the tolerance of 7 does, in the
other direction. Whole conversions at a relative tolerance of 1e-4 (tolerance 1, the decks of the
CI run of commit 5873019 with only that option added, 14.8 to 16.4 CPU-minutes each) give these
codes:

.. list-table::
   :header-rows: 1

   * - Conversion
     - Adopted decks
     - Tolerance 7
     - Relative tolerance 1e-4
   * - tt, 4.5 / 6.0 / 7.5 pF
     - 3304 / 6798 / 10292
     - 3303 / 6798 / 10292
     - 3304 / 6798 / 10293
   * - ss_cold, 4.5 / 6.0 / 7.5 pF
     - 2148 / 5256 / 8365
     - 2147 / 5255 / 8363
     - 2148 / 5257 / 8366
   * - ff_hot, 4.5 / 6.0 / 7.5 pF
     - 4679 / 8634 / 12589
     - 4680 / 8634 / 12589
     - 4679 / 8634 / 12589

The adopted decks stand within one step of the tighter runs, and the tolerance of 7 within three, so
the tolerance of 7 is the less accurate of the two. But the tighter runs move codes of the adopted
decks too, by the same kind of drift, so no change of setting, even a more accurate one, keeps
every code of today's decks. Against the tighter runs the model agrees at ss_cold within one step
(5257 against its 5258). Newton accepts a node voltage within its relative tolerance of the last
iteration, about 0.7 mV at the integrators' outputs, which is the size of the drift a packet. That
is the likely floor, and it has not been confirmed.

Two changes to the circuit were tried on copies of the ss_cold deck, to see whether the drift lives
in one block. A ten times shorter load mirror in both OTAs (L = 2 um in place of the 20 um stacks) and
bottom-plate sampling in the second integrator (its ground switch opened with the clock, about
15 ns before PHI1) left the second integrator's drift at 0.5 and 0.7 mV a packet.

The phase sequence
------------------

About 170 of the 420 time points of each clock cycle are left at a tolerance of 7, and 130 of them
still fall in the 200 ns after the two edges. To bound what the sequence at each edge can give, every
delay stage of the phase generator and the strobe driver was made fast (L = 0.5 um, no MOS
capacitors), which breaks the phase rows. Over the first 700 us at tt this took 0.74 of the
iterations at a tolerance of 1 and 0.84 at a tolerance of 7. No change to the sequence can save more
than that, so none was made.

What is left
------------

A faster setting can be judged only against a reference that is converged to well below one code,
or with a loop whose codes do not follow the solver's noise. Until then the decks keep the
tolerance of 1, and the conversion time stays open in ``signoff/pending``.

The runs behind the figures of the last three sections were made on hand-edited copies of the
convert decks (ss_cold and tt, 700 us to 1.6 ms), which are not part of the project.
