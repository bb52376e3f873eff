Logic bench and reset test
==========================

The control logic (``rtl/cdc_ctrl.sv``) is checked in Icarus around the behavioural model
(``model/cdc_model.sv``) by two self-checking benches, ``benches/cdc_logic_tb.sv`` and
``benches/cdc_reset_tb.sv``. ``scripts/logic.py`` compiles and runs both, and prints two figures:
``failures``, the number of failed checks of the logic bench, and ``reset_unknowns``, the number of
control outputs that the reset test saw unknown. signoff runs the script as the command bench
``logic`` for the rows logic_bench and logic_reset. Both must read 0. One run takes about 6 s of
CPU.

Running
-------

To run both benches as signoff does::

    signoff sim signoff/cdc.toml logic --corner tt --samples 0 --out build/signoff/logic

To try another copy of the model, set ``CDC_MODEL`` to its path, relative to the project's root.
The script reads ``model/cdc_model.sv`` otherwise. Every line that a bench prints is echoed, and
each failed check is printed as ``FAIL`` with its name, its lane and the first three cases.

The script exits non-zero, and prints no figure, when a bench cannot be compiled or run, when vvp
reports an error or does not finish within 300 s, or when a bench's summary does not add up.

Logic bench
-----------

The bench runs three copies of the model side by side, one for each MIM corner, with ``Cu`` and
``Coff`` scaled together:

.. list-table::
   :header-rows: 1

   * - Lane
     - Scale
     - ``Cu``
     - ``Coff``
   * - nominal
     - 1
     - 0.42 pF
     - 2.94 pF
   * - cap_high
     - 1.13
     - 0.4746 pF
     - 3.322 pF
   * - cap_low
     - 0.878
     - 0.3688 pF
     - 2.581 pF

Every lane converts 41 inputs spread evenly from 0.5 to 15.5 units above its baseline (the fine
step's span), then 4.0, 4.5, 6.0, 7.5 and 8.0 pF, then 2.5 and 12 pF, which lie beyond both ends
of the CDAC at every corner. It then runs the START and PD sequences in the table below. Every
check is judged in each lane, and a check that was never evaluated counts as failed.

.. list-table::
   :header-rows: 1

   * - Check
     - What must hold
   * - drdy_strobe
     - DRDY stays high for exactly one clock period.
   * - drdy_timing
     - DRDY rises on the falling edge after packet 79 and at no other time.
   * - dout_hold
     - DOUT changes only on the edge where DRDY rises, or in power-down.
   * - code_range
     - Every input from 0.5 to 15.5 units, and 4 to 8 pF, reads within 0.5 fF of its value.
   * - code_ends
     - 2.5 pF reads exactly 0 and 12 pF reads exactly 16383.
   * - start_release
     - With START released in cycle 0, 1, 2, 3, 4, 40, 78 or 79 while CLK is low, exactly one
       conversion runs and reads the 6.0 pF code. Released after the rising edge of cycle 79, a
       second conversion runs and reads the same code.
   * - start_short
     - A START pulse that starts and ends while CLK is low starts nothing.
   * - back_to_back
     - With START held, 4.5 pF and then 7.5 pF (loaded in phase 1 of the first conversion's last
       cycle) read their own codes from the sweep.
   * - power_down
     - PD raised after DRDY, with START high, parks the core (SEL 0, BASE_EN and EXC_EN low, RST1
       and RST2 high), clears DOUT and DRDY, and the next conversion reads the 6.0 pF code.
   * - power_down_abort
     - PD raised in packet 30 gives no DRDY, and the next conversion reads the 6.0 pF code.
   * - dwa_start
     - The coarse packets and the first fine packet take their units from unit 0.
   * - dwa_run
     - Every fine packet's units form one run, wrapping from unit 15 to unit 0.
   * - dwa_pointer
     - Every fine packet starts at the unit after the last one of the packet before.
   * - dwa_balance
     - Over a conversion's fine step, every unit is used within one packet of every other.
   * - fine_levels
     - The first fine packet takes ``k`` units, 1 to 14, and the others ``k - 1`` to ``k + 2``.
   * - resets
     - Just after each rising edge, RST1 and RST2 are high after packets 0 to 3 and 79 and between
       conversions, and low otherwise.
   * - sequence
     - The bench reached its end.

The model holds no noise, offset or unit mismatch at its defaults, so a repeated input must read
exactly the same code. The code tolerance of 0.5 fF is the ideal loop's worst error, 0.32 fF at the
cap-high unit with rounding included, plus room for the model's finite gain and settling. At the
model's defaults the worst errors are -0.18 fF (nominal), +0.27 fF (cap high) and -0.18 fF (cap
low).

The DWA and reset checks read SEL, BASE_EN, EXC_EN, RST1 and RST2 on the control logic inside the
model, through the instance name ``control``. If the model names it otherwise, define ``CONTROL``
to the new name when compiling.

Reset test
----------

The reset test runs two copies of the model and flags each control output (SEL, BASE_EN, EXC_EN,
RST1, RST2, DOUT and DRDY) the first time it is unknown, 1 ns after any edge or change.

.. list-table::
   :header-rows: 1

   * - Lane
     - Reset
     - Watched from
   * - power_up
     - PD driven high from unknown at 1 us, before any clock edge, with START unknown
     - PD's edge
   * - held
     - PD high from time zero
     - the first falling and rising CLK edges

Both lanes are then released, convert twice, take PD again in packet 30 with START and the
comparator inputs of the logic forced unknown, and convert once more. The test prints
``reset_unknowns`` only if every conversion gave its DRDY.

Note that an asynchronous reset in RTL acts only on the edge of PD. With PD high from time zero
and only a falling CLK edge, EXC_EN (registered on the rising edge) stays unknown until the first
rising edge, so the held lane is watched only once both edges have passed.

Equivalence with the previous logic
-----------------------------------

The logic was reworked to draw less power, and it must still drive every output exactly as the
previous logic did, with SEL taken straight from flip-flops. ``tests/test_ctrl_equivalence.py`` compiles ``tests/bench/cdc_ctrl_equivalence_tb.sv``
with ``rtl/cdc_ctrl.sv`` and a copy of ``tests/cases/logic/cdc_ctrl_reference.sv``, the previous
logic, renamed ``cdc_ctrl_reference`` in the test's own folder. Both designs take the same
CLK, PD, START and COMP from reset. The bench compares SEL, BASE_EN, EXC_EN, RST1, RST2, DOUT and
DRDY 2 ns after every clock edge, 1 ns before the next one and 2 ns after every change of PD, and
counts every difference, unknowns included, in ``mismatches``. An output that is unknown in both
designs after the first reset is counted in ``unknowns``. Both must read 0.

RST1 and RST2 are the exception. They now move on the rising edge, half a cycle after the previous
logic's, so that a reset window never opens while PHI1 is still high after CLK falls. The phase
generator uses them only in phase 1, so the bench compares them only while CLK is high.
``test_bench_sees_a_reset_in_the_wrong_phase_1`` shows that a reset in the wrong phase 1 is
still counted.

START and PD change 1 to 499 ns after a rising edge, and COMP 1 to 999 ns after it, as the
constraints of the flow allow. In about one cycle in 500, PD is raised for one to three periods,
mostly in mid-conversion. START falls in about one cycle in 250, and is raised again, or pulsed
for one period, after a few tens of cycles. Each conversion takes its comparator decisions in one
of these ways, drawn at random:

.. list-table::
   :header-rows: 1

   * - Decisions
     - Purpose
   * - random on all three comparators, bubbles included
     - every level and every thermometer bubble
   * - random thermometer codes
     - levels 0 to 3 without bubbles
   * - the ideal loop at 2.5 to 12 pF, thresholds offset by up to 0.5 unit steps
     - realistic conversions, both ends of the CDAC included
   * - all high or all low
     - the end codes 0 and 16383
   * - all high or all low with one flip in the last 10 packets
     - the count of strobes at the end of the CDAC, either side of its limit
   * - high with a random probability, otherwise low or random
     - runs of every length at the ends

The test runs 600 conversions at each of two seeds, about 56000 clock cycles each, and checks
that the bench sees a difference when the reference's end run is made one packet longer. For a
longer run, give the number of conversions and the seed::

    mkdir -p build/equivalence
    sed 's/^module cdc_ctrl (/module cdc_ctrl_reference (/' tests/cases/logic/cdc_ctrl_reference.sv \
        > build/equivalence/cdc_ctrl_reference.sv
    iverilog -g2012 -o build/equivalence/equivalence.vvp tests/bench/cdc_ctrl_equivalence_tb.sv \
        model/cdc_loop.sv rtl/cdc_ctrl.sv build/equivalence/cdc_ctrl_reference.sv
    vvp -n build/equivalence/equivalence.vvp +conversions=20000 +seed=3

Planted fault
-------------

``tests/faults/ctrl_dwa_pointer_lags.patch`` starts packet 5 from unit 0 again rather than after
the k units of packet 4, so every later fine packet starts k units behind. The codes do not
move, because the model's units match, but dwa_pointer and dwa_balance fail in every lane
(``failures`` is 6), so the row logic_bench fails.
