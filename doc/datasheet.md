# Wickstart datasheet

Wickstart is a cold-start hard macro on SKY130 for a battery-less microcontroller fed by a
body-worn thermoelectric generator. From a 120 to 300 mV source it starts a four-stage inductive
ring of native NMOS, pumps a 20 pF auxiliary rail with a six-stage Dickson multiplier and raises
the converter enable once the rail is good. Once the chip's converter has brought up the 1.8 V
domain, its sequencer pulls the ring's footer below ground, and the macro then draws at most
1.22 uA from the source within the operating range (ff at 70 C, vdd18 at 1.62 V, 300 mV, clk at
its 1 MHz minimum, `make crossings` on 62a1340).

Every figure below names the run that made it. Unless a line says otherwise it comes from the
sign-off run that `make test` made through `.ci/run` on a clean clone of commit 566b9d9, with an
empty HOME (27.9 min on 8 cores). In that run ring4, dickson6 and the footer are simulated from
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

At ff_hot a 120 mV source starts the ring, but the pump settles the rail near 0.47 V, below the
power-good trip (0.585 V), so en never rises and the macro does not hand over (bench pump with the
rail held at 0.45 and 0.475 V, run outside CI on bfe8ae3).

The corners are tt (27 C, 1.8 V), ss_cold (0 C, 1.62 V, high R and C) and ff_hot (70 C, 1.98 V,
low R and C). Each row sets its own source level and temperature where the specification names
them.

## Start-up

| Figure | tt | ss_cold | ff_hot | Unit | From |
|---|---|---|---|---|---|
| Differential swing from 120 mV (row oscillation) | 440 | 434 | 324 | mV | bench osc, extracted |
| Ring frequency from 120 mV | 568 | 579 | 549 | MHz | bench osc, extracted |
| Start-up conductance at resonance from 120 mV | -0.83 | -0.584 | -0.589 | mS | bench startup, extracted |
| Lowest source for sustained oscillation | 73 to 75 | 76 to 78 | 99 to 101 | mV | bench vddmin, extracted |
| Gate bias settled after a 120 mV step | 0.31 | 0.26 | 0.26 | us | bench osc, extracted |
| Auxiliary rail to 0.8 V after a 150 mV step (row aux_rise) | 3.35 | 6.79 | 3.38 | us | bench rise, extracted |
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
at tt, ss_cold and ff_hot, to 26 us or to 2 us past a later done, and en and done are awaited up
to 30 us. The converter model raises vdd18 over 1 us from 0.5 us after en, and clk runs at 50 MHz
from en until 3 us after done, then at its 1 MHz minimum. With the slow clock the negative pump
refreshes vg less often, so vg relaxes from its lowest level (about -1.3 V at tt) and settles
higher, which the row off_current_slow_clock covers.

Until vdd18 is up, 1.5 us after en, the converter model draws 1 uA from vaux, and every hand-over
figure assumes that load. The integrator must keep the converter's start load on vaux at or below
1 uA. In bench pgood this load pulls the 20 pF rail down by about 50 mV before the converter takes
over, against a hysteresis of 85 to 145 mV. A larger start load was not run.

| Event after the source step | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| en rises | 2.56 | 25.2 | 0.372 | us |
| done rises | 4.98 | 27.6 | 2.80 | us |
| ring off (envelope below 1 mV) | 5.33 | 28.0 | 3.17 | us |

The specification's limit of 12 us applies at tt. The ring's swing after hand-over is at most
0.009 mV at every corner (row handover, at most 1 mV). From 120 mV at ss_cold the rail creeps
through the detector's trip at about 2 mV/us, so en rises late there, and the macro bench is the
only run that shows a hand-over from 120 mV.

## Off current

After hand-over, with vaux held at 1.0 V and clk running, the input current from 300 mV at 70 C is:

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Input current, clk at 50 MHz (row off_current, at most 5 uA) | 0.142 | 0.095 | 0.202 | uA |
| Input current, clk at its 1 MHz minimum (row off_current_slow_clock) | 0.121 | 0.314 | 0.129 | uA |
| Footer gate vg, clk at 50 MHz (row off_gate) | -1.53 | -1.12 | -1.92 | V |

With clk at 1 MHz the footer gate settles higher, at -0.72, -0.54 and -0.87 V at tt, ss_cold and
ff_hot (the runs of row off_current_slow_clock), and near -0.57 V at ff, 70 C with vdd18 at
1.62 V, where the input current is 1.22 uA (`make crossings` on 62a1340).

![Input current after shut-down over temperature and source](img/off_current.png)

The plot comes from `make datasheet-sweep` on commit 566b9d9, which runs the off bench at tt
and ff_hot for 0, 27 and 70 C and for 120 and 300 mV (8.0 min on 8 cores).

## Power-good

pgood is not drawn, so these figures are from its schematic. The trip ramp slows to 0.1 mV/us at
0.45 V, and the fall ramp runs at 0.5 mV/us. For the single rise the rail is fed through 200 kOhm
from a source that rises from 0 V at 0.5 mV/us, and the converter model's 1 uA start load follows
en.

| Figure | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| Rising trip on a quasi-static ramp (row pg_trip) | 0.627 | 0.660 | 0.585 | V |
| Rising trip over 20 mismatch samples (row pg_trip_mismatch) | 0.604 to 0.636 | 0.638 to 0.670 | 0.561 to 0.595 | V |
| Rising trip over 20 mismatch samples at 70 C (row pg_trip_mismatch_hot) | 0.562 to 0.596 | 0.561 to 0.598 | 0.561 to 0.595 | V |
| Falling level (row pg_fall) | 0.516 | 0.548 | 0.467 | V |
| Hysteresis (row pg_hysteresis) | 111 | 111 | 118 | mV |
| Hysteresis over 20 mismatch samples (row pg_hysteresis_mismatch) | 104 to 134 | 104 to 140 | 86 to 142 | mV |
| en edges after the first rise under the start load, nominal and 20 samples (rows pg_single_rise) | 0 | 0 | 0 | |
| Highest pg less half of vaux while a slow ramp from 0 V is below 0.5 V (row pg_low_hold) | below 0 | below 0 | below 0 | V |
| Highest pg while a 1 us ramp is below 0.5 V (row pg_startup) | 0.083 | 0.102 | 0.060 | V |
| vaux where en rises on the start-up ramp from 150 mV (row en_rise) | 0.719 | 0.731 | 0.672 | V |
| Current with pg high and vaux at 0.8 V (row pg_quiescent) | 0.101 | 0.076 | 0.161 | uA |

The 70 C row runs the tt, ss_cold and ff_hot corners at 70 C. The low-rail figure is about
-1.2e-10 V at every corner, set by the first time step after 0 V. At ss_cold below about 0.2 V the
detector's devices pass femtoamperes, and pg follows its node's capacitive division, about a quarter
of vaux on the 0.5 mV/us ramp (a run outside CI on an earlier detector). At 0 C, 20 mismatch
samples trip between 0.631 and 0.663 V at tt and between 0.626 and 0.657 V at ff (bench pgood, run
outside CI on the detector of bfe8ae3). At the crossed corners of `make crossings` the trip lies
between 0.561 and 0.670 V, pg falls at 0.358 V at ss, 70 C, and every power-good row holds
(doc/crossings.md).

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
