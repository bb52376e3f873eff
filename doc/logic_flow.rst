Control logic flow
==================

The control logic (``rtl/cdc_ctrl.sv``) is taken to a routed sky130hd layout by the stock
OpenROAD-flow-scripts flow in ``$FLOW_HOME``. ``scripts/cdc_flow.py`` runs the flow's own Makefile
with the configuration in ``flow/``, converts one input on the routed netlist, and reads the
slack, routing and power figures from OpenROAD's reports. No flow file is copied into the
project.

Running the flow
----------------

To run it by hand, into ``build/flow``::

    make flow

To run it as the ``flow`` bench of ``signoff/cdc.toml``, into the run folder::

    signoff sim signoff/cdc.toml flow --out build/signoff/flow-1

Every run starts from an empty work folder, because the flow's Makefile would otherwise keep
results older than the sources. The script runs the stages ``synth``, ``floorplan``, ``place``,
``cts``, ``route`` and ``finish`` on two threads, then:

1. converts 6 pF once on the RTL and once on the routed netlist (``6_final.v`` with the kit's
   cell models), in Icarus around the ideal loop of ``model/cdc_loop.sv``, and fails unless both
   read the same code;
2. times the routed design in OpenSTA at the slow and fast corners, with the parasitics that the
   flow extracted (``6_final.spef``), and lists its slew, capacitance and fanout violations;
3. reads the power at typical in a second OpenSTA session, with the switching activity of the
   routed netlist's conversion.

The clock tree is built from clkbuf_4 without dummy loads, and the ports are buffered with buf_1.
With the flow's defaults (nine clkbuf_16, seven dummy loads and delay buffers at the ports) those
cells drew 83 nW of the logic's 270 nW at typical, for a skew and a drive that a 50 us period does
not need, and the two settings take 41 nW off the total.

Detailed routing reuses the pin access that global routing made, because that step took about
2 minutes in each. The repair after global routing is skipped so that no cell moves in between.
On this design the repair changed nothing, and the routed DEF came out the same either way.

The script exits non-zero when a stage, a simulation or a report fails, or when a report lacks a
section or holds a line that it cannot read.

Corners
-------

DVDD runs at 1.62 to 1.98 V and 0 to 70 C, and the kit's sky130_fd_sc_hd Liberty has no slow or
fast view inside that range. The views below bracket it.

======= ==================================== =================================
Corner  Liberty                              Use
======= ==================================== =================================
slow    ``sky130_fd_sc_hd__ss_n40C_1v60``    repair and slack
fast    ``sky130_fd_sc_hd__ff_n40C_1v95``    repair and slack
typical ``sky130_fd_sc_hd__tt_025C_1v80``    synthesis and power
======= ==================================== =================================

At 1.60 V the cold view timed slower than the hot one (``ss_100C_1v60``) on this design. The
constraints derate every cell and net by 5 %, early and late.

Constraints
-----------

``flow/cdc_ctrl.sdc`` constrains the logic as the macro runs. The clock has a period of 50 us and
a 50 % duty. The logic updates SEL, BASE_EN, DOUT and DRDY on the falling edge and EXC_EN, RST1
and RST2 on the rising edge.

====================== =========================================================================
Ports                  Constraint
====================== =========================================================================
CLK                    50 us period, rising edge at 0, falling edge at 25 us
COMP[2:0]              change within 1 us after a rising edge (strobe and latch)
START, PD              change within 0.5 us after a rising edge (host on CLK)
SEL, BASE_EN           settle within 82 ns after the falling edge, before the plates move
RST1, RST2             settle within 29 ns after the rising edge, before PHI1 rises
EXC_EN                 settles within 49 ns after the rising edge, before PHI1P rises
DOUT, DRDY             settle within 24.5 us after the falling edge, before the host's rising edge
every input            driven by a ``buf_2``
every output           20 fF load
====================== =========================================================================

Each output budget is the time from its clock edge to the analog event that first uses it, at the
earliest corner, less a margin of 10 ns. The phases bench times those events from CLK at the phase
generator's input. They come earliest at the crossed corner ff_hv_cold (``make crossed``), where
PHI2 rises and the plates move 92.5 ns after CLK falls, and PHI1 rises 39.4 ns and PHI1P 59.7 ns
after CLK rises. The locked corners give 98.2, 42.4 and 66.9 ns at ff_hot, 136.2, 59.1 and
90.2 ns at tt, and 223.6, 98.8 and 146.1 ns at ss_cold (``signoff sim signoff/cdc.toml phases``). The host is taken to read
DRDY and DOUT on the rising edge that follows DRDY's, with the same 0.5 us gap as START and PD.
PD is an asynchronous clear. You must release it away from a clock edge, otherwise some registers
leave reset on that edge and others do not.

Figures
-------

================== ========================================================================
Figure             Meaning
================== ========================================================================
setup_slack_ns     worst setup or recovery slack at the slow and fast corners
hold_slack_ns      worst hold or removal slack at the slow and fast corners
route_violations   violations left by detailed routing, checked against its DRC report
rule_violations    slew, capacitance and fanout violations at the slow and fast corners
power_tt_uw        power at typical over one conversion at 6 pF
leakage_tt_uw      leakage part of power_tt_uw
area_um2           standard-cell area, fill excluded
cells              cells, fill and tap cells excluded
cpu_min, wall_min  CPU and wall time of the whole run
================== ========================================================================

The power comes from the activity of the routed netlist in a zero-delay simulation, so it has no
glitch power and is a lower bound. Antenna diodes are the only cells allowed to have no activity.

Results
-------

The figures below come from the ``flow`` run of ``signoff run signoff/cdc.toml`` in the clean-clone
CI run that the README gives.

======================================= ============ ====================
Row or figure                           Limit        Result
======================================= ============ ====================
Setup slack (logic_setup_slack)         at least 0   25.94 ns, slow
Hold slack (logic_hold_slack)           at least 0   0.260 ns, fast
Routing violations                      0            0
Slew, capacitance and fanout            0            0
Power at typical, one conversion        0.3 uW       0.1875 uW
Leakage at typical                                   0.0095 uW
Utilization                                          33 %
Cells                                                1585
Flip-flops                                           65
Run time                                             10.2 CPU-min, 6.8 min
======================================= ============ ====================

The setup slack is that of the outputs against their budgets, and the worst path runs from the
reset flip-flop to RST1 against its 29 ns. Synthesis keeps one flip-flop for RST1 and RST2, which
are equal. The run shared the 8 cores with the other runs of CI. The
flow repairs hold to a margin of 0.1 ns. Most of the
run time is routing.

The power splits as follows, in nW at typical, against the previous logic and flow. The split was
taken before RST1 and RST2 moved to the rising edge, with a total of 187.9 nW against the 187.5 nW
of the run above, and was not taken again:

============== ================ ==========
Group          Previous         Now
============== ================ ==========
Sequential     97.4             64.1
Combinational  136.3            96.1
Clock          78.9             27.7
Leakage        9.5              9.5
Total          312.6            187.9
============== ================ ==========

Leakage is included in each group, and shown apart in its own row. The logic now has 65
flip-flops against 91, and the clock pins of the flip-flops draw about 0.8 nW each whether or not
they load. The sums of the CoI estimate take the fine levels (0 to 3) rather than the units, so
they are 8 and 14 bits wide, and the CoI sum is rebuilt from them and k only at the last
decision. SEL is decoded from the registers of the packet's units and its DWA start, so the unit
rotation switches once a cycle rather than again when COMP changes. The coarse step is taken from
the packet count. The level of packet 78 is loaded only on that packet.

Known limits
------------

The code formation multiplies the cascade-of-integrators sum by a 23-bit constant in 64-bit
arithmetic, which maps to most of the netlist's full and half adders. Its operands are held still
until the last decision, so it switches once a conversion, but its cells still leak.

A run takes about 7 to 9 minutes, longer than the few minutes aimed at. Most of it is routing, and
the code formation makes up close to half of the cells. With the code formation replaced by the
plain sum, synthesis gave 845 cells against 1514.
