# organpressure-cdc

organpressure-cdc is a capacitance-to-digital converter macro on SKY130 for an implantable or wearable
MEMS pressure monitor. It reads a floating sensor of 4 to 8 pF into a 14-bit code at 250 S/s from a
20 kHz clock, and a power-down pin cuts it to nanoamps between conversions. The converter is a
two-step incremental ADC: one loop filter and one unit-capacitor CDAC serve a four-cycle
successive-approximation coarse step and then a second-order incremental conversion of the residue,
80 clock cycles in all, with data weighted averaging rotating the units.

This is the first release: the whole macro at transistor level, converting at the typical corner.
Every analog block is a first-cut schematic, and no block is drawn yet.

```
            VREF                                     VDDA / VSSA
             |                                            |
  EXC <--[plate drivers] <--+           +------[cdc_bias: beta multiplier, VMID buffer]
                            |           |        IBIAS1  IBIAS2  VMID
  sensor Cx    [cdc_capbank: 16 x 0.42 pF + 7-unit baseline + spare]
                   | top plates (SNS)
  SNS -------------+--S1 (phase 1)-- VSSA
                   +--S2 (phase 2)--[cdc_int1: OTA, 8 pF]--v1--[cdc_int2: 2 pF / 6 pF, OTA]--v2
                                               |                           |
                                               +----->[cdc_comparator, weights 2 : 3]--COMP
  CLK, PD -->[cdc_phases] --> S1, S2, plates, EXC, strobe, reset windows
  PD, START, COMP -->[rtl/cdc_ctrl.sv: coarse search, DWA, resets, CoI] --> DOUT[13:0], DRDY
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and names the `signoff`
bench that made it. The specification's rows and their status are printed by `signoff run` and
listed in `signoff/pending`.

The rows below come from `signoff run signoff/cdc.toml` at the three locked corners (tt 1.8 V 27 C,
ss_cold 1.62 V 0 C, ff_hot 1.98 V 70 C), all on the schematic.

| Row | Bench | Limit | Result | Status |
|---|---|---|---|---|
| Reading at 6.0 pF, typical (function_typ) | convert | within 30 fF | -6.6 fF at tt | met |
| Reading at 6.0 pF, every corner (function) | convert | within 60 fF | -6.1 to -7.7 fF | met |
| Nonlinearity, 6.0 pF against the 4.5 and 7.5 pF line | convert | at most 1 fF | 0.21 fF tt, 1.16 fF ss_cold, 0.18 fF ff_hot | not met at ss_cold |
| Nonlinearity with mismatch, 5 fixed seeds | convert | at most 1 fF | 0.82 fF worst | met |
| Active power at tt | convert | at most 4 uW (stretch 2 uW) | 2.62 uW | met (stretch not met) |
| Wake-up, conversion 100 us after enable | wakeup | at most 2 fF | 0 fF at every corner | met |
| Power-down current at ff_hot | pd_current | at most 20 nA | 6.1 nA | met |
| Phase margin, first integrator | stability | at least 55 deg | 61.9 deg worst | met |
| Phase margin, second integrator | stability | at least 55 deg | 76.4 deg worst | met |
| Bias start-up from zero | startup | at most 50 us | 10.2 us worst (ss_cold) | met |
| Noise, INL, model agreement | model | | the model is not built yet | open |
| Logic bench, reset test, slack, routing | logic, flow | | not built yet | open |

The project's own rows, from the same run:

| Row | Bench | Limit | Result | Status |
|---|---|---|---|---|
| First integrator swing about VMID | convert | at most 0.35 V | 0.57 V (tt) | not met |
| Second integrator swing about VMID | convert | at most 0.35 V | 0.34 V (ss_cold) | met |
| Reading at 7.69 pF, after large resets | convert | within 60 fF | -8.9 fF worst | met |
| Phase order: strobe after S2 opens, before S1 closes | phases | at least 2 ns and 5 ns | 6.7 ns and 18 ns worst | met |
| Non-overlap and plate timing | phases | at least 5 ns | 20 ns worst | met |
| VMID settling after a 7 pC reset kick | bias | at most 15 us | 9.9 us (ss_cold) | met |
| Comparator leakage, strobe low | comparator | at most 2 nA | 0.10 nA | met |

At tt the four conversions read codes 3776, 7427, 11079 and 11543 for 4.5, 6.0, 7.5 and 7.69 pF.
The readings sit 6 to 7 fF low at every point, which is a gain and offset error that the
untrimmed rows allow. Every open item, with its reason, is listed in `signoff/pending`.

One conversion (4.3 ms of simulated time) takes 3 min 22 s on one ngspice thread of this machine
at tt, over the 2 min that was planned. The convert bench runs its four conversions side by side,
and `bash .ci/run` on a clean clone took about 26 min on 8 cores, of which 1503 s were the
simulations of `signoff run`.

## Using the macro

| Port | Direction | Meaning |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 1.62 to 1.98 V |
| DVDD, DVSS | supply | logic supply, same range |
| VREF | input | 1.8 V excitation reference |
| CLK | input | 20 kHz conversion clock, 50 % duty; phase 1 is CLK high |
| PD | input | power-down, active high |
| START | input | a conversion starts on the first rising CLK edge that sees START high, and conversions run back to back while it stays high |
| EXC, SNS | analog | drive and sense electrodes of the sensor |
| DOUT[13:0], DRDY | output | code and its one-cycle strobe |

One code step is Cu / 1024, so a reading is `C = Coff + DOUT * Cu / 1024` with Cu = 0.42 pF and
Coff = 7 Cu at the typical corner. DOUT is clamped to 0 to 16383.

A conversion that has started always finishes, including its last strobe, DOUT and DRDY, even when
START falls during it. DRDY rises one clock cycle after the conversion's 80th cycle. Raise PD only
after DRDY. Hold PD high across at least one falling CLK edge at power-up, so the control logic
resets.

## Building and testing

The project needs these tools, which the machine image carries: `signoff`, the project's sign-off
command, ngspice 45 with `d_cosim`, xschem, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`.
`signoff` judges every row of the specification. Only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

To run the main job, a conversion at 4.5, 6.0, 7.5 and 7.69 pF at the typical corner that prints
each code:

    make convert

To pass the tests (it installs what it uses, netlists every schematic, compiles the logic, runs the
measurement tests and the logic test, then `signoff run signoff/cdc.toml`):

    bash .ci/run

| Path | Contents |
|---|---|
| `xschem/` | leaf cells and their symbols |
| `spice/` | hand-written levels: integrators, front end, analog core |
| `rtl/` | conversion control in SystemVerilog |
| `benches/` | ngspice testbenches, sensor model and the logic's bridges |
| `scripts/` | measurement scripts run by the command benches |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement scripts, netlist ports and the logic's sequencing |
| `doc/` | design review table and design failures |
