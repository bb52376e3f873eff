organpressure-cdc datasheet
===========================

organpressure-cdc is a capacitance-to-digital converter macro for SKY130. It reads a floating
capacitive pressure sensor of 4 to 8 pF, connected between its EXC and SNS pins, into a 14-bit
code at 250 samples a second from a 20 kHz clock. Between conversions a power-down pin cuts its
current to nanoamps. The converter is a two-step incremental ADC: a four-cycle successive-
approximation coarse step finds the unit band of the sensor, and a second-order incremental
conversion of the residue with a four-level quantizer follows, 80 clock cycles in all. A bank of
16 unit capacitors of 0.42 pF, rotated by data weighted averaging, and a 7-unit baseline capacitor
set the range.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - analog supply, 1.62 to 1.98 V
   * - DVDD, DVSS
     - supply
     - logic supply, the same range
   * - VREF
     - input
     - 1.8 V excitation reference
   * - CLK
     - input
     - 20 kHz conversion clock, 50 % duty; phase 1 is CLK high
   * - PD
     - input
     - power-down, active high
   * - START
     - input
     - conversions run back to back while START is high
   * - EXC
     - output
     - drive electrode of the sensor
   * - SNS
     - analog
     - sense electrode of the sensor, near VSSA potential; it dips below VSSA briefly at the
       start of each phase 2, while EXC falls ahead of the plates
   * - DOUT[13:0]
     - output
     - code of the last conversion
   * - DRDY
     - output
     - one-cycle strobe that marks a new code

Using the macro
---------------

Connect the sensor between EXC and SNS with as little capacitance from either lead to ground as
the package allows. Both leads enter the reading:

* The SNS lead is switched with the sense node between VSSA in phase 1 and the first
  integrator's virtual ground in phase 2, which sits at the first amplifier's offset (-0.60 mV at
  tt). Each packet then carries the lead's capacitance times that offset, so the reading moves by
  ``C_SNS x Vos / VREF``, about -0.33 fF per pF of lead at tt. This is an offset that does not
  depend on the sensor, and the calibration with the sensor removes it.
* The EXC lead is charged from VREF in every packet, which costs ``C_EXC x VREF x 20 kHz`` from
  the reference (about 0.58 uW more for 10 pF than for 1 pF at tt). It also slows EXC's falling
  edge at the start of phase 2, which must keep pace with the rise of the bank's plates, or the
  sense node leaves its virtual ground and the error comes to depend on the packet. The excitation
  driver has 20 units, which match the plates for a 6 pF sensor with a 3 pF lead, and both edges
  take their drive from VREF at every supply.

The rows ``leads_nonlinearity`` and ``leads_reading`` hold 10 pF from each lead to ground at every
corner (the ``leads`` bench, electrical characteristics below). Leads heavier than 10 pF, and 10 pF on one lead with
1 pF on the other, have not been simulated with this excitation driver (``doc/leads.rst``).

Reading a code
~~~~~~~~~~~~~~

A conversion starts on the first rising CLK edge that sees START high, and takes 80 clock cycles
(4 ms). DRDY rises on the falling CLK edge one cycle after the conversion's last cycle, stays high
for one clock period, and DOUT changes only on that edge. While START stays high the next
conversion follows at once. A conversion that has started always finishes, even when START falls
during it.

The code stands for the sensor as

    C = Coff + DOUT x Cu / 1024

where ``Cu`` is the unit capacitor (0.42 pF at typical, x 1.13 and x 0.878 at the MIM corners)
and ``Coff = 7 Cu``. One code step is ``Cu / 1024``, 0.41 fF with the nominal unit. DOUT is clamped to 0 and
16383, and an input beyond either end of the bank reads exactly 0 or 16383. The reading is not
trimmed: gain and offset errors of a few tens of femtofarads (table below) are meant to be
calibrated with the sensor.

Power-up, power-down and wake-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

1. At power-up, hold PD high for at least one whole CLK period, with CLK running, so that the
   control logic resets on both clock edges.
2. Release PD. The bias starts by itself. With CLK running, the integrators' resets slow VMID's
   settling beyond the start-up figure below, which holds CLK high, and VMID has settled by the
   arming edge of step 3.
3. Arm the first conversion on a rising CLK edge 100 us or more after PD falls, that is, with
   START high at that edge. A conversion armed on the edge exactly 100 us after PD falls lands
   within 2 fF of a conversion from a settled state.
4. To power down, raise PD after DRDY. PD raised during a conversion aborts it without a DRDY.
   In power-down the phase generator stops, every plate rests at VSSA, the bias and both
   amplifiers are off, and no plate driver conducts from VREF. At fast process and 70 C the
   current from VDDA and VREF together is 5.8 nA at VDDA 1.62 V and 7.4 nA at 1.98 V, within the
   20 nA limit.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 34 20 18

   * - Parameter
     - Result (tt / ss_cold / ff_hot)
     - Specification
     - Source and bench
   * - Resolution
     - 14 bits, one code step ``Cu / 1024`` (0.43 fF with the bank's extracted unit of 439.4 fF
       at tt)
     -
     - design
   * - Conversion time
     - 80 clock cycles, 4 ms at 20 kHz (250 S/s)
     -
     - design
   * - Reading error at 6.0 pF, untrimmed
     - -6.5 / -6.2 / -7.8 fF; -14.8 to +20.3 fF over five mismatch seeds
     - within 30 fF at tt, 60 fF at every corner
     - schematic, ``convert``
   * - Nonlinearity: 6.0 pF code against the 4.5 to 7.5 pF line
     - 0.00 / 0.24 / 0.19 fF; at most 0.43 fF over five seeds
     - at most 1 fF
     - schematic, ``convert``
   * - INL over 4 to 8 pF, against the 4.0 to 8.0 pF line
     - 0.53 / 0.39 / 0.31 fF; 0.28 to 0.56 fF over five seeds at each corner
     - at most 1 fF
     - model, ``model``
   * - Input-referred noise at 6 pF (estimate)
     - 0.19 / 0.19 / 0.15 fF rms
     - at most 0.5 fF (stretch 0.3 fF)
     - model, ``model``
   * - Model against transistors, 6.0 pF
     - 0.43 / 0.00 / 0.00 fF
     - at most 1 fF
     - model and schematic, ``model``
   * - With 10 pF from each lead to ground: nonlinearity, and reading at 6.0 pF
     - 0.86 / 0.96 / 0.00 fF and -9.5 / -9.1 / -11.6 fF
     - at most 1 fF and within 60 fF
     - schematic, ``leads``
   * - Reading at 7.69 pF, untrimmed
     - -7.1 / -7.0 / -8.7 fF
     - within 60 fF
     - schematic, ``wakeup``
   * - Active power, VDDA and VREF, converting
     - 2.29 / 1.96 / 2.89 uW (the largest of 4.5, 6.0 and 7.5 pF; 2.10 uW at 6.0 pF and tt)
     - at most 4 uW at tt (stretch 2 uW, not met)
     - schematic, ``convert``
   * - Logic power on DVDD, converting (zero-delay activity, a lower bound)
     - 0.19 uW at tt
     - 0.3 uW budget
     - routed netlist, ``flow``
   * - Power-down current, VDDA and VREF, CLK running
     - 5.8 nA at VDDA 1.62 V and 7.4 nA at 1.98 V, at ff_hot
     - at most 20 nA at ff_hot, VDDA 1.62 to 1.98 V
     - schematic, ``pd_current``
   * - Wake-up: conversion armed on the CLK edge 100 us after PD falls, against a settled one
     - 0 / 0 / 0 fF
     - at most 2 fF
     - schematic, ``wakeup``
   * - Start-up from every node at ground, with CLK held high: VMID within 5 mV, both amplifiers'
       tail currents within 2 %
     - 36.4 / 45.5 / 27.7 us
     - at most 50 us
     - schematic, ``startup``
   * - Phase margin, first and second integrator
     - 64.0 / 66.9 / 63.0 deg and 67.0 / 66.6 / 66.4 deg
     - at least 55 deg
     - schematic, ``stability``
   * - Integrator swing about VMID in the fine step, v1 and v2
     - 0.31 / 0.34 / 0.23 V and 0.11 / 0.10 / 0.09 V
     - at most 0.35 V
     - schematic, ``convert``
   * - Middle comparator offset on 2 v1 + 3 v2
     - -1.3 / +0.6 / -4.9 mV; -14.3 to -1.3 mV over five seeds
     - within 20 mV
     - schematic, ``quantizer``
   * - Logic setup and hold slack, slow and fast corners, 5 % derate
     - 25.9 ns and 0.26 ns, no routing violation
     - at least 0
     - routed netlist, ``flow``

Every figure comes from ``bash .ci/run`` on a clean clone, the run whose times the README gives, at the locked corners
(tt 1.8 V 27 C; ss_cold 1.62 V 0 C with high resistors and capacitors; ff_hot 1.98 V 70 C with low
ones) and, where marked, five fixed mismatch seeds at tt. *Schematic* figures simulate every
block as transistors with estimated wire loads and the capacitor bank extracted from its layout.
*Model* figures come from the behavioural model with its parameters taken from block runs at the
same corner. The noise figure is an estimate: ngspice has no periodic noise analysis, so the
model adds each amplifier's noise from ``.noise`` and the kT/C noise of each sampling.

Where the power goes
--------------------

The table splits the current of one conversion at tt and 6.0 pF, with 1 pF on each lead, by supply
and by block. In that conversion every leaf cell draws each supply through its own zero-volt
source, and each row is the mean current of its block's sources over the conversion (250 to
4250 us). The rest rows give what the supply feeds outside the leaf cells, which is nothing in this
core. The reference's three rows are the charge of the sensor with its EXC lead, of the baseline
and of the feedback units, each with the gates of its plate drivers, and they stand close to ``(2 Cx + 1.3 pF) VREF f``, so the supply
current of the amplifiers is where power can still be saved. At 7.5 pF the reference gives more
charge, which is why the power row, taken at the largest of the three sensors, reads higher than
this table's total.

.. table of the supply split, start

Written by ``scripts/power_table.py`` from the convert bench's 6.0 pF conversion at tt in the clean-clone CI run of commit ea2756e (schematic, capacitor bank extracted).

.. list-table::
   :header-rows: 1
   :widths: 10 50 14 14 12

   * - Supply
     - Block
     - Current (nA)
     - Power (uW)
     - Share
   * - VREF
     - Excitation driver: the sensor, its EXC lead and the driver's gates
     - 259.7
     - 0.467
     - 22%
   * - VREF
     - Baseline plates and their drivers
     - 117.1
     - 0.211
     - 10%
   * - VREF
     - Unit plates of the feedback and their drivers
     - 109.5
     - 0.197
     - 9%
   * - VREF
     - Rest of VREF, outside the leaf cells
     - 0.0
     - 0.000
     - 0%
   * - VDDA
     - First integrator's amplifier
     - 404.5
     - 0.728
     - 35%
   * - VDDA
     - Second integrator's amplifier
     - 136.3
     - 0.245
     - 12%
   * - VDDA
     - Bias and VMID buffer
     - 78.5
     - 0.141
     - 7%
   * - VDDA
     - Three comparators
     - 32.4
     - 0.058
     - 3%
   * - VDDA
     - Strobe driver and threshold plates
     - 7.9
     - 0.014
     - 1%
   * - VDDA
     - Phase generator
     - 19.9
     - 0.036
     - 2%
   * - VDDA
     - Switches' gate inverters
     - 1.0
     - 0.002
     - 0%
   * - VDDA
     - Rest of VDDA, outside the leaf cells
     - -0.0
     - -0.000
     - -0%
   * - VREF
     - Total
     - 486.2
     - 0.875
     - 42%
   * - VDDA
     - Total
     - 680.6
     - 1.225
     - 58%

.. table of the supply split, end

Typical curves
--------------

.. figure:: datasheet_error.png

   Reading error over 4 to 8 pF at tt, from the model's sweep in steps of 0.01 Cu.

.. figure:: datasheet_inl.png

   INL against the line through the 4.0 and 8.0 pF codes at tt, from the same sweep.

.. figure:: datasheet_supply.png

   Current from VDDA and VREF, averaged over each clock cycle, through the wake-up bench at tt and
   7.69 pF: a conversion, power-down, and a conversion 100 us after the enable.

``scripts/plot_datasheet.py`` draws the three curves from a run folder of ``signoff run
signoff/cdc.toml`` (``make datasheet``).

Limits of this release
----------------------

The reading is untrimmed, and its gain and offset error (the table above) must be calibrated with
the sensor. Note also the following limits of this release:

* The active power meets 4 uW but not the 2 uW stretch row. The two amplifiers draw 540 nA of the
  681 nA that VDDA gives (table above), and three attempts to cut them left the first integrator
  unsettled after the phase 2 plate edges (``doc/failures.rst``).
* Each comparator holds its decision in its StrongARM, with the strobe high through the
  integrators' reset, until the logic samples it on the falling CLK edge. With 10 pF on each lead
  at ff_hot, an earlier build of this circuit flipped a decision in that time, and its 6.0 pF
  conversion took a wrong coarse band and read about 1 pF high (``doc/failures.rst``). The
  present circuit meets both ``leads`` rows at every locked corner, but the hold is unchanged, and
  the nonlinearity with 10 pF leads reaches 0.96 fF of its 1 fF at ss_cold.
* At the crossed corners (``doc/crossed_corners.rst``) every block meets its rows, and
  conversions at all four meet the reading and nonlinearity rows. At 1.98 V and 0 C, though, the
  first integrator swings 0.38 V (slow process) and 0.36 V (fast process) about VMID, against the
  0.35 V that the design holds it to, because EXC falls ahead of the plates there. The power-down
  current at fast process and 70 C is 5.8 nA at VDDA 1.62 V and 7.4 nA at 1.98 V, within the
  20 nA limit at both supplies.
* Every block except the capacitor bank is simulated from its schematic with estimated wire loads.
  No other layout is drawn yet.
* A conversion takes 1.2 to 2.1 CPU-minutes to simulate on the machine of the CI run above,
  against the 2 minutes that the plan allows, and its share of the third release's conversion has
  not been measured there. This is listed in ``signoff/pending`` and does not touch the macro
  itself.
