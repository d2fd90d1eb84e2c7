# Wickstart datasheet

Wickstart is a cold-start hard macro on SKY130 for a battery-less microcontroller fed by a
body-worn thermoelectric generator. From a 120 to 300 mV source it starts a four-stage inductive
ring of native NMOS, pumps a 20 pF auxiliary rail with a six-stage Dickson multiplier and raises
the converter enable once the rail is good. Once the chip's converter has brought up the 1.8 V
domain, its sequencer pulls the ring's footer below ground, and the macro then draws well under a
microampere from the source.

Every figure below names the run that made it. Unless a line says otherwise it comes from the
sign-off run that `make test` made through `.ci/run` on a clean clone of commit 7c7b6c2, with an
empty HOME (27.8 min on 8 cores). In that run ring4, dickson6 and the footer are simulated from
their extracted layouts (capacitance only), every other block from its schematic with junction
areas and estimated wire loads, and the sequencer as kit transistors. The four stage inductors are
a lumped 100 nH model with a Q of 8 at 500 MHz, outside the macro.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| vin | in | source | thermoelectric source behind its own resistance |
| vss | ground | | substrate and return |
| vaux | inout | auxiliary | 20 pF rail charged by the pump; the converter holds it at 1.0 V after vdd18 is up |
| en | out | auxiliary | power-good, converter enable, swings 0 to vaux |
| vdd18 | supply | 1.8 V | converter output, supplies the sequencer and the negative pump |
| clk | in | 1.8 V | sequencer clock, 1 to 50 MHz, kept running while done is high |
| rst_n | in | 1.8 V | sequencer reset, active low, released once vdd18 is up |
| done | out | 1.8 V | hand-over finished, the ring is being held off |

## Operating range

| Parameter | Min | Max | Unit |
|---|---|---|---|
| Source, open circuit, behind 5 ohm | 120 | 300 | mV |
| Logic supply vdd18 | 1.62 | 1.98 | V |
| Temperature | 0 | 70 | C |
| clk | 1 | 50 | MHz |

The corners are tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V, high R and C) and ff_hot (70 C, 1.98 V,
low R and C). Each row sets its own source level and temperature where the specification names
them.

## Start-up

| Figure | tt | ss_cold | ff_hot | Unit | From |
|---|---|---|---|---|---|
| Differential swing from 120 mV (row oscillation) | 439 | 433 | 323 | mV | bench osc, extracted |
| Ring frequency from 120 mV | 568 | 579 | 549 | MHz | bench osc, extracted |
| Start-up conductance at resonance from 120 mV | -0.83 | -0.584 | -0.589 | mS | bench startup, extracted |
| Lowest source for sustained oscillation | 73 to 75 | 76 to 78 | 99 to 101 | mV | bench vddmin, extracted |
| Gate bias settled after a 120 mV step | 0.31 | 0.26 | 0.26 | us | bench osc, extracted |
| Auxiliary rail to 0.8 V after a 150 mV step (row aux_rise) | 3.45 | 7.00 | 3.51 | us | bench rise, extracted |
| Source power from 150 mV during start-up (row source_power at tt) | 0.067 | 0.0474 | 0.114 | mW | bench rise, extracted |
| Differential swing from 80 mV (stretch row startup_80mv) | 126 |  |  | mV | bench osc, extracted |

The lowest source is bracketed by the vddmin bench, which runs at most four trials on the whole
analog core and judges each by the growth of the ring's envelope. It lies between the highest
trial that did not sustain oscillation and the lowest that did. The start-up budget of the
reference paper's equations (4) and (6) at the drawn bias gives 69.1, 69.5 and 94.8 mV at tt, ss_cold
and ff_hot (vddmin bench).

![Start-up of the whole macro at tt](img/startup_tt.png)

The plot shows the macro bench at tt from the source step: vaux rises, en follows once pgood trips,
the converter model raises vdd18 and then holds vaux at 1.0 V, the sequencer raises done, and vg
is pumped below ground, which stops the ring.

## Hand-over timing

The macro bench runs the whole macro with its sequencer from a source step to 150, 120 and 300 mV
at tt, ss_cold and ff_hot. The converter model raises vdd18 over 1 us from 0.5 us after en, and clk
runs at 50 MHz from en until 3 us after done, then at its 1 MHz minimum. With the slow clock the
negative pump refreshes vg less often, so vg relaxes from its lowest level (about -1.3 V at tt) and
settles higher, which the row off_current_slow_clock covers.

| Event after the source step | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| en rises | 2.58 | 22.0 | 0.408 | us |
| done rises | 5.00 | 24.4 | 2.84 | us |
| ring off (envelope below 1 mV) | 5.35 | 24.8 | 3.21 | us |

The specification's limit of 12 us applies at tt. The ring's swing after hand-over is at most
0.013 mV at every corner (row handover, at most 1 mV).

## Off current

After hand-over, with vaux held at 1.0 V and clk running, the input current from 300 mV at 70 C is:

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Input current, clk at 50 MHz (row off_current, at most 5 uA) | 0.142 | 0.095 | 0.202 | uA |
| Input current, clk at its 1 MHz minimum (row off_current_slow_clock) | 0.121 | 0.314 | 0.129 | uA |
| Footer gate vg (row off_gate) | -1.53 | -1.12 | -1.92 | V |

![Input current after shut-down over temperature and source](img/off_current.png)

The plot comes from `make datasheet-sweep` on commit 7c7b6c2, which runs the off bench at tt
and ff_hot for 0, 27 and 70 C and for 120 and 300 mV (8.3 min on 8 cores).

## Power-good

pgood is not drawn, so these figures are from its schematic.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Rising trip on a slow ramp (row pg_trip) | 0.628 | 0.668 | 0.605 | V |
| Rising trip over 20 mismatch samples (row pg_trip_mismatch) | 0.586 to 0.657 | 0.623 to 0.708 | 0.577 to 0.636 | V |
| Falling level (row pg_fall) | 0.497 | 0.527 | 0.522 | V |
| Hysteresis (row pg_hysteresis) | 131 | 140 | 83.1 | mV |
| vaux where en rises on the start-up ramp from 150 mV (row en_rise) | 0.714 | 0.719 | 0.669 | V |

![Rising trip of 20 mismatch samples at each corner](img/pg_trip_spread.png)

Each column of the plot holds the 20 mismatch samples of its corner, with their mean and three
sigma beside them. The band is the specification's 0.55 to 0.75 V.

## Area

| Block | Area (um2) | From |
|---|---|---|
| ring4 | 15396 | reported by `signoff run signoff/ring4.toml` (figure ring4.area_um2) |
| dickson6 | 3054.8 | reported by `signoff run signoff/dickson6.toml` (figure dickson6.area_um2) |
| footer | 823.64 | reported by `signoff run signoff/footer.toml` (figure footer.area_um2) |
| handover_seq | 2500 | the die of the sequencer's OpenROAD flow, 50 by 50 um (flow/config.mk) |

The macro's top level, caux, aclamp, pgood, lshift, rgate and negpump are not drawn yet, so no
area of the whole macro is reported. The drawn blocks and the sequencer's die add up to 21774 um2.
caux alone will take about 10000 um2 of MIM (20 pF at the kit's 2 fF/um2), which is an estimate
and not a reported area.

![ring4](img/ring4_layout.png)
![dickson6](img/dickson6_layout.png)
![footer](img/footer_layout.png)

The pictures show the drawing layers of `build/layout/NAME.gds` from `make layout`, made by
`doc/layout_png.py`. The curves are made by `doc/plots.py` from the run folders named above
(`make datasheet-plots`).
