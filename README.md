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
                        |                                            | gate vg
                        +--[rgate]-----------------------------------+-- vg
                        +--[dickson6] (first device gated by vg) --> vaux --[caux 20 pF]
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
it back to the source, and at ff_hot the footer passes 0.5 uA some 41 us after the last clock edge
(scratch runs of the off bench's circuit outside CI; 167 kHz was too slow there and 250 kHz held it). rst_n is
released only once vdd18 is up, because the level shifter's output can be high while vdd18 ramps.

RESULTS_TABLE

## Use

`make` runs the whole macro at the typical corner. `make test` builds the sequencer netlist, runs the
unit tests (pytest and the sequencer's own checks) and then `signoff run` on every configuration in
`signoff/`. Rows that are not met yet are listed in `signoff/pending`, which CI prints.

The project needs these tools on the path: `signoff` (the sign-off command), ngspice, Yosys,
Icarus Verilog, Python 3 with numpy and pytest, GNU make, and the SKY130 kit under `$PDK_ROOT`.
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
| tests/ | pytest tests, sequencer testbenches, test inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review table and design failures |

The reference for the start-up budget is "Analysis and Design of Ultra-Low-Voltage Inductive Ring
Oscillators for Energy-Harvesting Applications" by M. B. Machado, M. C. Schneider and
C. Galup-Montoro, Section III.
