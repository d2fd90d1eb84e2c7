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

The datasheet, with the macro's figures and plots, is `doc/datasheet.md`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vin | in | thermoelectric source, 120 to 300 mV open circuit behind 5 ohm; at ff_hot a 120 mV source does not hand over, because the rail settles below the power-good trip |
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
120 mV, bench startup). The bias settles within 0.26 to 0.31 us of a source step (bench osc).

| Block | Sizes | Reason |
|---|---|---|
| ring4 | 140 um by 0.65 um of native a stage as four 35 um units, 4.7 pF coupling as four 24 by 24 um MIM plates, 15 kOhm gate and feed resistors, two 100 um replica diodes | gain at ff_hot with the pump attached, bias settling within 0.5 us |
| dickson6 | 48 um end devices and 10 um inner diodes at L = 0.9 um, 0.4 pF a stage in two 10 by 10 um halves | zero-bias load at ff_hot against rise time at ss_cold |
| footer | six 100 um by 0.5 um natives of ten 10 um fingers | under 10 mV drop at ff_hot with vg at 0.8 vin |
| rgate | 10 MOhm of res_xhigh_po, 6 pF to vin | off current and retry time, vg at 0.8 vin after a step |

Start-up is mapped with the small-signal admittance between d13 and d24 at the core's operating point
(bench startup). Where its imaginary part crosses zero, a negative real part means that the ring grows.
From 120 mV it is -0.59, -0.83 and -0.58 mS at ff_hot, tt and ss_cold, and 20 mismatch samples at
ff_hot lie between -0.602 and -0.578 mS (bench startup, extracted, in the run of the Results).
The budget script (equations (4) and (6) of the reference paper) keeps the paper's V_G = V_D case as
its reference and adds the drawn bias, where the coupling ratio (0.92 at ff_hot) scales gm and the
inductor, pump and bias resistors load each drain.

dickson6 takes its clock from the two antiphase drain pairs, with every pump capacitor split in
halves over the two in-phase drains so that the four tanks stay equal. From 150 mV the rail reaches
0.8 V in 3.3, 6.8 and 3.4 us at tt, ss_cold and ff_hot (bench rise, extracted). From 120 mV at
ss_cold the pump is at its weakest, and in the whole macro en rises at 25.2 us and the ring is off at
28.0 us (bench macro at ss_cold, extracted).

pgood compares the mirrored current of a standard-threshold reference with a low-threshold stack,
both gated by vaux, and needs no bias circuit to start. Each side has a part that always conducts
and a part that a switch at its drain end takes out while pg is high, so the current ratio moves by
about 1.8 at once and pg falls 85 to 145 mV below its rising trip. The switched parts carry most of
the current before the trip, in short channels that keep up with the start-up ramp. The switches
follow pgb, which leads en, so the detector finishes its transition before the converter's 1 uA
start load can pull the rail back. On a source rising at 0.5 mV/us behind 200 kOhm with that load
switched by en, en rises exactly once at every corner and in every mismatch sample. The output
pull-up is a standard-threshold PMOS, and below about 0.4 V the first inverter's standard NMOS
cannot switch, so on a slow ramp from 0 V pg stays below half of vaux at every corner. At ss_cold
below about 0.2 V the devices pass femtoamperes, too little to act within the bench's ramp, and pg
there follows the capacitive division of its node, a quarter of vaux with the fast-edge hold
capacitor and 0.4 of it without (runs outside CI on an earlier detector).

The trip falls by about 75 mV from 0 to 70 C at ss, and the mirror sets most of its mismatch. The
mirror is 10 by 1.8 um, so over 20 mismatch samples at 70 C the trip stays between 0.561 and 0.598 V
at tt, ss and ff, while the ss, 0 C trip stays at 0.660 V, where the rail from a 120 mV source
still crosses it. en rises at vaux = 0.719, 0.731 and 0.672 V on the start-up ramp at tt, ss_cold
and ff_hot, where a quasi-static ramp trips the detector at 0.627, 0.660 and 0.585 V, and the
detector draws at most 0.161 uA with vaux at 0.8 V (benches rise and pgood).

aclamp holds vaux at or below 1.75 V from a 300 mV source at every corner when the converter is
absent, and draws at most 0.66 nA at 1.0 V (benches rail and clamp). It compares a stack of two
diode-connected PMOS against a low-threshold NMOS held off, whose leakage tracks the stack's over
process and temperature, and drives a small shunt from the node between them.

Transient analysis in ngspice is noiseless, so every start-up bench injects a seeded trrandom current
at d13 of 0.80 uA rms with 0.4 ns steps, the ring's own equivalent noise current over 0 to 1.26 GHz
(twice f0) from bench noise at tt. The kit's poly body is a voltage-dependent resistor, which .noise
treats as silent. Bench noise therefore adds a thermal-noise stand-in for each of the eight ring
resistors, which raises the figure from 0.79 to 0.80 uA (bench noise at tt, with and without them,
on the schematic before the ring was drawn; the noise bench is not part of CI).

## Layout

ring4, dickson6 and the footer are drawn, each by a short Magic script in `layout/` that places the
kit's device generators and wires them by hand. `make layout` writes their GDS and extracted
netlists under `build/layout/`, none of which is committed.

- ring4 has its four stages in two rows of two-finger units (17.5 um fingers at L = 0.65 um),
  ABCD DCBA above DCBA ABCD, with a two-finger dummy on src at each row end. Every unit has the same
  drain and gate strap. The sixteen 24 by 24 um coupling plates form a common-centroid 4 by 4 array
  whose rows each hold stages of one phase, the eight 15 kOhm resistors form one row with a dummy at
  each end, and the replica diodes sit in a third device row inside the same guard ring.
- dickson6 has its phase A capacitors in an upper row and its phase B capacitors in a lower row,
  shifted by half a stage, so the two phase plates are equal (18.8 fF to vss each). The seven
  natives sit between the rows, each between the two pump nodes that it joins.
- The footer has its six units in two rows of three, with the src bus between the rows, the vg
  straps at both finger ends and a vss guard ring around the array.

Each drawn block has its own configuration (`signoff/ring4.toml`, `signoff/dickson6.toml`,
`signoff/footer.toml`) with one row on the block alone. There `signoff run` checks DRC in the
kit's KLayout deck and in Magic, LVS against the block's schematic, and the row at tt, ss_cold and
ff_hot on its own capacitance extraction. The macro's configuration simulates the same layouts from
`make layout`'s flat capacitance extraction, in which `layout/merge_fingers.py` merges each device's
parallel fingers into devices of at most 100 um, so the long benches run one instance a device
rather than one a finger. signoff matches that netlist to the schematic as well.

| Block | Area (um2) | Extracted wiring (fF) | Row of its own configuration | Limit | Worst |
|---|---|---|---|---|---|
| ring4 | 15396 | 1666.5 | start-up conductance of the ring alone from 120 mV | at most -0.3 mS | -0.722 mS at ss_cold |
| dickson6 | 3054.8 | 215.3 | open-circuit output at the ring's weakest swing | at least 0.8 V | 0.813 V at tt |
| footer | 823.6 | 225.5 | drop with the ff_hot ring current and vg at 0.8 of 120 mV | at most 10 mV | 10.68 mV at ss_cold, pending |

The areas, wiring and worst figures are from the clean-clone run of the Results.

## Results

The table is the one that `make test` (the README's test command, through `.ci/run`) wrote on a
clean clone of commit 566b9d9 with an empty HOME. That whole `.ci/run` took 27.9 minutes on
8 cores. The macro's configuration ended SIGNOFF PASS (1430 s for the rows, 232 s for the planted
faults), ring4 and dickson6 ended SIGNOFF PASS, and the footer ended SIGNOFF OPEN because its own
row stands on the pending list. The commits after 566b9d9 change documents and plots only. "Worst"
is the figure nearest its limit over the corners and samples that the row runs at.

The longest single run is the macro bench at ss_cold (1141 CPU s), and the planted faults follow
the rows.

The Netlist column says what each figure was simulated on. "extracted" means that the bench holds
ring4, dickson6 and the footer as their extracted layouts (capacitance only, fingers merged) and
every other block as its schematic, with junction areas and estimated wire loads. "schematic"
means that the bench holds no drawn block. "extracted alone" is the drawn block's own
configuration on signoff's own extraction. signoff's Status reads "on the schematic" whenever any
block of the bench is still a schematic, which in the macro's configuration is every row.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| Sustained oscillation from a 120 mV source, differential peak-to-peak swing at the end of the run | at least 30 | 323.76 | mV | ff_hot vsrc=0.12 | 323.76 | 439.98 | extracted | met on the schematic |
| Auxiliary rail reaches 0.8 V after a 150 mV source step | at most 8 | 6.786 | us | ss_cold vsrc=0.15 | 3.3483 | 6.786 | extracted | met on the schematic |
| Source power from 150 mV during start-up | at most 0.6 | 0.067092 | mW | tt vsrc=0.15 | 0.067092 | 0.067092 | extracted | met on the schematic |
| Start-up from an 80 mV source | at least 30 | 126.24 | mV | tt vsrc=0.08 | 126.24 | 126.24 | extracted | met on the schematic (stretch) |
| Measured minimum supply for sustained oscillation less the start-up budget | no limit | 4.9068 | mV | tt | 4.9068 | 7.4846 | extracted | measured on the schematic (stretch) |
| Power-good rising trip point, untrimmed | at least 0.55, at most 0.75 | 0.58464 | V | ff_hot | 0.58464 | 0.65984 | schematic | met on the schematic |
| Power-good rising trip point under mismatch, untrimmed | at least 0.55, at most 0.75 | 0.56093 | V | ff_hot sample 12 | 0.56093 | 0.66962 | schematic | met on the schematic |
| Highest power-good output while a fast auxiliary ramp is below 0.5 V | at most 0.15 | 0.10202 | V | ss_cold | 0.060034 | 0.10202 | schematic | met on the schematic |
| Input current magnitude after shut-down from 300 mV at 70 C, auxiliary rail held at 1.0 V | at most 5 | 0.20191 | uA | ff_hot temp=70 vsrc=0.3 | 0.094997 | 0.20191 | extracted | met on the schematic |
| Source step to oscillator shut-down, whole macro with its sequencer | at most 12 | 5.3328 | us | tt | 5.3328 | 5.3328 | extracted | met on the schematic |
| Ring swing after hand-over, whole macro with its sequencer, from each corner's source | at most 1 | 0.0085174 | mV | ss_cold | 0.0027484 | 0.0085174 | extracted | met on the schematic |
| Model auxiliary rise time against the transistors | at most 20 | 11.41 | % | tt | 11.41 | 11.41 | extracted | met on the schematic |
| Sequencer self-checking bench around the model | at most 0 | 0 |  | tt | 0 | 0 | logic | met |
| Sequencer outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | logic | met |
| Worst setup slack at the slow library corner with a 5% derate | at least 0 | 3.802 | ns | tt | 3.802 | 3.802 | logic | met |
| Worst hold slack at the fast library corner with a 5% derate | at least 0 | 0.2107 | ns | tt | 0.2107 | 0.2107 | logic | met |
| Detailed-routing violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | logic | met |
| Real part of the admittance between the antiphase drains where its imaginary part crosses zero, analog core at its operating point from 120 mV | at most -0.3 | -0.58374 | mS | ss_cold vsrc=0.12 | -0.82978 | -0.58374 | extracted | met on the schematic |
| Start-up conductance from 120 mV under mismatch | at most 0 | -0.58212 | mS | ff_hot vsrc=0.12 sample 5 | -0.59831 | -0.58212 | extracted | met on the schematic |
| Gate bias common mode within 10% of its final level after a source step | at most 0.5 | 0.31 | us | tt vsrc=0.12 | 0.26 | 0.31 | extracted | met on the schematic |
| Auxiliary rail level at which en rises on the start-up ramp from a 150 mV source | at most 0.75 | 0.73118 | V | ss_cold vsrc=0.15 | 0.67172 | 0.73118 | extracted | met on the schematic |
| Power-good falling level on a slow auxiliary ramp down | at least 0.3 | 0.46698 | V | ff_hot | 0.46698 | 0.54848 | schematic | met on the schematic |
| Power-good rising trip less its falling level | at least 50 | 110.85 | mV | tt | 110.85 | 117.66 | schematic | met on the schematic |
| Power-good rising trip less its falling level under mismatch | at least 50 | 86.212 | mV | ff_hot sample 17 | 86.212 | 141.85 | schematic | met on the schematic |
| Power-good rising trip point under mismatch at 70 C, untrimmed | at least 0.55, at most 0.75 | 0.56057 | V | ss_cold temp=70 sample 19 | 0.56057 | 0.59784 | schematic | met on the schematic |
| en edges after its first rise, rail fed through 200 kOhm from a slow source ramp with the converter's start load switched by en | at most 0 | 0 |  | tt | 0 | 0 | schematic | met on the schematic |
| en edges after its first rise under the converter's start load, under mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | schematic | met on the schematic |
| Highest power-good output less half of the auxiliary rail while a slow ramp from 0 V is below 0.5 V | at most 0 | -1.0938e-10 | V | ff_hot | -1.4819e-10 | -1.0938e-10 | schematic | met on the schematic |
| Power-good current with pg high and the auxiliary rail held at 0.8 V | at most 0.2 | 0.16063 | uA | ff_hot | 0.075535 | 0.16063 | schematic | met on the schematic |
| Pump current into the auxiliary rail held at 0.8 V, from a 150 mV source | at least 0.2 | 0.76842 | uA | ss_cold vsrc=0.15 | 0.76842 | 1.7753 | extracted | met on the schematic |
| Highest auxiliary rail from a 300 mV source with the converter absent | at most 1.98 | 1.7521 | V | ss_cold vsrc=0.3 | 1.6742 | 1.7521 | extracted | met on the schematic |
| Rail clamp current with the auxiliary rail held at 1.0 V | at most 10 | 0.65959 | nA | ff_hot | 0.003013 | 0.65959 | schematic | met on the schematic |
| Start-up gain gms/gmd over the minimum of equation (4) of the reference paper, at the drawn size and gate bias with the coupling ratio, the inductor, pump and bias loads, from 120 mV less its drops | at least 1.2 | 1.2053 |  | ff_hot vsrc=0.12 | 1.2053 | 1.7118 | extracted | met on the schematic |
| Highest pg18 with vdd18 and rst_n up and the source still absent | at most 0.18 | 0.003429 | V | ff_hot | 0.0031437 | 0.003429 | extracted | met on the schematic |
| Largest ring swing in the 1.5 us after a source step that follows the chip supply and reset | at least 30 | 410.1 | mV | ss_cold | 410.1 | 1349.5 | extracted | met on the schematic |
| Level-shifter output with vdd18 up and no auxiliary rail, block alone | at most 0.2 | 4.2418e-05 | V | ff_hot | 4.5652e-08 | 4.2418e-05 | schematic | met on the schematic |
| Ring swing after the logic supply collapses with the footer gate pumped below ground | at least 30 | 228.85 | mV | ss_cold | 228.85 | 228.85 | extracted | met on the schematic |
| Footer gate after shut-down | at least -2.5, at most -0.65 | -1.1235 | V | ss_cold temp=70 vsrc=0.3 | -1.9171 | -1.1235 | extracted | met on the schematic |
| Input current after shut-down with clk at its 1 MHz minimum (phi at 500 kHz), from 300 mV at 70 C | at most 5 | 0.31352 | uA | ss_cold temp=70 tphi=2e-06 vsrc=0.3 | 0.12067 | 0.31352 | extracted | met on the schematic |
| Real part of the admittance between the joined antiphase drains where its imaginary part crosses zero, ring alone with its stage inductors from 120 mV | at most -0.3 | -0.72215 | mS | ss_cold vsrc=0.12 | -1.3614 | -0.72215 | ring4 extracted alone | met |
| Open-circuit pump output with both phases at the ring's weakest drain swing | at least 0.8 | 0.8135 | V | tt | 0.8135 | 0.87863 | dickson6 extracted alone | met |
| Footer drop with the ring's highest supply current and the gate at 0.8 of a 120 mV source | at most 10 | 10.682 | mV | ss_cold vsrc=0.12 | 5.9741 | 10.682 | footer extracted alone | missed |

Five planted faults ran in that run, each a patch that signoff applies to a copy of the project.
Each one turned its row from met to missed:

| Patch | Slip | Caught by | Figure under the fault |
|---|---|---|---|
| tests/faults/ring4_row_b_gates.patch (layout) | row b's gate vias take row a's stage order, so those units see their own drain's phase | ring4_startup_conductance (ring4's configuration) | +0.51 to +1.30 mS; LVS sees it too |
| tests/faults/pump_diode_reversed.patch (circuit, drawn in both views) | the third inner pump diode is strapped on its source side | open_output (dickson6's configuration) | 0.565 to 0.654 V |
| tests/faults/footer_gate_on_src.patch (circuit, drawn in both views) | the upper footer row's gates sit on src | off_current | 779 to 1057 uA |
| tests/faults/pgood_lvt_pullup.patch (circuit) | the detector's output pull-up is a low-threshold PMOS, which leaks at Vsg = 0 | pg_low_hold | +0.107 V at tt and +0.150 V at ff_hot |
| tests/faults/debounce_no_restart.patch (logic) | a low pg no longer restarts the debounce count | seq_bench | 3 failures |

The pump fault also moves the model's pump figures. In the model bench's pump run at tt, outside
CI, the open-circuit output falls from 0.914 to 0.796 V and the output resistance rises from 67 to
138 kOhm.

The long benches print their own CPU time. In that run they took:

| Bench | tt (s) | ss_cold (s) | ff_hot (s) |
|---|---|---|---|
| macro | 404 | 1141 | 375 |
| rail | 307 | 302 | 292 |
| rise | 134 | 262 | 131 |
| off, 70 C | 175 | 175 | 181 |
| early | 136 | 156 | 188 |
| osc, 120 mV | 115 | 110 | 116 |
| vddmin (simulations) | 137 | 150 | 136 |
| model (simulations) | 305 | | |
| pgood, nominal run of the 41 a corner | 10.8 | 8.1 | 10.3 |

## Use

`make` runs the whole macro at the typical corner. `make test` builds the sequencer netlist and the
drawn blocks' layouts, then runs the unit tests (pytest and the sequencer's own checks) and
`signoff run` on every configuration in `signoff/`, side by side. Rows that are not met yet are
listed in `signoff/pending`, which CI prints. `make layout` builds only the layouts and their
extracted netlists.

Some targets run outside CI. `make crossings` runs each block's shortest bench once at corners that
cross the conditions of ss_cold and ff_hot, and writes `doc/crossings.md`. With
`CROSSING_BENCHES=pgood` it runs that bench alone and keeps the other benches' rows, each with the
commit that it ran on. `make model-params`
regenerates the model's stored parameters at tt, `tests/cases/model_params_tt.txt`, which the
sequencer's testbench reads. `make datasheet-sweep` runs the off bench over temperature and source,
and `make datasheet-plots` then draws the datasheet's plots in `doc/img/` from that sweep and from
the folder of the macro's sign-off run (`DATASHEET_RUN`, by default `build/signoff/wickstart`).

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
