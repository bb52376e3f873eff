Design failures
===============

Each entry gives what failed, why, and what was changed. Figures come from schematic runs at the
typical corner unless an entry says otherwise.

Comparator followed its previous decision
-----------------------------------------

The first comparator drove its NAND set-reset latch straight from the StrongARM outputs. The latch
loads one output with a stacked NMOS whose source is grounded and the other with one whose source
floats, depending on the stored state, so the output holding the old decision carried more
capacitance. With 2 mV on the second input pair the comparator repeated its previous decision.
The outputs now drive two equal inverters, and the inverters drive a NOR latch, so the load seen by
the StrongARM no longer depends on the stored bit.

Comparator stayed at its balance point in simulation
----------------------------------------------------

With steps of 10 ns or more, ngspice held the StrongARM at its metastable point for the whole of
phase 1 and drew 31 uA there. The latch regenerates in about 0.1 ns, and an implicit integration
step far longer than that damps the growth. This is a simulation artefact, not a circuit fault.
The comparator bench forces 0.2 ns steps for 20 ns after each strobe with a guide source, and the
converter benches rely on the steps that the phase generator's edges force at the strobe.

Idle cycles excited the sensor
------------------------------

The excitation driver first had its select input tied high, so EXC toggled in every idle cycle and
put the whole sensor charge (10.8 pC at 6 pF) on the first integrator in phase 2. The virtual
ground fell to -0.48 V, which forward-biases the switch junctions, and the reference charge was
wasted. The logic now has an EXC_EN output, armed on the rising clock edge so that EXC first
rises in phase 1 with the sense node grounded.

Logic clocked twice per clock edge
----------------------------------

The ADC bridge in front of the logic had two thresholds, 30 % and 70 % of DVDD. Between them it
reads X, and Verilog counts 0 to X and X to 1 as two rising edges, so the logic advanced two
packets per clock cycle and finished a conversion after 40 cycles. The bridge now has one
threshold at half of DVDD.

Excitation and plates pulled the virtual ground apart
-----------------------------------------------------

EXC and the bank's bottom plates switched on one phase edge with fast drivers. EXC, driving the
sensor, fell first, so the sense node and the virtual ground dipped by up to 0.3 V before the
plates caught up, and below about -0.3 V the NMOS switch junctions conduct and take charge from the
integrating node. Raising the plates 0.1 us ahead of EXC instead sent the node 0.5 V positive, and
the first amplifier, which sinks hard through its Miller capacitor but sources only 150 nA, then
took 20 us and more to return the charge. Now every plate edge has the same time constant: the
unit driver is a weak inverter (PMOS 0.42/3.5, NMOS 0.42/14, about 0.2 us on a unit), the baseline
takes 7 drivers in parallel and EXC 16, so the sense node sees little more than the net packet.

HVT PMOS leaked microamps at the slow corner
--------------------------------------------

At the ss corner the kit's model of a 0.42 um wide pfet_01v8_hvt leaks 3.5 to 6.6 uA with L of
0.4 to 0.45 um and 70 nA at 0.5 um, against 2 pA at 0.35 um and from 0.55 um up. The phase
generator drew 0.49 uA of static current at ss_cold. Every HVT PMOS of that width now has L = 0.6 um.

Sensor model stopped the transient
----------------------------------

The bench sensor first took its drift as a behavioural capacitance in TEMPER, which ngspice turns
into a controlled source, and the transient stopped with "timestep too small" at 22 ps. The sensor
now uses a plain capacitor with its first-order temperature coefficient.

Logic stayed unknown when PD fell before the first clock edge
-------------------------------------------------------------

PD starts high at time 0, which Icarus does not see as a rising edge, so the logic was reset only
at its first falling clock edge. A bench that released PD before that edge left every register
unknown. The benches hold PD high across at least one falling clock edge, as a system does at
power-up.

A conversion deck ran twice
---------------------------

ngspice in batch mode runs the analysis once for the deck's own .meas lines and again for the run
command of its control block. The logic in d_cosim cannot restart, so the second run converted
nothing and doubled the time. Decks with a control block now measure in that block only.

Wider PMOS units carried no more current
----------------------------------------

The first try at doubling the amplifier's output source widened its ten L = 8 um mirror units from
W = 1 to W = 2 um. The supply current did not move. In the kit's models a W = 2 um pfet_01v8 at
L = 8 um carries the same subthreshold current as a W = 1 um one (4.8 nA against 4.8 nA at
Vsg = 0.9 V), so the ratio of a mirror is only what its unit count says. The output now has 20
units of W = 1 um.

Comparator offset from its own kickback
---------------------------------------

When the strobe tail switch closes, the gates of both input pairs are pulled down through their
gate-source capacitance. The positive inputs sit on v1 and v2, which present about 0.5 pF at that
instant, while the negative inputs sat on VMID with its 10 pF and buffer. The strobe moved v1 by
-13 mV and v2 by -19 mV against VMID, a dynamic offset of about 25 mV that made the coarse search
pick k = 6 at 6 pF (x = 7.27 units). The comparator now reads VMID through two copies, sampled
in phase 2 and released with S2 before the strobe, each on 0.5 pF, so the kick is common to both
inputs of a pair. The 6.0 pF error went from +16.4 fF to -6.6 fF.

Symbol pin order reordered the bank's ports
-------------------------------------------

Once a symbol sat beside the capacitor bank's schematic, xschem took the subcircuit's port order
from the symbol's pin placement and netlisted VSSA first and TOP last. The hand-written front end
then joined the sense node to VSSA. The symbol now places TOP on the right, and a test checks the
port order of every netlisted leaf cell.

Netlister exit code from a schematic comment
--------------------------------------------

xschem exits with 10 when a text in a schematic holds a semicolon, though it still writes the
netlist, so make stopped. The schematics' texts use commas instead.

Nonlinearity
------------

The nonlinearity row (6.0 pF against the line through 4.5 and 7.5 pF, at most 1 fF) is not met.
The ideal loop with the same logic reaches 0.2 fF at these three points, so what remains is
analog. These are the recorded attempts, each a convert run at tt on the schematic:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - nonlinearity_ff
   * - 1
     - EXC and plates on one edge, fast drivers
     - 32.3
   * - 2
     - plates rise 0.1 us before EXC falls
     - 15.8
   * - 3
     - every plate edge with one time constant, one driver per 0.45 pF
     - 7.8
   * - 4
     - strobe after S2 opens
     - 16.4
   * - 5
     - smaller comparator input pairs
     - 15.2
   * - 6
     - comparator reads sampled copies of VMID
     - 8.0

The first integrator swings 0.57 V about VMID in the fine step against 0.35 V, and the
first amplifier's class-A output sources only 150 nA, so positive packets slew for up to 15 us. The
next lever is a class-AB output stage in the first amplifier.

Outer thresholds picked up the comparator's reset kick
------------------------------------------------------

The first four-level quantizer sampled the outer comparators' copies of VMID in phase 1 and moved
them with a plate in phase 2, because phase 1 of the fine step holds no reset. The copies opened
before the strobe fell, so each comparator's reset kick stayed on its floating copies, about
+40 mV on 0.2 pF, and both outer thresholds moved up together. Sampling later in phase 2 would
catch the kick that the second integrator's Cs2 gives VMID at the start of phase 2. Every copy is
now sampled in phase 2 and released with S2, and a strobe driver moves the threshold plates with
the phase generator's strobe and strobes the comparators about 10 ns later.

Copies of VMID kicked less than the integrator outputs
------------------------------------------------------

With 0.2 pF copies, a converter transient at tt showed v1 falling 32 mV at the strobe and its
copy 19 mV, and v2 46 mV against 28 mV. Three comparators kick v1 and v2 together, and each copy
faces one. The difference moved every threshold by about 80 mV on 2 v1 + 3 v2, and the coarse
step at 4.5 pF landed a band low. Each copy is now 0.12 pF, and both differences stay within 2 mV.
The first quantizer bench drove v1 and v2 from sources through 100 kOhm and 0.5 pF, which hid
this, so the bench now holds both outputs with the real integrators and their bias.

Quantizer bench on the real integrators
---------------------------------------

A version of the quantizer bench held v1 and v2 with the real integrators and their bias, and swept
v1 with a current into the first virtual ground. Releasing the resets left v2 29 mV above VMID
and v1 25 mV, and the weighted sum of a v1 far below VMID and a v2 above it is no longer
2 v1 + 3 v2 in the comparator, so the middle comparator read 1 at -69 mV. The bench now drives
v1 and v2 from sources through 100 kOhm and 0.36 pF, with v2 at VMID, and reads the three
thresholds in 116 strobes. Its middle offset is only as good as that model of the two outputs.

Comparator latch decided within one time step
---------------------------------------------

In the quantizer bench with 1 MHz strobes the middle comparator read 1 with its input 128 mV
below the threshold. The latch regenerates in about 0.1 ns, and ngspice stepped 1.6 ns across the
whole decision, so Newton's iteration could land on either stable state. A sharper strobe alone
did not help. Each latch output now carries 100 fF of MIM, which slows the regeneration to about
1 ns, so the solver follows it. The comparators then decide every case of the bench correctly.

Integrator loop could not be probed inside the cell
---------------------------------------------------

``cdc_int1`` and ``cdc_int2`` tied the amplifier output straight to the series switch, so the
stability bench rebuilt each integrator from cells and biased it from ideal sources instead of
testing the cells that the converter uses. Both cells now bring out ``AMP`` and ``SWIN``, which
``cdc_core`` joins, and the bench breaks each loop between them with the real bias and loads.

Power-down bench voided at two crossed corners
----------------------------------------------

At sf with 1.62 V and 0 C, and at ss with 1.62 V, 0 C and low passives, ngspice rejected a step
about 50 us into the power-down bench after the logic's co-simulation had already passed it, and
the shim's "time reversal" error voids a deck that signoff runs. PD holds the logic in reset for
the whole bench, so the bench now drives the core's logic inputs at their reset levels and leaves
the co-simulation out.

Ideal loop misses the INL budget at ss_cold
-------------------------------------------

With the four-level estimate fitted by least squares at the typical unit, the ideal loop's INL
over 4 to 8 pF is 0.533 fF at the cap-high unit, against the 0.46 fF that the plan budgets.
Before rounding it is 0.19 fF. Rounding of the two end-point codes and of the worst code adds up
to one code step, 0.474 fF at cap high. No fix is made yet. The INL row itself allows 1 fF.

Bank drawing failed Magic's MIM spacing
---------------------------------------

Each bottom-plate stub first ended 0.8 um from the next column's plate, 1.0 um from that MIM,
and Magic reported 240 capm.11 errors, which ask 1.34 um between a MIM and unrelated met3. The
tracks now sit on a 1.1 um pitch from 0.8 um beside the plate, with a 4.6 um stub, which leaves
1.4 um to the next plate.

Bank rows refused without a supply
----------------------------------

The bank's own AC deck never used ``{vdd}``, which every corner sets, and signoff refused both
rows. Each row now gives its reason: the bank has no supply.

Bank cell named after its path
------------------------------

Magic's ``save build/layout/cdc_capbank.mag`` renamed the cell to the whole path, so the GDS
held a cell of the wrong name. The script now changes into ``build/layout`` before it saves the
cell and writes the GDS.

Faster solver settings gave wrong decisions
-------------------------------------------

A conversion took about 8 CPU-minutes at tt with ngspice's defaults. The logic's bridges make
ngspice cut the truncation tolerance to 1, and most of the time goes into the 150 ns after each
clock edge, where the phases, the strobe, the latches and the plates switch. These settings were
tried on the first 0.45 to 2 ms of a conversion, and each run's decisions were checked against the
voltages that the comparators saw.

.. list-table::
   :header-rows: 1

   * - Settings
     - CPU time
     - Result
   * - KLU, device bypass, steps up to 5 us
     - 0.48 of the defaults
     - same code at 6.0 pF as the defaults (7427, first release), adopted
   * - as above, truncation tolerance 7 for the bridges
     - 0.51 of the adopted
     - code 13391 against 7427 (first release)
   * - as above, tolerance 3 and charge tolerance 1e-13
     - 0.53 of the adopted
     - right for 14 packets at 6.0 pF, then a band of 8 at 4.5 pF
   * - as above, tolerance 3 and relative tolerance 2e-3
     - 0.55 of the adopted
     - all three comparators read 1 with v1 135 mV below VMID
   * - slower strobe edge, tolerance 3 or 7
     - 0.42 to 0.46 of the adopted
     - 12 and 13 decisions wrong by more than 40 mV in 39 cycles
   * - source and drain resistances left out
     - 0.93 of the adopted
     - not adopted, 7 % is not worth a less faithful schematic

Every wrong decision came from a step that crossed the latch's regeneration whole. Only the first
row keeps the truncation tolerance at 1, and it is the setting that the benches use. One
conversion therefore still takes more than the 2 CPU-minutes planned, and the time is listed as
open.

Looser tolerances still flip the latched comparators
----------------------------------------------------

The settings of the table above were tried again on the second release's circuit, with 100 fF on
each latch output, over the first 0.5 to 1.25 ms of a conversion at 6.0 pF and tt. Each run's
middle-comparator decisions were checked against 2 v1 + 3 v2 just before its strobe, and the
counts of time points and Newton iterations were compared, because other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Settings, on top of KLU, bypass and 5 us steps
     - Iterations against the adopted
     - Result
   * - truncation tolerance 7 for the bridges
     - 0.50
     - the latch resolved the second coarse packet right, then rang between time points about
       30 mV apart and settled on the other state about 100 ns later, so the search took D = 12 with v1
       135 mV below VMID
   * - tolerance 7, ringing damped (``xmu`` 0.3)
     - 0.58
     - the same wrong decision
   * - Gear integration, tolerance 7
     - 0.72
     - a 132 ns step after the strobe crossed the phase generator's next events, and the latch
       flipped to the wrong state at the strobe at 1.025 ms
   * - Gear integration, tolerance 3
     - 0.93
     - one lower-comparator decision of the first 21 differs (at 0.45 ms)
   * - Gear integration, tolerance 1
     - 1.31
     - same decisions, slower
   * - ``itl4`` 6 or 30
     - 1.00
     - identical counts, so none of the 28 % rejected time points is a Newton failure
   * - absolute current tolerance 1e-10 and voltage tolerance 10 uV
     - 0.93
     - same decisions over 0.5 ms
   * - 10 ns edges on the logic's output bridges
     - 0.99
     - same decisions over 0.5 ms

A time point costs about four Newton iterations over the core's 397 transistors, and about 340 of
the 420 time points of each clock cycle fall in the 200 ns after its two edges, where the phase
generator, the logic's outputs, the strobe and the three latches switch one after another. No
setting that keeps every decision right saves more than about 7 %, so the adopted settings stay.
The 7.69 pF reading was moved into the wake-up bench, whose reference conversion starts from the
same settled state, which saves one conversion at each corner.

Threshold search refused a comparator with memory
-------------------------------------------------

In the first CI run with the model's thresholds taken from the quantizer bench's search, the model
run at ff_hot with seed 1 stopped with no lower threshold. Once the search's steps reached 1 mV,
the lower comparator read y = -106.343 mV as 0 after one decision and as 1 after another, because
the residue of its last decision moves it by a fraction of a millivolt. The bracket came out
0.4 uV below zero, and the search counted only a positive bracket. A 1 that lies below a 0 by less
than one 1 mV step now counts, at the midpoint, and a test drives the search with a comparator
that leans 0.5 mV towards its last decision. The same deck then gave -106.34 mV.

Upper threshold plate settled after the strobe at sf and cold
--------------------------------------------------------------

With the resized quantizer's 3.8 um threshold plates, ``make crossed`` found the upper plate
reaching 95 % of VDDA 0.97 ns before the comparators' strobe at ss with 1.98 V and 0 C, and 0.02 ns
after it at sf with 1.62 V and 0 C, against the 1 ns that the phases bench asks. The strobe
driver's plate inverters were still sized for the 1.4 um plates. The NMOS that drops the lower
plate is now 1 um wide and the PMOS that raises the upper plate 1.26 um, and the phases bench
then gave 1.98 to 2.86 ns at tt, ss_cold, ff_hot and four crossed corners, with every other phase
row met.

Truncation tolerance against the coarse search
-----------------------------------------------

The truncation tolerance that ngspice uses once the logic's bridges are in the circuit was swept
again on the third release's circuit, over whole conversions at 6.0 pF and tt. The six runs shared
the machine, so their CPU times compare with each other only.

.. list-table::
   :header-rows: 1

   * - Tolerance
     - CPU time
     - Time points
     - Code
   * - 1 (adopted)
     - 493 s
     - 50 631
     - 6797
   * - 2
     - 413 s
     - 36 362
     - 6797
   * - 3
     - 360 s
     - 29 946
     - 6797
   * - 4
     - 334 s
     - 25 313
     - 6798
   * - 5
     - 293 s
     - 22 396
     - 7194
   * - 7
     - 256 s
     - 18 838
     - 7194

From a tolerance of 5 the second coarse decision reads 010. At that edge the phase generator's
events came about 20 ns earlier than in the run at a tolerance of 3, and the comparators decided
while v1 was still moving. The coarse search then went astray and v1 ran down
to 0.14 V. At 4 one fine decision differs and the code moves by one. A tolerance of 3 saves about a
quarter and keeps the code, one step short of a wrong one, which is too little margin to take for
every corner and seed. The benches keep a tolerance of 1.

Start-up bench passed a bias that never started
-----------------------------------------------

With the start-up kick transistor's drain on the wrong gate line, the bias stayed in its
zero-current state and the start-up bench still printed 0.2 us, because it measured settling
against the run's own final current of 1.4 pA. The bench now counts a final bias current below
10 nA as never settled, and prints that current for a row of its own (15 to 50 nA). The slip is
kept as a planted fault (``bias_kick_on_nb``), which the start-up row now catches with 90 us.

Model agreement missed at ff_hot
--------------------------------

The model first took OTA1's offset from an open-loop run of the amplifier and left out the charge
that S1 and S2 leave on the sense node. At ff_hot it then read 1.14 fF away from the transistor
conversion at 6.0 pF. The open-loop offset is 0.065 mV off the offset in the loop, which is worth
about 0.6 fF at the sense node. The model bench now runs the front end, both integrators, the bias
and the phases for seven packets with no net charge, and takes OTA1's offset in the loop and the
switches' charge a packet from that run (``model_packet.sp``). ff_hot then agrees within 0.76 fF.

Model packet run saturated at ff_hot
------------------------------------

The packet run first held a fixed 6.15 pF sensor against the baseline and seven units, which
cancels only with the typical unit. At ff_hot each packet moved v1 by about 160 mV. The run's
sensor is now its own baseline plus seven of its own units.

Model threshold windows too narrow
----------------------------------

The model's threshold deck first searched each threshold in its own window. At ss_cold the middle
threshold sat only 11 mV inside its window, less than three sigmas of mismatch. One ramp from
-270 to +200 mV at 10 mV a strobe now reads all three thresholds at every corner and seed seen.

Logic power over its budget
---------------------------

The routed logic drew 0.476 uW at tt against the 0.3 uW that the plan gives it. The estimate's
multiply and sums took the running CoI sum, which changes in every fine packet, so its adders
switched every cycle. The estimate's operands are now held at zero until the last decision, which
brought the logic to 0.313 uW. The rest was the flip-flops and the clock tree (0.18 uW) and the
sums and the unit rotation.

The fine sums now add only the levels (0 to 3) and rebuild the full sum from them and the coarse
band at the last decision, the coarse step is taken from the packet count, and SEL is decoded
from the packet's units and the rotation start instead of 16 flip-flops, so the rotation switches
once a cycle. The flip-flops fell from 91 to 65. The flow now builds the clock tree from clkbuf_4
without dummy loads and buffers the ports with buf_1. The routed logic draws 0.188 uW at tt, with
490.2 ns of setup and 0.25 ns of hold slack (``signoff sim`` of ``flow`` at tt). An Icarus test
compares every output with the previous logic's, cycle by cycle, and 60 000 conversions with
three seeds showed no difference. Because SEL is now decoded, it can glitch for a few ns after the
falling edge, while PHI2 is still low and every plate driver ignores it.

Power analysis took leakage from another corner
-----------------------------------------------

With the slow, fast and typical Liberty loaded in one OpenSTA session, the power report gave
367 nW of flip-flop leakage at typical, against 1.1 nW with the typical view alone. Power is now
read in a session of its own. The first estimate, with the default switching activity, gave
25 uW through the adder chains, so power now uses the activity of a gate-level conversion, and
only antenna diode pins, which have no activity, may go unannotated.

Synthesis slow and large
------------------------

The flow's default Kogge-Stone adders and its generic mapping pass took 133 s and gave 1914 cells.
Ripple-carry adders and Liberty mapping alone took 24 s and gave 1514 cells, which the 50 us
clock allows many times over.

Reset test saw EXC_EN unknown after power-up
--------------------------------------------

An asynchronous clear in RTL acts on PD's edge. With PD high from time zero, Icarus sees no edge,
so each register is cleared only on its own first clock edge. EXC_EN is registered on the rising
edge, so it stayed unknown after the first falling edge, which the usage notes had called enough.
The usage notes now ask for PD high over a whole clock period at power-up, and the reset test
watches that case after both edges and also drives PD high from unknown.

Middle comparator offset came partly from its bench
---------------------------------------------------

The quantizer bench reads the middle comparator's offset as -28.3 mV at tt. Converter windows at
the three locked corners, read 2 ns after the strobe rather than after the decision, show most of
it to come from the bench and from the copies' switches:

* the bench ran at ngspice's default truncation tolerance, which took 9 mV (-19.2 mV at a
  tolerance of 1, which the converter runs at because of the logic's bridges);
* its 100 kOhm sources pulled v1 back by about 4 mV within the 5 ns of the decision, which the
  converter's outputs do not;
* each copy's switch leaves about -3.5 mV on its 0.12 pF, which is -17 mV on 2 v1 + 3 v2;
* v1 and v2 present about 0.37 pF of gate and wiring, which does not follow the MIM corner as the
  copies do, so their kicks differed by about 10 % in opposite directions at ss_cold and ff_hot;
* the comparator's minimum-size latch devices set most of its mismatch, about 15 mV sigma on
  2 v1 + 3 v2, with one seed at -43.7 mV.

A quantizer with 2 pF of MIM on each of v1 and v2, 0.79 pF copies, 3.8 um threshold plates,
16 um and 24 um input pairs and 4/0.6 latch devices, read by a bench at a tolerance of 1 that finds
each threshold by successive approximation, met the middle offset at every locked corner (-4.75 to
+1.68 mV) and over five seeds (-14.1 to -1.1 mV, 4.95 mV sigma), with both gaps in range, and the
converter gave the same codes at tt within one code. It also cut the second integrator's phase
margin from 83.0 to 66.1 deg, the first amplifier's crossover at ss_cold to 55.9 kHz and the upper
plate's settling before the strobe at ss_cold to 1.40 ns. That quantizer is the one now in
use. Its convert, model, stability, phases and quantizer runs at tt, ss_cold and ff_hot, its
wake-up runs at ss_cold and ff_hot and its power-down run at ff_hot met every row (``signoff
sim``, one bench and corner at a time).
The codes at 4.5, 6.0 and 7.5 pF moved by at most one code at each corner, and the nonlinearity
at ss_cold fell from 0.48 to 0.24 fF. The model bench's own threshold deck, a ramp of 10 mV a
strobe, read the new thresholds up to 63 mV away from the search (-204.5 mV for the lower one at
tt, against -141.2 mV), so the model now takes its thresholds from the quantizer bench's search.
The outer comparators also answer to how y splits between v1 and v2: a millivolt of v2 moves the
lower threshold by about 8 mV, because the pair with the higher gate voltage takes more of the
tail current. That is not fixed.

Bias start-up timed without its loads
-------------------------------------

The start-up bench loaded IBIAS1 and IBIAS2 with one small PMOS diode each and read the bias
cell's own output current, so the row was met at 10.2 us worst. In the core each line drives the
mirror gates of a whole amplifier, 29 units of W=1 L=8, which the amplifier's M10 parks at VDDA in
power-down. IBIAS2 carries about 9 nA, and it alone had to pull those gates down after PD fell.
With the whole analog core on the bias (``signoff sim signoff/cdc.toml startup``), the second
amplifier's tail was the last to settle, at 45.7 us at tt, 68.7 us at ss_cold and 27.9 us at
ff_hot. The bias cell now pulls both lines down from its start-up node ``st`` (MKB1, MKB2 and
MKEN), so the diodes settle them from below, and the same runs give 22.5, 27.3 and 18.5 us.

Start-up bench with the clock running
-------------------------------------

The first version of the new start-up bench ran the phase generator from the 20 kHz clock, with
RST1 and RST2 high, as the core does between PD and START. VMID then missed its 5 mV band long
after both tails had settled. In steady state each rising clock edge kicks VMID by 5 to 6.5 mV
through the reset switches. Worse, each amplifier's output stays near VSSA through its first reset
phase, so the first phase 2 drags the integrator's virtual ground down by up to 0.4 V, and the reset
after it kicks VMID again. At ff_hot, where both tails were within 2 % by 38 us, VMID moved by
-54 mV at 50 us and by -27 mV at 75 us. Judged against its own last clock period, VMID settled
only 74.1, 72.9 and 90.9 us after PD fell at tt, ss_cold and ff_hot, whatever the bias did.
The bench now holds CLK high, so both integrators stay in reset with their outputs on VMID, which
is VMID's heaviest load. The integrators' own wake-up is left to the wakeup bench.

Reset windows opened outside their phase 1
------------------------------------------

The phase generator opens each integrator's reset window as R1 = RST1 AND PHI1 (R2 likewise). The
logic registered RST1 and RST2 on the falling CLK edge, but PHI1 stays high for 15 to 35 ns after
CLK falls, so on the edge that starts packet 79 both windows opened in the phase 1 of packet 78,
which is not meant to reset, and v1 lost about 7 % of its state at ss_cold just before the last
strobe. The phases bench held RST1 constant and RST2 low, and the model read the resets on the
rising edge, so no run saw it.

The phases bench now drives RST1 and RST2 as the logic's bridge does and prints
``reset_outside_ns``, the longest part of either window outside the phase 1 that is meant to
reset. With the requests moved 1 ns after CLK falls, as the old logic moved them (a copy of the
bench with ``rst_low=6u rst_high=35.031u rst_end=85.031u``, run by hand from the run folders of
``signoff sim signoff/cdc.toml phases``), it read 16.7 ns at ff_hot, 21.8 ns at tt and 29.8 ns at
ss_cold. The logic now registers RST1 and RST2 on the rising edge, while PHI1 is low, from the
packet that the falling edge set, and the bench reads 0 ns at all three corners. The windows in
phase 1 are the ones that the old logic opened.
A conversion set at tt with the new logic (``signoff sim signoff/cdc.toml convert --corner tt
--samples 0``) read 3303, 6798 and 10292 at 4.5, 6.0 and 7.5 pF, against 3304, 6798 and 10293
before, with -6.46 fF at 6.0 pF and a nonlinearity of 0.21 fF. The other corners were not run.

Model fit taken at the agreement point
--------------------------------------

The model's switch charge and OTA1's in-loop offset came from one packet run with seven units,
whose sensor of about 6.15 pF sat next to the 6.0 pF point where ``model_agreement`` compares the
model with the transistors. The packet deck was first moved to two runs, with 3 and 11 units
(about 4.4 and 7.9 pF), and the model took the mean of their charges and offsets. That is the same
as one fit at the midpoint, about 6.15 pF, so the agreement was still built in, and at ss_cold the
mean gave the model's charge a slope of the wrong sign against the node's capacitance (+1.3 fC a
packet off at 4.9 pF and -1.9 fC at 8.9 pF, in hand runs with a converged step). The bench now fits
the line ``Qsw + Cp vos`` through the two runs' residues, so the model meets both runs and 6.0 pF
lies between them.

Packet deck with the conversion's time step
-------------------------------------------

The packet deck ran with the conversion decks' 5 us maximum step and device bypass. Its virtual
ground at the end of phase 2 wandered by up to 0.6 mV from packet to packet at ss_cold, and at tt
the residue moved by 0.5 fC a packet against a 0.2 us step. With the two-run line above, the
5 us deck gave an in-loop offset of -0.21 mV at tt where the virtual ground reads -0.56 to
-0.60 mV. The deck now runs with steps of at most 0.2 us and no bypass. At tt, 0.2 and 0.1 us steps
give residues within 0.02 fC of each other and a slope of -0.602 and -0.609 mV, which matches the
virtual ground (hand runs of the deck that ``signoff sim signoff/cdc.toml model --corner tt``
wrote). Each packet run then takes under 2 CPU-minutes.

A 10 pF excitation lead left the virtual ground unsettled
---------------------------------------------------------

Until now only 1 pF on each sensor lead had been simulated. The first conversion with 10 pF on
both leads (``signoff sim corners/leads.toml leads_10p --corner tt --samples 0``, 2026-12-20, on
the circuit of commit ``c041c04`` with the lead parameters added) read codes 3297, 6792 and 10307
at 4.5, 6.0 and 7.5 pF, errors of -8.75, -9.04 and -0.74 fF, and missed the nonlinearity row with
4.29 fF against 1 fF. The 6.0 pF reading met the function row. v1 swung 0.325 V, v2 0.096 V, and
the power rose to 3.25 uW.

Single 6.0 and 7.5 pF conversions at tt with 10 pF on one lead at a time, run by hand from the
same deck with the sense node, EXC and the phases saved, separate the two paths:

* 10 pF on SNS alone moved the 6.0 pF reading by -3.0 fF (-9.46 fF against -6.5 fF with 1 pF) and
  the 7.5 pF reading by about the same. The sense node ends phase 2 at -0.60 mV, OTA1's offset,
  against 0 V at the end of phase 1, and 9 pF x -0.60 mV / 1.8 V is -3.0 fF. This is an offset that
  does not depend on the sensor, so it costs no linearity.
* 10 pF on EXC alone moved the 7.5 pF reading to +8.27 fF, about 15 fF away from its 1 pF value,
  and swung v1 0.427 V. EXC is driven by 16 plate drivers sized for a 6 pF sensor with a 1 pF lead,
  so with 17.7 pF on it EXC fell half-way 325 ns after PHI2 instead of about 150 ns, and reached
  10 % only after 580 ns. The bank's plates, which rise on PHI2, reached the sense node first, and it
  rose by up to 0.43 V. In the packets of 9 units, where EXC's charge outweighs the plates', the
  sense node then dipped to -0.10 V, and OTA1, which sources only about 150 nA, had not returned it
  at the end of phase 2 (+2.5 mV, against -0.6 mV in the other packets). That charge is lost in
  some packets and not in others, so the error depends on the sensor and on the packet sequence.

The full cases, run later with ``scripts/leads.py`` (``doc/leads.rst``), agree. With 10 pF on EXC
alone the nonlinearity was 6.01 fF and v1 swung 0.427 V, both missing their rows, with -4.74 fF at
6.0 pF. With 10 pF on SNS alone the three codes lay on one line (nonlinearity 0 fF) and the 6.0 pF
reading was -9.46 fF. With 5 pF on both leads every row was met (0.215 fF, -7.75 fF, 0.271 V).

The EXC path is the imbalance of the phase-2 edges that was met before ("Excitation and plates
pulled the virtual ground apart"): matching the edges' time constants holds only for the load that
the excitation driver was sized for. The fix is in the circuit, so it is not made here. Either the
excitation driver gets enough strength for the largest lead that the datasheet allows, with its
falling edge still after the plates' rise, or the datasheet limits the EXC lead to what the
present driver settles. The SNS path stays: it is an offset of -0.33 fF per pF of lead at tt, which
the calibration with the sensor removes.

First integrator swing at ff_lv_hot came from the plates' early rise
--------------------------------------------------------------------

A conversion at ff_lv_hot (``signoff sim corners/crossed.toml convert --corner ff_lv_hot --samples
0``, 2026-12-20, same circuit) read codes 4678, 8633 and 12587, errors of -7.80, -8.23 and -9.03 fF,
nonlinearity 0.19 fF and 2.91 uW, and swung v1 0.460 V against the 0.35 V row (v2 0.083 V). The
swing belongs to the 7.5 pF conversion (0.316 V at 6.0 pF, 0.136 V at 4.5 pF).

A rerun of the 7.5 pF deck with the phases, EXC, SNS, the unit selects and the comparator outputs
saved rules out the coarse step (band 12, as the bank's unit gives), the quantizer (every packet
takes k - 1 to k + 2 units, the decisions follow v1 and v2) and a settling tail (v1 ends every fine
packet within 0.10 V of VMID). The first fine packet reaches -0.357 V, also 7 mV past the row, but
the peak of 0.460 V comes in the first 300 ns of phase 2 of the packets with 14 units. The plates of
the units and the baseline rise on PHI2, and the sense node passes 50 mV only 15 ns later, while EXC
falls half-way 228 ns after PHI2. Up to 21 units of charge reach the sense node with nothing to
cancel them, it rises to 0.51 V, and OTA1 lets v1 follow to 0.46 V before EXC takes the charge back.
At tt (7.5 pF, 12 units, in the hand run with 10 pF on SNS, which dilutes the excursion by about a
third) the sense node passed 50 mV only 197 ns after PHI2, EXC fell half-way after 152 ns, and the
node rose by 0.07 V.

The plate driver's pull-up is a PMOS from VREF whose gate is pulled to 0 V, so it is driven by 1.8 V
at every corner, while its pull-down is an NMOS whose gate is driven by VDDA. At 1.62 V and 70 C the
falling edges (EXC's in phase 2) lose drive and the rising ones do not, and at ff the plates' rise
is faster still, so the edges match at 1.8 V and typical process only. This is the likely reason,
read from the edge times above. The other crossed corners' conversions have not been run yet. The
proposed fix is to drive the driver's output pair from one level at every supply, for example the
gate inverter of each plate driver supplied from VREF, so that both edges scale together. That
changes ``cdc_plate_driver``, which every plate and EXC share. The pull-down limiter's gate was
later moved to VREF for this, and the driver's NAND for the power-down current (below). The row should hold this excursion, because the same edge imbalance with a larger EXC
lead becomes a reading error (the section above), so v1_swing is the early warning of that path.

Clock edges skipped at a truncation tolerance above 1
------------------------------------------------------

At a tolerance of 3, a conversion at tt lost the end of the clock's rising edge as a breakpoint at
175, 275 and 425 us, and one 23 ns step carried the clock, the phase generator, the threshold plates,
the strobe and PHI1 across their edges at once. The comparators then latched on that single step.
A PWL source with ``r=`` lost corners too, while every corner listed in a plain PWL source was hit
at tolerances of 1 to 12.
The decks stay at a tolerance of 1, where no corner was lost, so the PULSE clock stays
(``doc/solver_settings.rst``).

Tolerance of 7 moved the codes by a drift, not by flips
-------------------------------------------------------

With every clock corner listed, ngspice's own tolerance of 7 took 0.49 of the third release's CPU
time side by side and kept every decision of the first 700 us, but moved 14 of the 24 codes of the
convert bench, one by two steps, and would have put ``model_agreement`` at ss_cold at 1.44 fF. The
cause is a drift of the second integrator of about 0.6 mV a packet while OTA2 settles. Runs at a
relative tolerance of 1e-4 stand within one step of the adopted decks and up to three steps from the
tolerance of 7, so the decks keep the tolerance of 1 (``doc/solver_settings.rst``).

Model packet deck at 1 us steps moved the fit
---------------------------------------------

Steps of up to 1 us, a PWL clock and two measured packets in place of five halved the CPU of each
packet run and kept the 6.0 pF model code. At ss_cold, though, OTA1's offset in the loop moved by
-77 uV and the switches' charge by +1.6 fC, which took ``inl`` from 0.429 to 0.560 fF (plain) and
from 0.637 to 0.429 fF (seed 2). With three packets at tt the residues moved by only 0.01 to 0.02 fC,
but at 0.2 us steps the charge a packet already wanders by 0.06 fC from packet to packet, and the
model's ``inl`` moves by 0.035 fF for every 0.01 fC. The deck keeps its 0.2 us steps and five packets.

Transistor drain currents did not add up to the supply
------------------------------------------------------

The first split of the converting current summed the mean drain current (``@m...[id]``) of every
transistor whose drain or source sits on a supply. At tt and 6.0 pF these summed to 1044 nA on
VDDA against the 866 nA that the supply gave. A comparator alone, strobed at 20 kHz, showed the
same: its supply transistors' drain currents summed to 84.5 nA against 12.2 nA from its supply. The
drain current that ngspice reports for a switching device is not the current that its supply
terminal carries, so it cannot be summed for the dynamic blocks. The split now puts a zero-volt
source in each leaf instance's supply line, in copies of the hand-written levels written beside the
deck, and its rows add up to the supply's current within 0.1 nA. The 6.0 pF code at tt is the same
with and without these sources (6798).

Bias core at a quarter of its current settled too slowly
--------------------------------------------------------

To bring the bias block near its 80 nA budget, the beta multiplier first ran at 4.7 nA (each core
resistor twice its half-current length), with IB1 and IB2 restored by m=4 copies of the old mirror
units. IB1 and IB2 stayed within 1.6 % of their old values and the bias bench met every figure, but
the start-up bench (commit c707da6) read 44.9, 53.4 and 35.1 us at tt, ss_cold and ff_hot. The
start-up kick overshoots the core to about 1.9 uA, and at 4.7 nA the core then recovers with a
time constant of about 8 us through the gate load on ``nb`` (now 48 um2 of MO1 alone), so the
replica and VMID stayed more than 5 mV high until 63 us at ss_cold. A wider output stage (12 % more
quiescent current) only moved that to 51.2 us. The core now runs at 6.2 nA, a third of its old
current, where the start-up bench reads 34.4, 42.0 and 26.6 us.

Shrinking MPT1 and MPT2 to W=1 L=4 to unload ``pb`` did not help either. At the same W/L as MPB
they no longer copy its current in weak inversion, and the start-up bench at ss_cold settled VMID
at 0.99 V. Every mirror in the cell keeps its unit geometry.

Two output-stage lengths were tried on the bias bench and dropped: MPO and MPR at L=1 needed 15 %
more quiescent current than at L=0.5 for the same kick settling, and MNO and MNR at L=0.5 4 % more
than at L=1. At L=0.35, MPO needed 6 % less than at L=0.5. MNO and MNR at L=2 needed about 10 %
less than at L=1, but longer ones failed at ss_cold: at L=3 VMID took 27.6 us to recover from the
downward kick, and at L=4 neither kick settled within the bench's 30 us window. The cell keeps L=2.

Plate drivers' supply current fell short of the planned cut
-----------------------------------------------------------

The drivers' gate charge was estimated at about 75 nA of VDDA at tt, and a 60 nA cut was sought. Each
driver's NAND charged the gates of its output pair (PMOS 0.42/3.5 and NMOS 0.42/14, about 7.4 um2)
once a cycle. In a hand run of the 6.0 pF conversion deck cut to 700 us, with a 0 V source in
series with each NAND's supply (tt, commit ``ff73c0c``), the NANDs of all 39 drivers drew 51.9 nA
over 450 to 700 us, out of 866.1 nA from VDDA, so no change to the driver can cut more than about
52 nA there. The output pair is now split into a short switch beside the plate and a long limiter
with a fixed gate. The same run on the split driver (commit ``3c28f70``) drew 6.3 nA in the NANDs,
820.3 nA from VDDA (45.8 nA less) and 485.8 nA from VREF (22.7 nA less). In power that is
0.12 uW, the same as a 68 nA cut of VDDA alone.

Eighteen excitation drivers missed with 10 pF leads at ss_cold
--------------------------------------------------------------

EXC first took 18 drivers in place of 16, with the pull-down limiter's gate on VDDA. With 10 pF
on each lead (``leads_10p``, commit ``486a330``) the nonlinearity fell from 3.43 to 1.72 fF at tt,
still over 1 fF, and reached 17.85 fF at ss_cold, where the 7.5 pF reading was 36.4 fF high. At
1.62 V the pull-down's gate had 0.18 V less drive than the pull-up's, which is driven from VREF,
so EXC fell late against the plates at exactly the corner where OTA1 is slowest. The limiter's
gate is now held at VREF, so both edges are driven from 1.8 V at every corner, and EXC takes 20
drivers.

OTAs at half current left the first integrator unsettled
--------------------------------------------------------

The OTA's tail was cut from 7 to 3 units and its output source from 20 to 10, which took both
amplifiers from 541 to 280 nA at tt. With Cc raised to 0.66 pF and Rz to 6 x 800 um (commit 5253bf1),
every margin stayed above 66 deg at tt, ss_cold and ff_hot (stability bench), but OTA1's loop crossed
over at 32 kHz at tt and its virtual ground was still moving at the end of phase 2. The packet runs
of the model bench then fitted an in-loop offset of -0.87 mV against -0.33 to -0.39 mV read at the
virtual ground, the model stood 1.29 fF from the transistor conversion, and the convert bench read a
nonlinearity of 2.79 fF (both at tt).

OTA2's margin, held down by its mirror pole at 7 nA a side, kept Cc from coming down. The mirror
stack was halved in length (4 x L=10), Cs2 and Cint2 were halved to 1 and 3 pF, and Cc was cut to
0.46 pF with Rz at 6 x 700 um (commit 23b3a96). OTA1's crossover rose to 40 kHz at tt, and the margins
read 63.5 deg or more at tt and ss_cold and 61.0 deg at ff_hot. The convert bench then met the
error, nonlinearity and swing rows at ff_hot, but read a nonlinearity of 1.72 fF at tt and 2.89 fF at ss_cold, and v2 swung 0.41 V at
4.5 pF at tt. At ss_cold the model missed agreement by 30.4 fF, because the 11-unit packet run left
the virtual ground at +1.49 mV. There the plate edges pull the virtual ground to -28 mV, OTA1's
140 nA source slews the output at about 14 mV/us for 7 us, and the overshoot that follows has not
decayed by the end of phase 2. In packet runs by hand at ss_cold, sources of 12
and 14 units still left +1.45 and +1.72 mV there, so the cut needs a faster recovery per
nanoampere, such as a class-AB output, rather than resizing.

Amplifiers scaled to two thirds moved the transistor reading at ss_cold
-----------------------------------------------------------------------

With the bias and plate drivers of this release, the amplifier's reference diode was widened from 2
to 3 units, which scales every current of both amplifiers to two thirds (OTA1 from 405 to about
270 nA, OTA2 from 136 to about 90 nA at tt) and keeps their mirror ratios. The margins stayed at
66.9 deg and more for the first integrator and fell to 58.9 deg for the second (stability bench at
tt, ss_cold and ff_hot). At ss_cold, though, the model bench's transistor conversion read 5267 at
6.0 pF against the model's 5259, so ``model_agreement`` read 3.86 fF against its 1 fF limit: the
transistor reading moved by about +5 fF, while the model, fitted from packet runs, moved by 1.4 fF.
As in the half-current attempts above, the first integrator does not settle after the phase 2
plate edges at the lower current. The amplifiers keep their currents, and the 2 uW stretch row
stays missed until OTA1 recovers faster per nanoampere (a class-AB output stage, for example).

Ten-picofarad leads at ff_hot took a wrong coarse band
------------------------------------------------------

With the bias, VMID buffer and plate drivers of this release together, the ``leads`` bench at
ff_hot converted 6.0 pF with 10 pF on each lead into coarse band 12 against 8, so the reading was
999 fF off and the nonlinearity 1011 fF (clean-clone CI run of commit ad72191). The 4.5 and 7.5 pF
conversions and the other corners were right. The same 6.0 pF deck, run to 470 us, landed in band
8 without the supply split's zero-volt sources and in band 8 with the bias of commit ff73c0c, but in
band 12 again with the VMID buffer's output stage 1.5 times wider.

The waveforms of that deck show the cause. The strobe rises at 325.05 us with v1 0.35 V below VMID,
and every comparator decides 0. The strobe then stays high through phase 1, while the coarse
step's reset takes v1 and v2 back to VMID, across the held copies (REFM1 0.623 V, REFM2 0.607 V).
About 12 us later, at 337 us, the middle comparator's StrongARM outputs swapped sides with the
strobe still high, its set-reset latch followed, and the logic read 1 from all three comparators
at the falling edge at 350 us, where the runs that landed in band 8 kept 0. A regenerated
StrongARM with its strobe high is therefore not a safe store for the decision while its inputs
cross over, at least at ff_hot and 70 C, and whether it flips within the phase depends on small
differences of the solution. The decision must be held from the strobe to the logic's sampling
edge by a stage that ignores the inputs (for example, the strobe falling once the latch has
regenerated, so that the set-reset latch holds alone), or the logic must sample it before the reset
moves the inputs. Both ``leads`` rows were pending until the plate drivers' NAND moved to VREF
(below). With it, the same conversion keeps band 8 and both rows are met at every locked corner, but the
decision is still held by the StrongARM with its strobe high, so the hazard is not mended.

Plate drivers drew from VREF in power-down at 1.62 V
----------------------------------------------------

Each plate driver's pull-up switch is sourced from VREF through its limiter, but its gate came from a
NAND whose pull-ups sat on VDDA. In power-down the NAND's output rests at VDDA, so at 1.62 V the
switch's gate stood 0.18 V below its source, and the 43 switches conducted in subthreshold through
the plates and the closed pull-downs to VSSA. At fast process and 70 C the core drew 24.85 nA in
power-down at 1.62 V, 20.2 nA of it from VREF, against the 20 nA row (``pd_current`` at ff_hot and
VDDA 1.62 V, commit 48c4f39). The bench had been judged at 1.98 V alone, where VREF stands below
VDDA and the core drew 7.0 nA. The NAND's pull-ups now take their source and n-well from VREF, so the
switch's gate rises to its source at every VDDA, and the driver has no VDDA pin. The same bench now
reads 5.83 nA at 1.62 V and 7.44 nA at 1.98 V.
