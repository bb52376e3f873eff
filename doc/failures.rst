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
