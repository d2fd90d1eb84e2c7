# Wickstart

Wickstart is a cold-start hard macro on SKY130 for a battery-less microcontroller fed by a body-worn
thermoelectric generator. A four-stage inductive ring of native NMOS oscillates from the raw source,
a six-stage Dickson multiplier driven by the ring's antiphase drains charges a 20 pF auxiliary rail,
and a power-good detector on that rail enables the chip's main boost converter. Once the converter's
1.8 V output is up, a sky130_fd_sc_hd sequencer debounces power-good, waits a set count and runs a
negative charge pump that pulls the ring's native footer below ground, so the oscillator stops
drawing from the source.

```
 source --5 ohm-- vin --+-- 4 x ind100n --> d13, d24 [ring4] src --[footer]-- vss
                        |      gates: C from drain k-1, R to vb        | gate vg
                        +--[rgate]-----------------------------------+-- vg
                        +--[dickson6] (first device gated by vg) --> vaux --[caux 20 pF]
                                                                      +--[aclamp]
                                                                      +--[pgood]--> en (converter)
                                                                      +--[lshift]--> pg18
 vdd18, clk, rst_n --> [handover_seq] <-- pg18       phi, phib --> [negpump] --> vg
                              +--> done
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | thermoelectric source, 120 to 300 mV open circuit behind 5 ohm |
| vss | ground | |
| vaux | inout | auxiliary rail on 20 pF; the converter must hold it at 1.0 V once vdd18 is up |
| en | out | power-good, converter enable, 0 to vaux |
| vdd18 | supply | converter output, 1.62 to 1.98 V |
| clk | in | sequencer clock from the chip, 50 MHz |
| rst_n | in | sequencer reset, active low |
| done | out | hand-over finished, 1.8 V domain |

The chip must meet three pin requirements. The converter holds vaux at 1.0 V once vdd18 is up,
because pgood alone would drain the rail and drop en. clk keeps running at 1 MHz or more for as long
as done is high, because vg stays below ground only while the negative pump is clocked: rgate pulls
it back to the source. With clk at 1 MHz (phi at 500 kHz) the input current after shut-down is
0.13 uA at ff_hot, 70 C and 300 mV (bench off, row off_current_slow_clock). How long the footer
stays off after the clock stops was measured only for the first cut's narrower footer. rst_n is
released only once vdd18 is up, because the level shifter's output can be high while vdd18 ramps.

## Design

We run the ring's natives at L = 0.65 um, in the upper nvt model bin, where the threshold is near
+0.09, +0.04 and -0.03 V at ss_cold, tt and ff_hot. Tying each gate to the previous drain, as the
reference paper does, puts the device at the edge of triode at ff_hot, and the ring then has no gain
left for the pump's load. Each gate of ring4 is therefore coupled from the previous drain through a
4.7 pF MIM capacitor, over ten times its own gate capacitance (coupling ratio 0.92 to 0.95 at f0,
budget bench), and biased through 15 kOhm of
res_xhigh_po to an inner node vb. Two stacked diode-connected natives at the ring's L set vb above src
and are fed from the four drains through 15 kOhm each. They follow the threshold, so the gate
overdrive holds across corners (vb sits 67, 41 and 23 mV above src at ss_cold, tt and ff_hot from
120 mV, bench startup). The bias settles within 0.26 us of a source step (bench osc).

| Block | Sizes | Reason |
|---|---|---|
| ring4 | 140 um by 0.65 um of native a stage as four 35 um units, 4.7 pF coupling as four 24 by 24 um MIM plates, 15 kOhm gate and feed resistors, two 100 um replica diodes | gain at ff_hot with the pump attached, bias settling within 0.5 us |
| dickson6 | 48 um end devices and 10 um inner diodes at L = 0.9 um, 0.4 pF a stage in two 10 by 10 um halves | zero-bias load at ff_hot against rise time at ss_cold |
| footer | six 100 um by 0.5 um natives of ten 10 um fingers | under 10 mV drop at ff_hot with vg at 0.8 vin |
| rgate | 10 MOhm of res_xhigh_po, 6 pF to vin | off current and retry time, vg at 0.8 vin after a step |

Start-up is mapped with the small-signal admittance between d13 and d24 at the core's operating point
(bench startup). Where its imaginary part crosses zero, a negative real part means that the ring grows.
From 120 mV it is -0.61, -0.86 and -0.61 mS at ff_hot, tt and ss_cold, and 20 mismatch samples at
ff_hot lie between -0.625 and -0.599 mS (signoff sim of bench startup on the design's schematic).
The budget script (equations (4) and (6) of the reference paper) keeps the paper's V_G = V_D case as
its reference and adds the drawn bias, where the coupling ratio (0.92 at ff_hot) scales gm and the
inductor, pump and bias resistors load each drain.

dickson6 takes its clock from the two antiphase drain pairs, with every pump capacitor split in
halves over the two in-phase drains so that the four tanks stay equal. From 150 mV the rail reaches
0.8 V in 3.2, 6.5 and 3.5 us at tt, ss_cold and ff_hot (bench rise). From 120 mV at ss_cold the pump
is at its weakest. The rail is at 0.60 V after 10 us (bench rise run to 10 us at ss_cold from 120 mV,
outside CI), and in the whole macro en rises at 19.6 us and the ring is off at 22.5 us (bench macro
at ss_cold).

pgood compares the mirrored current of a standard-threshold device with a low-threshold stack, both
gated by vaux, and needs no bias circuit to start. Once pg is high, extensions switch into both
branches, so the same comparison releases pg at a defined level, 83 to 140 mV below the rising trip.
The mirror is small, so en rises at vaux = 0.72 V on the real ramp at tt and ss_cold, where a slow
ramp trips it at 0.63 and 0.67 V (benches rise and pgood). aclamp holds vaux at or below 1.78 V from
a 300 mV source at every corner when the converter is absent, and draws at most 0.66 nA at 1.0 V
(benches rail and clamp). It compares a stack of two diode-connected PMOS against a low-threshold
NMOS held off, whose leakage tracks the stack's over process and temperature, and drives a small
shunt from the node between them.

Transient analysis in ngspice is noiseless, so every start-up bench injects a seeded trrandom current
at d13 of 0.80 uA rms with 0.4 ns steps, the ring's own equivalent noise current over 0 to 1.26 GHz
(twice f0) from bench noise at tt. The kit's poly body is a voltage-dependent resistor, which .noise
treats as silent. Bench noise therefore adds a thermal-noise stand-in for each of the eight ring
resistors, which raises the figure from 0.79 to 0.80 uA (bench noise at tt, with and without them).

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads. No block is
drawn yet, so no figure comes from an extracted layout, and the rows that the specification judges
extracted stand on the schematic until the layouts exist (see `signoff/pending`). The table is the
one that `make test` (the README's test command, through `.ci/run`) wrote on a clean clone of commit
7db89c3 with an empty HOME. That whole `.ci/run` took 23.6 minutes on 8 cores (1154 s for the rows,
227 s for the planted faults) and ended SIGNOFF PASS. The same run on be957a1, before a change of
comments, the macro run limit and the regenerated stored model parameters, gave the same table in
21.6 minutes. "Worst" is the figure nearest its limit over the corners and samples that the row runs
at.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sustained oscillation from a 120 mV source, differential peak-to-peak swing at the end of the run | at least 30 | 329.43 | mV | ff_hot vsrc=0.12 | 329.43 | 446.26 | met on the schematic |
| Auxiliary rail reaches 0.8 V after a 150 mV source step | at most 8 | 6.5366 | us | ss_cold vsrc=0.15 | 3.237 | 6.5366 | met on the schematic |
| Source power from 150 mV during start-up | at most 0.6 | 0.066058 | mW | tt vsrc=0.15 | 0.066058 | 0.066058 | met on the schematic |
| Start-up from an 80 mV source | at least 30 | 138.18 | mV | tt vsrc=0.08 | 138.18 | 138.18 | met on the schematic (stretch) |
| Measured minimum supply for sustained oscillation less the start-up budget | no limit | 5.499 | mV | tt | 2.9194 | 6.6996 | measured on the schematic (stretch) |
| Power-good rising trip point, untrimmed | at least 0.55, at most 0.75 | 0.60506 | V | ff_hot | 0.60506 | 0.66753 | met on the schematic |
| Power-good rising trip point under mismatch, untrimmed | at least 0.55, at most 0.75 | 0.57744 | V | ff_hot sample 12 | 0.57744 | 0.70774 | met on the schematic |
| Highest power-good output while a fast auxiliary ramp is below 0.5 V | at most 0.15 | 0.067032 | V | ff_hot | 0.021018 | 0.067032 | met on the schematic |
| Input current magnitude after shut-down from 300 mV at 70 C, auxiliary rail held at 1.0 V | at most 5 | 0.2016 | uA | ff_hot temp=70 vsrc=0.3 | 0.095746 | 0.2016 | met on the schematic |
| Source step to oscillator shut-down, whole macro with its sequencer | at most 12 | 5.2132 | us | tt | 5.2132 | 5.2132 | met on the schematic |
| Ring swing after hand-over, whole macro with its sequencer, from each corner's source | at most 1 | 0.0034325 | mV | ss_cold | 1.4143e-05 | 0.0034325 | met on the schematic |
| Model auxiliary rise time against the transistors | at most 20 | 11.18 | % | tt | 11.18 | 11.18 | met on the schematic |
| Sequencer self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Sequencer outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack at the slow library corner with a 5% derate | at least 0 | 3.802 | ns | tt | 3.802 | 3.802 | met |
| Worst hold slack at the fast library corner with a 5% derate | at least 0 | 0.2107 | ns | tt | 0.2107 | 0.2107 | met |
| Detailed-routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Real part of the admittance between the antiphase drains where its imaginary part crosses zero, analog core at its operating point from 120 mV | at most -0.3 | -0.61265 | mS | ff_hot vsrc=0.12 | -0.85757 | -0.61265 | met on the schematic |
| Start-up conductance from 120 mV under mismatch | at most 0 | -0.60109 | mS | ff_hot vsrc=0.12 sample 19 | -0.62718 | -0.60109 | met on the schematic |
| Gate bias common mode within 10% of its final level after a source step | at most 0.5 | 0.26 | us | tt vsrc=0.12 | 0.26 | 0.26 | met on the schematic |
| Auxiliary rail level at which en rises on the start-up ramp from a 150 mV source | at most 0.75 | 0.72184 | V | ss_cold vsrc=0.15 | 0.67003 | 0.72184 | met on the schematic |
| Power-good falling level on a slow auxiliary ramp down | at least 0.3 | 0.49699 | V | tt | 0.49699 | 0.52747 | met on the schematic |
| Power-good rising trip less its falling level | at least 50 | 83.132 | mV | ff_hot | 83.132 | 140.05 | met on the schematic |
| Power-good rising trip less its falling level under mismatch | at least 50 | 63.243 | mV | ff_hot sample 13 | 63.243 | 159.07 | met on the schematic |
| Pump current into the auxiliary rail held at 0.8 V, from a 150 mV source | at least 0.2 | 0.81004 | uA | ss_cold vsrc=0.15 | 0.81004 | 1.839 | met on the schematic |
| Highest auxiliary rail from a 300 mV source with the converter absent | at most 1.98 | 1.7487 | V | ss_cold vsrc=0.3 | 1.6748 | 1.7487 | met on the schematic |
| Rail clamp current with the auxiliary rail held at 1.0 V | at most 10 | 0.65959 | nA | ff_hot | 0.003013 | 0.65959 | met on the schematic |
| Start-up gain gms/gmd over the minimum of equation (4) of the reference paper, at the drawn size and gate bias with the coupling ratio, the inductor, pump and bias loads, from 120 mV less its drops | at least 1.2 | 1.2095 |  | ff_hot vsrc=0.12 | 1.2095 | 1.7457 | met on the schematic |
| Highest pg18 with vdd18 and rst_n up and the source still absent | at most 0.18 | 0.003429 | V | ff_hot | 0.0031437 | 0.003429 | met on the schematic |
| Largest ring swing in the 1.5 us after a source step that follows the chip supply and reset | at least 30 | 417.69 | mV | ss_cold | 417.69 | 1351.5 | met on the schematic |
| Level-shifter output with vdd18 up and no auxiliary rail, block alone | at most 0.2 | 4.2418e-05 | V | ff_hot | 4.5652e-08 | 4.2418e-05 | met on the schematic |
| Ring swing after the logic supply collapses with the footer gate pumped below ground | at least 30 | 221.95 | mV | ss_cold | 221.95 | 221.95 | met on the schematic |
| Footer gate after shut-down | at least -2.5, at most -0.6 | -1.1232 | V | ss_cold temp=70 vsrc=0.3 | -1.9173 | -1.1232 | met on the schematic |
| Input current after shut-down with clk at its 1 MHz minimum (phi at 500 kHz), from 300 mV at 70 C | at most 5 | 0.30998 | uA | ss_cold temp=70 tphi=2e-06 vsrc=0.3 | 0.11976 | 0.30998 | met on the schematic |

The long benches print their own CPU time. In that run they took:

| Bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|
| macro | 337 | 924 | 275 |
| rail | 262 | 256 | 258 |
| rise | 115 | 242 | 129 |
| off, 70 C | 163 | 166 | 183 |
| early | 150 | 142 | 143 |
| osc, 120 mV | 107 | 103 | 107 |
| vddmin (simulations) | 132 | 148 | 136 |
| model (simulations) | 271 | | |

## Use

`make` runs the whole macro at the typical corner. `make test` builds the sequencer netlist, runs the
unit tests (pytest and the sequencer's own checks) and then `signoff run` on every configuration in
`signoff/`. Rows that are not met yet are listed in `signoff/pending`, which CI prints.

Two targets run outside CI. `make crossings` runs each block's shortest bench once at corners that
cross the conditions of ss_cold and ff_hot, and writes `doc/crossings.md`. `make model-params`
regenerates the model's stored parameters at tt, `tests/cases/model_params_tt.txt`, which the
sequencer's testbench reads.

The project needs these tools on the path: `signoff` (the sign-off command), ngspice, Yosys,
Icarus Verilog, Magic, Netgen and KLayout (which `signoff` runs for DRC and LVS), Python 3 with
numpy, pytest and matplotlib, GNU make, and the SKY130 kit under `$PDK_ROOT`. The block pictures
use the klayout module of `$PYTHON_EXE`.
Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is
on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the top level wickstart.spice |
| rtl/ | the sequencer in SystemVerilog |
| synth/ | Yosys script and the writer of the sequencer's transistor netlist |
| bench/ | ngspice testbenches, named as the rows name them |
| budget/ | start-up budget after equations (4) and (6) of the reference paper, its sweep and the vddmin search |
| model/ | real-number model of the macro, its parameter extraction and its comparison with the transistors |
| sim/ | the ngspice runner shared by budget/ and model/ |
| crossings/ | corners and script of `make crossings` |
| flow/ | the sequencer's OpenROAD flow script, constraints and its figures |
| layout/ | one Magic script a drawn block, placing the kit's device generators and wiring them |
| mk/ | make fragments for the sequencer, the layouts, the crossings and the datasheet plots |
| tests/ | pytest tests, sequencer testbenches, test inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | datasheet and its plots with their scripts, design review table, design failures and the crossed-corner figures |

The reference for the start-up budget is "Analysis and Design of Ultra-Low-Voltage Inductive Ring
Oscillators for Energy-Harvesting Applications" by M. B. Machado, M. C. Schneider and
C. Galup-Montoro, Section III.
