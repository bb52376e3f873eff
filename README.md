# organpressure-cdc

organpressure-cdc is a capacitance-to-digital converter macro on SKY130 for an implantable or wearable
MEMS pressure monitor. It reads a floating sensor of 4 to 8 pF into a 14-bit code at 250 S/s from a
20 kHz clock, and a power-down pin cuts it to nanoamps between conversions. The converter is a
two-step incremental ADC: one loop filter and one unit-capacitor CDAC serve a four-cycle
successive-approximation coarse step and then a second-order incremental conversion of the residue,
80 clock cycles in all, with data weighted averaging rotating the units. The fine step's quantizer
has four levels, so the CDAC takes `k - 1` to `k + 2` units in each fine packet.

Every part of the third release is built, and the items that are still open are listed in
`signoff/pending`. The whole macro is at transistor level and converts at every locked
corner. The capacitor bank is drawn in Magic, and every bench that holds it simulates its
extraction. Every other analog block is a schematic. The control logic is SystemVerilog, checked by
a self-checking bench around a real-number behavioural model of the analog core and taken through
the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.rst`.

```
            VREF                                     VDDA / VSSA
             |                                            |
  EXC <--[plate drivers] <--+           +------[cdc_bias: beta multiplier, VMID buffer]
                            |           |        IBIAS1  IBIAS2  VMID
  sensor Cx    [cdc_capbank: 16 x 0.42 pF + 7-unit baseline + spare, drawn]
                   | top plates (SNS)
  SNS -------------+--S1 (phase 1)-- VSSA
                   +--S2 (phase 2)--[cdc_int1: OTA, 8 pF]--v1--[cdc_int2: 2 pF / 6 pF, OTA]--v2
                                               |                           |
                           [cdc_quantizer: 3 comparators, weights 2 : 3, thresholds -T 0 +T]
                                               |--> COMPL COMPM COMPH
  CLK, PD -->[cdc_phases] --> S1, S2, plates, EXC, strobe, reset windows
  PD, START, COMP[2:0] -->[rtl/cdc_ctrl.sv: coarse search, 4-level fine step, DWA, CoI] --> DOUT[13:0], DRDY
```

## Results

The rows below come from `signoff run signoff/cdc.toml` in `bash .ci/run` on a clean clone, at the
three locked corners (tt 1.8 V 27 C, ss_cold 1.62 V 0 C, ff_hot 1.98 V 70 C) and the five fixed
seeds at tt, with every block as a schematic and the capacitor bank extracted from its layout
(*schematic* below). Model figures come from the behavioural model with its parameters taken from
block runs at the same corner and seed. Rows held at tt alone are judged there only. The run is
the clean-clone CI run of commit ea2756e, in which `signoff run signoff/cdc.toml` and `signoff run
signoff/cdc_capbank.toml` both ended SIGNOFF PASS.

| Row | Bench | Limit | Result | Source | Status |
|---|---|---|---|---|---|
| Reading at 6.0 pF, typical (function_typ) | convert | within 30 fF | -6.5 fF at tt | schematic | met |
| Reading at 6.0 pF, every corner (function) | convert | within 60 fF | -6.2 to -7.8 fF | schematic | met |
| Nonlinearity, 6.0 pF against the 4.5 and 7.5 pF line | convert | at most 1 fF | 0.00 fF tt, 0.24 fF ss_cold, 0.19 fF ff_hot | schematic | met |
| Nonlinearity with mismatch, 5 fixed seeds | convert | at most 1 fF | 0.43 fF worst | schematic | met |
| Active power at tt | convert | at most 4 uW (stretch 2 uW) | 2.29 uW (at 7.5 pF; 2.10 uW at 6.0 pF) | schematic | met (stretch not met) |
| Wake-up, conversion armed on the clock edge 100 us after enable | wakeup | at most 2 fF | 0 fF at every corner | schematic | met |
| Power-down current at ff_hot, VDDA 1.62 and 1.98 V | pd_current | at most 20 nA | 5.8 nA at 1.62 V, 7.4 nA at 1.98 V | schematic | met |
| Phase margin, first integrator | stability | at least 55 deg | 63.0 deg worst (ff_hot) | schematic | met |
| Phase margin, second integrator | stability | at least 55 deg | 66.4 deg worst (ff_hot) | schematic | met |
| Bias start-up from zero with CLK held high, VMID and both amplifiers' tails | startup | at most 50 us | 45.5 us worst (ss_cold), 36.4 us tt | schematic | met |
| Noise at 6 pF, estimate from .noise and kT/C | model | at most 0.5 fF (stretch 0.3 fF) | 0.19 fF worst (ss_cold) | model | met (stretch met) |
| INL over 4 to 8 pF, 5 seeds at each corner | model | at most 1 fF | 0.56 fF worst (ss_cold) | model | met |
| Model against transistors at 6.0 pF | model | at most 1 fF | 0.43 fF worst (tt), 0.00 fF ss_cold and ff_hot | model and schematic | met |
| Logic bench, failed checks | logic | 0 | 0 | Icarus around the model | met |
| Reset test, unknown outputs | logic | 0 | 0 | Icarus | met |
| Setup slack, slow and fast, 5 % derate | flow | at least 0 | 25.9 ns | routed netlist | met |
| Hold slack, slow and fast, 5 % derate | flow | at least 0 | 0.26 ns | routed netlist | met |
| Routing violations | flow | 0 | 0 | routed layout | met |

The project's own rows, from the same runs:

| Row | Bench | Limit | Result | Status |
|---|---|---|---|---|
| Slew, capacitance and fanout of the routed logic | flow | 0 | 0 | met |
| First integrator swing about VMID | convert | at most 0.35 V | 0.34 V worst (ss_cold) | met |
| Second integrator swing about VMID | convert | at most 0.35 V | 0.11 V worst (tt) | met |
| Nonlinearity with 10 pF from each lead to ground | leads | at most 1 fF | 0.86 fF tt, 0.96 fF ss_cold, 0.00 fF ff_hot | met |
| Reading at 6.0 pF with 10 pF from each lead | leads | within 60 fF | -9.5 fF tt, -9.1 fF ss_cold, -11.6 fF ff_hot | met |
| Reading at 7.69 pF, after large resets | wakeup | within 60 fF | -8.7 fF worst (ff_hot) | met |
| First amplifier's bias current after start-up | startup | 15 to 50 nA | 22.5 to 36.5 nA | met |
| Upper and lower threshold about the middle one | quantizer | 1 to 2 unit steps | 1.38 to 1.60 | met |
| The same with mismatch, 5 fixed seeds | quantizer | 0.5 to 2.5 unit steps | 0.89 to 1.92 | met |
| Middle comparator offset on 2 v1 + 3 v2 | quantizer | within 20 mV | -1.3 mV tt, +0.6 mV ss_cold, -4.9 mV ff_hot | met |
| The same with mismatch, 5 fixed seeds | quantizer | within 20 mV | -14.3 to -1.3 mV | met |
| Phase order: strobe after S2 opens, before S1 closes | phases | at least 2 ns and 5 ns | 14.1 ns and 10.6 ns worst (ff_hot) | met |
| Threshold plates after S2 opens, settled before the strobe | phases | at least 2 ns and 1 ns | 8.2 ns and 2.5 ns worst (ff_hot) | met |
| Non-overlap and plate timing | phases | at least 5 ns | 19.7 ns worst (ff_hot) | met |
| Reset window open outside the phase 1 meant to reset | phases | 0 ns | 0 ns at every corner | met |
| VMID settling after a 7 pC reset kick | bias | at most 15 us | 14.4 us worst (ss_cold) | met |
| Comparator leakage, strobe low | comparator | at most 2 nA | 0.21 nA worst (ff_hot) | met |

At tt the conversions read codes 3303, 6798 and 10293 for 4.5, 6.0 and 7.5 pF, with coarse bands
3, 6 and 9. The readings sit 6 to 8 fF low at every corner, which is a gain and offset error that
the untrimmed rows allow. The unit and the baseline of every reading are the bank's own, read from
the netlist that runs, so the extracted wiring between each bottom plate and the sense node (about
19 fF a unit) counts as part of the unit. The routed logic draws 0.19 uW at tt (`flow`, from a
zero-delay gate-level conversion), within the 0.3 uW that the plan gives it.

Four planted faults, each a patch that signoff applies to a copy, are caught in the same CI run:

| Fault | Slip | Caught by |
|---|---|---|
| `capbank_via_on_neighbour` | a unit's bottom plate joined to its neighbour's route in the bank's layout script | LVS of `signoff/cdc_capbank.toml` |
| `bias_kick_on_nb` | the bias start-up transistor's drain on the wrong gate line, so the bias never starts | bias_startup (200 us) |
| `cint2_at_cs2_size` | the second integrator's capacitor drawn at the size of its sampling capacitor | inl, through the model's block runs |
| `dwa_pointer_lags` | the DWA rotation restarted from unit 0 on packet 5, so every later fine packet starts k units behind | logic_bench |

The control logic was also run in Icarus around ideal integrators (`tests/test_ideal_loop.py`),
at the unit of each locked corner, over 4 to 8 pF in steps of 1/300 pF, rounding included:

| Unit | Peak error | INL, 4.0 to 8.0 pF line | Three-point | 2.5 pF / 12 pF |
|---|---|---|---|---|
| tt (0.42 pF) | 0.25 fF | 0.39 fF | 0.00 fF | 0 / 16383 |
| cap high (x 1.13) | 0.32 fF | 0.53 fF | 0.23 fF | 0 / 16383 |
| cap low (x 0.878) | 0.26 fF | 0.41 fF | 0.18 fF | 0 / 16383 |

## Simulation time

One conversion (4.3 ms of simulated time) takes 1.2 to 1.5 CPU-minutes on one ngspice thread in
the CI run of commit ea2756e (an 8-core AMD EPYC machine with every core busy, the `cpu_min_*`
figures of the convert and leads runs at 4.5 and 7.5 pF). The 6.0 pF conversion, which also splits
the supply current by block through 44 zero-volt sources, took 1.4 to 2.1 CPU-minutes. The plan
asks for 2 minutes, and the speed issue for 0.4 of the third release's conversion, which has not
been measured on this machine. The CI run of commit ad72191, on an 8-core 2.0 GHz machine, took
7.8 to 9.2 CPU-minutes a conversion, so the figure depends on the machine far more than on the
settings below.

The decks use KLU, device bypass, steps of up to 5 us and the truncation tolerance of 1 that
ngspice sets once the logic's bridges are in the circuit. ngspice's own tolerance of 7, with every
clock corner listed, took 0.49 of the third release's CPU time at tt, measured side by side on the
same machine (3.24 against 6.68 CPU-minutes a conversion, commits 631fed5 and c281904), and kept
every row of the convert bench. It moved 14 of the bench's 24 codes, though, one of them by two
steps, and would have put the model against transistors at ss_cold at 1.44 fF. Conversions at a
relative tolerance of 1e-4 stand within one step of the adopted decks and up to three steps from
the tolerance of 7, so the decks keep the tolerance of 1 and the time is listed as open. Because
even those tighter runs move some codes of the adopted decks by a step, through the same slow drift
of the second integrator, no change of setting keeps every code. `doc/solver_settings.rst` has the
table of codes under each setting and the runs behind it.

Each run of a command bench converts one input at a time, so CI never runs more ngspice processes
than `signoff` hands out cores. `signoff` starts the runs in the order of the rows, so the convert
runs, which the locked rows name first, start at once. In the CI run of commit ea2756e a `convert`
run took 4.1 to 4.8 minutes, a `wakeup` run, with two conversions and a power-down, 2.6 to 2.8
minutes, a plain run of the model bench 1.7 minutes, a `leads` run 4.1 to 4.5 minutes and the flow
1.4 minutes. Their time-outs of 180, 150, 60, 180 and 60 minutes were set on the 2.0 GHz machine,
where the convert, wakeup, model and flow runs took up to 24, 13.5, 8.9 and 5 minutes (CI run of
commit 5873019). The planted faults share the cores
among them, so `cint2_at_cs2_size` reruns the model bench's 15 seeded runs two at a time.

`bash .ci/run` on a clean clone, with an empty HOME and `../shared` beside it, took 14 min 39 s on
8 cores with no other simulation on the machine, and 76 CPU-minutes in all (4539 s of user and
34 s of system time of every process of the run, from `/usr/bin/time -v`, commit ea2756e). Of
that, the rows of `signoff run signoff/cdc.toml` took 672 s, its three planted faults 183 s and the
tests 17 s. The 42 conversions of the convert, leads, wakeup and model benches make up most of the
time. This is within the 30 minutes and 180 CPU-minutes that CI aims at. Counting CPU time alone,
a machine with 2 cores of the same speed would take about 40 minutes, within CI's 120 minutes. The
CI run of commit ad72191 on the 2.0 GHz machine took 1 h 30 min and 479 CPU-minutes.

Every open item, with its reason, is listed in `signoff/pending`.

## Using the macro

| Port | Direction | Meaning |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| DVDD, DVSS | supply | logic supply, same range |
| VREF | input | 1.8 V excitation reference |
| CLK | input | 20 kHz conversion clock, 50 % duty, phase 1 is CLK high |
| PD | input | power-down, active high |
| START | input | a conversion starts on the first rising CLK edge that sees START high, and conversions run back to back while it stays high |
| EXC, SNS | analog | drive and sense electrodes of the sensor |
| DOUT[13:0], DRDY | output | code and its one-cycle strobe |

The rows hold the sensor with 1 pF from each lead to ground (`convert`) and with 10 pF from each
(`leads_nonlinearity` and `leads_reading`, `leads` bench), at every corner. Other lead
combinations, such as 10 pF on one lead alone, have not been simulated with this release's
excitation driver (`doc/leads.rst`). The SNS
lead moves the reading by about -0.33 fF per pF, an offset that the calibration with the sensor
removes.

One code step is Cu / 1024, so a reading is `C = Coff + DOUT * Cu / 1024` with Cu = 0.42 pF and
Coff = 7 Cu at the typical corner. DOUT is clamped to 0 to 16383, and an input beyond either end of
the bank reads exactly 0 or 16383.

A conversion that has started always finishes, including its last strobe, DOUT and DRDY, even when
START falls during it. DRDY rises one clock cycle after the conversion's 80th cycle. Raise PD only
after DRDY. At power-up, hold PD high for at least one whole CLK period, so that the control logic
resets on both clock edges, and arm the first conversion on a rising CLK edge 100 us or more after PD falls. The
datasheet gives the whole sequence.

## Building and testing

The project needs these tools, which the machine image carries: `signoff`, the project's sign-off
command, ngspice 45 with `d_cosim`, xschem, Icarus Verilog, Magic, Netgen, KLayout, Yosys,
OpenROAD with the OpenROAD-flow-scripts flow in `$FLOW_HOME`, and the sky130A PDK under
`$PDK_ROOT`. `signoff` judges every row of the specification. Only its last line SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list. The datasheet's
plots also need matplotlib, which `.ci/run` does not install because CI does not draw them.

To run the main job, a conversion at 4.5, 6.0 and 7.5 pF at the typical corner that prints each
code:

    make convert

Other targets:

| Target | What it does |
|---|---|
| `make layout picture` | draws the capacitor bank (`build/layout/cdc_capbank.gds`) and redraws its picture |
| `make flow` | takes the control logic through the OpenROAD flow into `build/flow` (`doc/logic_flow.rst`) |
| `make datasheet` | draws the datasheet's curves and writes its table of the supply split from the last `signoff run signoff/cdc.toml` |
| `make crossed` | runs the short benches at ten crossed corners and conversions at four of them, outside CI (`doc/crossed_corners.rst`) |
| `make leads` | converts 4.5, 6.0 and 7.5 pF at tt with 5 and 10 pF sensor leads, outside CI (`doc/leads.rst`) |

To pass the tests (it installs what it uses, netlists every schematic, draws the bank, compiles the
logic, runs the tests of the measurement scripts, the logic, the model and the ideal loop, then
`signoff run` on `signoff/cdc_capbank.toml` and `signoff/cdc.toml`):

    bash .ci/run

| Path | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `spice/` | hand-written levels: integrators, quantizer, front end, analog core |
| `layout/` | the Magic script that draws the capacitor bank, and its picture script |
| `rtl/` | conversion control in SystemVerilog |
| `model/` | the behavioural model of the analog core, and the ideal loop |
| `flow/` | the logic's OpenROAD configuration, constraints and timing and power scripts |
| `benches/` | ngspice and Icarus testbenches, sensor model and the logic's bridges |
| `scripts/` | the command benches' scripts, the supply split, the estimate's fit, the crossed corners, the solver table, and the datasheet's plots and power table |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `corners/` | the crossed corners and the sensor lead cases, kept out of CI |
| `tests/` | tests of the scripts, netlist ports, the logic, the model and the ideal loop; test cases and planted faults |
| `doc/` | datasheet, model, logic bench, logic flow, design review, design failures, crossed corners, sensor leads, solver settings, pictures |
