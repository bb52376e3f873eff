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

Excitation fell before the plates rose
--------------------------------------

EXC and the bank's bottom plates switched on the same phase edge. EXC, driving the sensor, fell
first, so the sense node and the virtual ground dipped by up to 0.3 V before the plates caught up.
Below about -0.3 V the NMOS switch junctions conduct and take charge from the integrating node,
more so at large sensor values. The phase generator now raises the plates one delay chain (about
0.1 us) before EXC falls, and returns them one chain after EXC rises, so the transient at the sense
node is positive while it is joined to the integrator.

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
