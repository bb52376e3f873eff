Behavioural model
=================

``model/cdc_model.sv`` holds a real-number model of the analog core, ``cdc_core_model``, and the
top module ``cdc_model``, which puts the control logic of ``rtl/cdc_ctrl.sv`` around it. The core
has the ports of ``cdc_core`` with the analog ones as ``real``. The model runs in Icarus in about
12 ms of CPU a conversion, so it carries the records that are too long for transistors: the INL
sweep and the repeated conversions for noise.

Top module
----------

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Direction
     - Meaning
   * - ``Cu``
     - parameter
     - default unit, 0.42 pF, for every unit not given as a plusarg
   * - ``Coff``
     - parameter
     - default baseline, 2.94 pF
   * - ``clk``, ``pd``, ``start``
     - input
     - as the macro's CLK, PD and START
   * - ``cx``
     - input ``real``
     - sensor capacitance in farads
   * - ``dout[13:0]``, ``drdy``
     - output
     - code and its one-cycle strobe

The control logic is the instance ``control``, and the core the instance ``core``. The core's
``sns`` port carries the sensor's capacitance to EXC in farads, because a real net carries no
charge. ``exc`` follows VREF in phase 1 while the logic arms it, as the excitation driver does.

Equations
---------

Every phase-2 packet moves the charge

    Q = VREF (e Cx - b Coff - sum of s_i C_i) + Qsw

onto the first integrator, where ``e`` is EXC_EN during the phase 1 before, ``b`` is BASE_EN,
``s_i`` is SEL[i], ``C_i`` is unit ``i``'s own capacitance and ``Qsw`` is the charge that S1 and S2
leave on the sense node each packet. The sense node holds
``Cp = Cx + Coff + sum of C_i + Cpar``, so OTA1 sees the feedback factor
``beta = Cint1 / (Cint1 + Cp)``. With the OTA's DC gain ``A``, unity-gain frequency ``fu``, offset
``vos`` and the noise ``vn`` at its virtual ground, the output ``v1`` (about VMID) steps by

    dv1 = (Q + Cp (vos + vn - v1 / A)) / (Cint1 (1 + 1 / (A beta))) (1 - exp(-2 pi beta fu t2))

where ``t2`` is the phase-2 window, the clock's low time less the 0.5 us gap. The offset term is
the charge that the sense node draws every packet when S2 joins it to a virtual ground away from
VSSA, about 10 fF of input per mV. The second integrator follows the same equation with the charge
``Cs2 v1`` that Cs2 sampled in phase 1, its own node ``Cs2 + Cpar2`` and OTA2's figures. Each output
is clipped at ``headroom`` from either rail.

At the start of phase 1 the three comparators take ``y = 2 v1 + 3 v2`` against their thresholds,
each threshold holding its comparator's offset. The 0.5 us gap later, the model reads RST1 and RST2
as the logic holds them in that phase 1 (the logic moves them on the rising edge). A reset then
leaves each output at its OTA's offset, ``vos A / (A + 1)``, and Cs2 samples ``v1``.

Noise is off unless ``+noise=1``. Each packet then adds:

- at each virtual ground, white noise of variance ``S_white pi / 2 beta fu``, the OTA's density
  over the closed loop's noise bandwidth;
- at each virtual ground, flicker noise ``K / f`` as a sum of first-order processes, two a decade,
  from ``flicker_low`` up to the closed loop's bandwidth, each of variance ``K ln(10) / 2``;
- kT/C charge of variance ``2 k T Cp`` at the sense node and ``2 k T Cs2`` at the second integrator,
  one sampling in each phase.

Every random value comes from ``$dist_normal`` with the seed ``noise_seed``, so a run repeats.

The model leaves out slewing, the comparators' kickback and noise, any part of the switches'
charge that changes with the packet, and any departure of the comparators' weights from 2 : 3.

Plusargs
--------

Every value is in SI units. With none given the model runs near ideal: nominal capacitors, high
gain, no offset and no noise.

.. list-table::
   :header-rows: 1

   * - Plusarg
     - Default
     - Taken from
   * - ``unit0`` to ``unit15``, ``baseline``
     - ``Cu``, ``Coff``
     - AC run of the bank, each bottom plate's own current
   * - ``sns_parasitic``
     - 2.1 pF
     - AC run of the sense node in phase 2, less the sensor, the bank and Cint1
   * - ``sns_charge``
     - 0
     - packet runs at about 4.4 and 7.9 pF: the charge on Cint1 a packet beyond the plates', as a
       line in the sense node's capacitance, at an empty node
   * - ``cint1``, ``cs2``, ``cint2``
     - 8.01, 2.005, 6.008 pF
     - the cells' MIM capacitors
   * - ``int2_parasitic``
     - 0.1 pF
     - AC run of the second integrator's input node, less Cs2 and Cint2
   * - ``ota1_gain``, ``ota2_gain``
     - 3162, 316
     - open loop at 0.1 Hz, on the converter's bias
   * - ``ota1_ugf``, ``ota2_ugf``
     - 200 kHz, 50 kHz
     - open loop into 5.7 pF and 1.7 pF
   * - ``ota1_offset``
     - 0
     - packet runs at about 4.4 and 7.9 pF: the slope of the same line
   * - ``ota2_offset``
     - 0
     - input at the operating point, output held at VMID
   * - ``ota1_white``, ``ota2_white`` (V²/Hz), ``ota1_flicker``, ``ota2_flicker`` (V²)
     - 0
     - ``.noise``, fitted as ``S_white + K / f`` from 10 Hz to 10 kHz
   * - ``compl_threshold``, ``compm_threshold``, ``comph_threshold``
     - -1.5, 0, +1.5 unit steps of ``v1`` at 1.8 V
     - the quantizer bench's search
   * - ``vmid``, ``headroom``
     - 0.7 V, 0.1 V
     - VMID from the bias cell
   * - ``vdda``, ``vref``, ``temp``
     - 1.8 V, 1.8 V, 27 C
     - the corner
   * - ``noise``, ``noise_seed``, ``flicker_low``
     - 0, 1, 1 Hz
     - set by the bench

Model bench
-----------

The command bench ``model`` (``scripts/model.py``) runs four short decks at the corner and seed of
its run, on the netlist that signoff hands it, so the bank is the extracted one in sign-off:

.. list-table::
   :header-rows: 1

   * - Deck
     - Contents
   * - ``benches/model_ota.sp``
     - both OTAs on the bias cell, each held at VMID by a slow servo: offset, open loop, ``.noise``
   * - ``benches/model_caps.sp``
     - the bank's 16 units and baseline, the sense node in phase 2 with a 4.0 pF sensor, the second
       integrator's input
   * - ``benches/model_packet.sp``
     - the front end, both integrators, the bias and the phase generator for seven packets, with
       the first ``units`` units against a sensor that matches them and the baseline: the charge
       each packet leaves and the first integrator's virtual ground. It runs twice, with 3 units
       (a sensor of about 4.4 pF) and with 11 units (about 7.9 pF)
   * - ``benches/quantizer.sp``
     - the quantizer bench itself, which finds each threshold on ``y`` by successive approximation
       to within 1 mV

No deck that feeds the model runs at or next to 6.0 pF, the input at which ``agree_ff`` compares
the model with the transistors. The capacitance run takes the sweep's low end, and the two packet
runs sit near both ends of the range. The model moves ``Qsw + Cp vos`` beyond the plates each
packet, so the bench fits that line through the two packet runs: its slope is OTA1's offset in the
loop and its value at an empty node is the switches' charge. The model then meets both packet runs
exactly, and 6.0 pF lies between them. The bench prints each run's node, residue and virtual ground
at the end of phase 2 (``packet_node_3u_pf``, ``packet_residue_3u_fc``, ``virtual_ground_3u_mv``
and the same for 11 units). The virtual ground is printed only, because the charge that the node
draws also holds the amplifier's finite gain and settling, which the slope takes in.

It then builds the model with ``benches/model_sweep.sv``, which converts a list of inputs, and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``inl_ff``
     - 4 to 8 pF in steps of at most 0.01 of the run's own unit, without noise: the worst distance
       of a code from the line through the 4.0 and 8.0 pF codes
   * - ``noise_ff``
     - standard deviation of 300 conversions at 6 pF with noise on
   * - ``agree_ff``
     - the model's reading at 6.0 pF against a transistor conversion (``benches/conversion.spice``),
       in the plain runs only

The noise figure is an estimate from ``.noise`` plus kT/C, because ngspice has no periodic noise
analysis and its devices are silent in transient. It is the spread of whole codes, so it includes
the code's own rounding: with kT/C alone the model gives 0.20 fF at 6 pF with the nominal bank.

Run it at one corner with::

    signoff sim signoff/cdc.toml model --corner tt --samples 0 --out build/signoff/model-tt
