# Design failures

Each note gives what failed, the cause and the fix, in the order met.

## Native device wider than its model bins
An nvt footer drawn as one 200 um device stopped ngspice with "could not find a valid modelname". The
kit bins nfet_03v3_nvt on the total width, and no bin goes past 101 um. Wide natives are now repeated
instances of at most 100 um.

## Ring dies at ff_hot once the pump is attached
At ff, 70 C and 120 mV the ring alone oscillates, but with the Dickson pump attached the differential
impedance at the drains stays positive and the ring never starts. At its operating point every pump
node sits at vin, so each diode-connected native is biased at Vds = 0, where its conductance is set by
a threshold just below zero (42 uS for W = 4 um, L = 0.9 um at ff, 70 C). The budget bench puts the
pump's load at 0.94 mS a drain at ff_hot against 0.21 mS for the inductor. Forward current and
zero-bias conductance scale together with W/L, so no diode size serves every corner. Attempts, each
with the ring at W = 60 um, L = 0.65 um and the bench osc at ff_hot, 120 mV, and rise at 150 mV:

| Diode W (um) | osc swing, ff_hot (mV) | rise, tt (us) | rise, ss_cold (us) |
|---|---|---|---|
| 20 | 1.3 | 2.8 | 2.8 or less |
| 4 | 5.4 | 6.2 | not run |
| 3 | 83 | 7.7 | above 10 (0.72 V at 10 us) |
| 2 | 194 | above 10 (0.78 V at 10 us) | not run |

A ring at L = 0.9 um (W = 60 and 80 um) with W = 4 um diodes was worse at ff_hot (2.4 and 3.1 mV).
The first cut kept W = 20 um, which met the rise at tt and ss_cold, and left the oscillation row
pending at ff_hot.

The fix is in the ring, not the pump. With V_G = V_D the native sits at the edge of triode at
ff_hot, so its gms/gmd barely covers the inductor alone. Each gate is now coupled from the previous
drain through 4.7 pF and biased from a native replica 23 mV above src at ff_hot, which takes the
device out of triode. The inner pump diodes went down to 12 um to cut their zero-bias load, and
the end devices up to 48 um, which carry the rail current with no pump swing behind them. The
start-up conductance at ff_hot from 120 mV is now -0.61 mS, and the rise from 150 mV takes 3.5 us
at ff_hot and 6.4 us at ss_cold (benches startup and rise).

## Footer drop with the ring's model bin
With L = 0.65 um and 400 um of width the footer dropped 30 mV at the start-up operating point, a
quarter of the 120 mV. The footer now uses L = 0.5 um, the depletion-mode bin, which conducts five
times more at the same gate voltage. It still leaks only about 5 nA at vg = -0.8 V, ff, 70 C.

## Sequencer phases shorted to the ring drains
The first top level named the ring's even drains phib, which is also the sequencer's output phase,
so the two nets merged and the ring could not run. The drain nets are now d13 and d24.

## Negative pump stalls with an hvt transfer switch
With an hvt PMOS between the flying plate and vg, vg stopped near -0.42 V at ss_cold, because the
switch's source follows vg down and its overdrive runs out. The transfer switch is now lvt, and vg
reaches -0.97 V there.

## Negative pump bleeder pulls vg down during start-up
A bleeder from the flying plate to vss, added to release the plate when vdd18 is absent, formed a path
with the transfer switch's subthreshold current that held vg at 0.07 V from a 0.15 V source, and the
footer then dropped 50 mV. The plate has no bleeder now; only the switch gates are bled.

## Sequencer output phase mapped to two gate levels
Yosys flattened the design while reading it and shared an inverter between the two output gates, so
phib came out as two gate levels, which can glitch. The output gates are now a module of their own,
kept through mapping and flattened only after it.

## Undriven flop outputs after mapping
Mapping the flops before the Liberty file was read as cells left their outputs undriven, which the
netlist check caught. The Liberty file is now read first.

## Slow sequencer transistor run
A 50 ps step made the sequencer's own 1.3 us check cost 112 s of CPU. A 1 ns step gives the same
figures within 0.01 ns in 16 s. In the whole-macro bench the ring sets the step, and KLU cut that
run's CPU time by a third.

## Power-good output led by the wrong branch
The first detector drove its output from the mirrored branch, whose slow mirror node let the other
device pull the output up before the mirror had started. The roles were swapped: the low-threshold
branch is mirrored and the standard device drives the output.

## Power-good glitch on a fast rise
On a 1 us rise the gate coupling of the long reference stacks lifted the comparator node, and pg
followed vaux at ff, 70 C. A start-up pulse clamp holds the node low below 0.5 V, with small
capacitors on the output inverters.

## Trip read late on a fast ramp
The large mirror lags about 1.4 us, so a 2.25 mV/us ramp read the trip 9 mV late. The bench's slow
part is now 0.5 mV/us, within 0.3 mV of a ramp ten times slower.

## Model error on long narrow devices at ss
nfet_01v8 and pfet_01v8 with W at or below 0.55 um and L near 20 um get a negative Pclm at ss, which
stops BSIM4. Those devices are now at least 0.6 um wide or 10 um long.

## Power-good does not fall at ss_cold
Once tripped the detector opens both branches and a keeper holds it, so it draws only leakage. Its
fall is then set by the first inverter's NMOS against the leakage of its low-threshold PMOS, which at
ss, 0 C is so small that pg follows vaux down to ground (fall_v 0.05 V; 0.27 V at tt, 0.41 V at
ff_hot). Comparators in the hold state could not help, since their currents at 0.3 V are picoamps.
Not fixed. It does not affect start-up or hand-over, because the converter holds vaux once vdd18 is
up, but a brown-out of vaux alone is detected late at ss.

## Level shifter high while vdd18 ramps
With vaux absent, pg18 went high while vdd18 ramped, first seen in a scratch run of the model's block
decks at tt and then in bench early at ff_hot (1.77 V, 0.1 us before the reset was released). The
sink's 100 um of gate is tied to vdd18, so the ramp coupled the mirror output up before the sink could
conduct. A 0.5 pF capacitor from that node to ground now holds it below the inverter threshold. A
capacitor from the mirror gate to vdd18 and a resistor across the mirror diode were tried first and
did not help, because the mirror gate was already within 10 mV of vdd18. Below about 0.6 V of vdd18
the output inverter still follows the supply (0.5 V at most at ff, 70 C), while the sequencer is held
in reset, so bench early judges pg18 from the reset release.

## Model power-good chattered after a fast fall
The model's lagging sense node stayed above the trip after vaux fell, so pg toggled every step. A
rising trip in the model now also needs vaux itself above the trip.

## Thin transfer switch over its oxide limit
The first negative pump used thin-oxide switches. In the first cycles its transfer switch holds off
vin plus vdd18 (2.28 V at ff_hot), and the plate's kick at the vdd18 ramp lifted vg 0.2 V above vin,
which put 2.02 V from gate to drain. Every device on a negative node is now thick oxide.

## Single thick stage stalls at ss_cold
With thick switches one stage stalled at -0.46 V at ss_cold, because the transfer gate only reaches
-1.5 V. A second stage now charges from the first stage's output vmid, and its gates rest at vmid.

## lvt transfer switch leaks into vneg
The lvt switch at L = 0.35 um leaked from the plate into vneg at ff, 70 C with its gate at rest, which
set a minimum clock near 0.5 MHz. The thick switches removed that leak.

## Slow release of the vdd18 ramp kick
4 MOhm gate bleeders held the upward kick that the vdd18 ramp leaves on the switch gates for
microseconds, and the first pull-down took 0.5 us. The bleeders are now 1 MOhm and 2 MOhm.

## Off current read with the wrong sign
An off-current window at 3 us read the current with which the dickson6 nodes recharge from the held
rail, and which flows back into the source (+0.43 uA at ff_hot against 0.15 uA settled). The window is
now at 20 to 24 us, with the start-up noise set to zero once the ring is off.

## Power-good powered up in hold with standard bypass switches
The first detector with a defined fall used standard-threshold switches to bypass its hold
extensions. At ss, 0 C the pgb node stayed below their threshold, the extensions' gate coupling lifted
the comparator nodes, the detector powered up in hold and the trip read 0.37 V (bench pgood). The
bypasses are now low-threshold, the first inverter is skewed high, and MOS capacitors sit on pgb and
pg.

## Power-good extensions gated by pg
With the extension gates on pg, both branches were open while pg was still rising, the detector
stalled halfway and the ss_cold trip read 0.84 V (bench pgood). The extension gates are now on vaux.

## Low-threshold first inverter in power-good
A low-threshold NMOS in the first inverter, tried for speed, let the mirror's leakage at ff, 70 C
exceed the stack current below about 0.33 V, so pg latched high at 0.37 V, and the inverter drew
0.31 uA (bench pgood). The inverter keeps its standard NMOS.

## Power-good bounce at the trip
On the 0.5 mV/us ramp at tt, pg rises, falls 1.6 us later and rises again 1 us after that, because
the stack extension's inner nodes charge for microseconds after its switch opens (bench pgood,
waveform read outside CI). trip_v reads the first rise, so no row sees it, and no bench has run a
hand-over on such a slow ramp. On the start-up ramps of bench rise, en rises once. Two fixes failed. Opening the
reference side one inverter later left the bounce in place and moved the trip to 0.604 V. Moving the
extension above the stack removed it, but at ff_hot the trip fell to 0.560 V (0.550 V in one
mismatch sample) and the hysteresis to 33 mV. It was fixed later by the switched-branch detector
(see the notes on en chatter below).

## Unclamped auxiliary rail
From 300 mV with the converter absent, vaux reached 2.68 V at ff_hot and 2.34 V at ss_cold after
7 us and was still rising (bench rail without aclamp).

## Plain diode stack as the rail clamp
Two diode-connected pfet_01v8_hvt sized for 4 nA at 1.0 V at ff, 70 C needed about 1.96 V for 3 uA and
2.09 V for 10 uA at ss, 0 C, while the pump drives 5 uA into 1.9 V at ss_cold and 10 uA at ff_hot
from 300 mV (DC sweeps and a held-rail probe, run outside the project). The stack's knee spreads
about 0.36 V between those corners. aclamp now compares a diode stack against a low-threshold device
held off, whose leakage tracks the stack's, and drives a shunt from the node between them.

## Clamp overshoot with a large shunt
The first comparator clamp (4/1 stack, 50/1 sink, 20/1 shunt) let the rail overshoot to 2.05 V at
ff_hot and 2.24 V at ss_cold before settling near 1.66 V (bench rail), because the picoampere sense
node could not charge the shunt gate during the rise. The stack is now 36/1, the sink 100/0.5 and the
shunt 10/0.5.

## Junction leakage sets the clamp level at ss, 0 C
At ss, 0 C the sink's channel current is so small that its drain junction leakage dominates. A run
without junction areas predicted about 1.4 V at 10 uA, and with them the DC sweep gives 1.73 V. Every
clamp device now carries its junction areas.

## Macro end values read at the last time point
In one sign-off run the macro bench at ss_cold found no value for the figures read at exactly 26 us,
the run's end, where the last time point can fall just short. The end values are now read 1 ns
earlier, and a run that stops before its end is made to miss its rows.

## Slow runs with no step limit after shut-down
The early bench gave tran no maximum step, so every step was held to 50 ps for the whole run, and it
cost about 19 CPU minutes. It now runs with a 1 ns limit and its kick starts at the source step.

## Early bench read the swing after a finished hand-over
With the faster power-good, the early bench at ff_hot read 0.97 mV and missed early_start (sign-off
run on a clean clone). The ring had started, the rail had tripped pgood within a microsecond of the
300 mV step, and the sequencer, already out of reset, had raised done at 4.32 us and stopped the ring
before the 4.4 to 4.5 us window. The bench now takes the largest swing between the step and 4.5 us.

## Planted footer fault ran a live ring to the end
With one footer device's gate on src, the ring is never shut down, and the off bench then ran the
whole 24 us with a live ring, about 6 CPU minutes a corner, which made the planted faults the longest
part of the sign-off run. The off bench now ends at 6 us when the ring still swings there, and reads
its last half microsecond, which misses the row by over a hundred times.

## Sequencer state lost in the macro bench's quiet tail
The macro bench lifted its 1 ns step limit once the ring had stopped, and a pulse source meant to hold
the steps near 10 ns did not bound them. The steps between the 1 MHz clock edges then grew to hundreds
of nanoseconds, phi and phib toggled while the clock was low, and done fell at 16.5 us at tt, which no
row read (macro bench at tt, waveform written for the datasheet). With the limit kept to the end,
done stays high to 26 us and the bench costs 344 instead of 275 CPU seconds at tt. The step limit now
stays, and the pulse source is gone.

## Antiphase coupling in the first ring layout
The first ring4 routing ran d1 to d4 and g1 to g4 side by side through a Latin-square capacitor
array, which put 633 fF between the two antiphase groups (d1, d3, g2, g4 against d2, d4, g1, g3).
The ring alone then ran at 479 instead of 787 MHz, and its start-up conductance at ss_cold fell from
-0.80 to -0.47 mS (bench ring4_startup, extracted). Each capacitor row now holds stages of one phase
only, the device rows carry d1 d3, src, d2 d4 in that order, and the drain and gate columns are split
into phase pairs 3 um apart. The coupling between the groups is 89 fF, and the ring alone gives
-0.72 mS at 654 MHz.

## Straps that stopped short in the ring layout
The ties from the dummy gate bars to their source strips stopped 5 nm short, and the metal1 risers
50 nm short of the resistor pads. LVS found four floating dummy gates and floating resistor ends.
Every strap now overlaps the shape that it joins.

## Generated cells placed on the wrong spot
In the footer and pump scripts, each gencell call leaves its new cell as the edit cell, so the next
placement failed ("Can't place a cell on an exact copy of itself"), and a box given with its corners
reversed placed every pump cell wrongly without a DRC error. The scripts reload the block after each
device and give every box from its lower-left corner. The pump error was found on a picture of the
layout.

## Pump via enclosure and wide-metal spacing
The first pump layout had 248 DRC errors, because Magic's via boxes need their metals 0.06 um beyond
them, and a top-plate bridge ending 5 nm short of the plate edge left a step within the wide-metal4
spacing. A via procedure now paints both metals, and the bridge is flush with the plates.

## Planted faults on drawn blocks
The planted pump and footer faults patched only the schematics, which no bench simulates once a
block is drawn. Both are now drawn in the layout and the schematic alike, so LVS still matches and
the rows see them. The pump's capacitor on the wrong phase cannot be drawn without moving capacitors
across rows, so its fault is now a reversed diode (the third inner diode strapped like the last
device), and the footer fault takes the upper row's gates onto src.

## Footer drop row at ss_cold
The footer's own row forces the ff_hot ring current (0.715 mA, the source current of bench osc at
ff_hot from 120 mV) through the drawn footer at every corner. At ss_cold that gives 10.68 mV against
10 mV (bench footer_drop, extracted), although the ring draws only 0.234 mA there (3.1 mV, bench
osc). A first estimate of the current, taken from an inductor drop averaged over a window that was
not a whole number of cycles, gave 0.67 mA and would have passed at 9.99 mV. The row stays on the
pending list with its figure.

## Budget stage reader on an extracted ring
The budget read ring4's first stage as the devices with d1 as their drain, which held for the
schematic. Magic names the channel ends of a finger in either order, so half the fingers were lost
and the shorted dummy resistors were counted as bias loads, and startup_gain read 0.85 at ff_hot.
The reader now takes either order, keeps each finger's junction areas with its own terminal, and
leaves out resistors with both ends on one net.

## Start-up gain at ff_hot on the extracted layout
With the drawn ring and pump, the budget's start-up gain at ff_hot fell from 1.216 on the schematic
to 1.185, under its 1.2 margin (budget bench). The drawn drain wiring lowers f0 from 630 to
544 MHz, and the inductor loss G_P rises with C_T. The inner pump diodes went from 12 to 10 um,
which cuts the pump's zero-bias load at ff_hot from 0.555 to 0.515 mS and gives 1.205. The rise at
ss_cold from 150 mV grows from 6.55 to 7.0 us (bench rise). 8 um diodes gave 1.229 but 7.7 us.

## Model growth fit with three samples
With the drawn ring, the swing at tt grows about threefold a half cycle, and the model bench found
only three envelope samples between 2% and 30% of the running swing, so `make model-params` stopped
with "fewer than four swing samples on the start-up slope". The fit now starts at 1% of the running
swing, where the exponential start still stands well above the kick's floor, and finds four.

## Sign-off time with the extracted layouts
The first clean-clone run with the drawn blocks took 34.9 minutes. Each finger was one device in
signoff's extraction, which made the long benches up to 60% slower, the flow failed because it
inherited the parallel make's job server, and the footer and pump faults ran their rows two
corners at a time after the rows had ended. The macro's configuration now simulates the
merged-finger extraction of `make layout`, the flow runs without the job server, and the pump fault
is judged on dickson6's own row. The next run took 27.8 minutes. The macro run at ss_cold is
unchanged at about 1170 CPU seconds, because the sequencer's transistors dominate it.

## en chatter under the converter's start load
The pgood bench now feeds the rail through 200 kOhm from a source rising at 0.5 mV/us and switches
the converter's 1 uA start load with en. On the detector with hold extensions, en changed 368 times
after its first rise at ff_hot and twice at tt (this bench, run outside CI on that schematic).
The extensions engage through nanoamperes, over microseconds on the reference side and tens of
microseconds on the 352 um stack, so the hold first weakened the pull-up, and the start load
pulled the rail back before the hysteresis was in place. Each side is
now a part that always conducts beside a part that a switch at its drain end takes out while pg is
high. The branch stops at once and the hold only ever helps, so en rises once at every corner and
in every mismatch sample (row pg_single_rise).

## pg above half of vaux on a low rail
On a slow ramp from 0 V the same detector held pg 95 mV above half of vaux at ff_hot and 40 mV at
tt (bench pgood, row pg_low_hold). Its low-threshold output PMOS at L = 0.5 um leaks about 9 nA at
Vsg = 0 at ff, 70 C, against 1.4 nA that its NMOS passes with 0.2 V on its gate (DC sweeps of the
kit's models). The pull-up is now a standard-threshold PMOS at L = 0.25 um, 8 um wide.

## Hold ratio above the comparator's minimum
The first switched-branch detector moved the current ratio by 3 in hold. The ratio of the mirrored
reference current to the stack current is not monotonic in vaux. It falls to 0.41 near 0.4 V at tt
and 0.5 at ff_hot and rises again below, so that hold never released at tt and ff_hot (DC sweep of
the comparator alone), and pg fell only where the first inverter gave way. The hold now moves the
ratio by about 1.6.

## Slow standard-threshold output at ss, 0 C
With a 6 um standard pull-up and the 4 by 4 um hold capacitor on pg, pg crawled from 0.31 to
0.38 V in 1.8 us at ss_cold. When the converter model lifted vaux to 1.0 V, pg fell below half of
vaux and en counted three edges. Without the capacitor, pg rose to 0.20 V on the 1 us start-up ramp
at ss_cold (row pg_startup, at most 0.15 V). The pull-up is now 8 um wide and the capacitor 2 by
2 um.

## Trip spread with a strong first inverter
The first switched-branch detectors used a strong first NMOS (0.84 by 1 um). Once the hold
switches regenerate, the trip follows the comparator alone, so the ff_hot trip fell to 0.581 V and
one mismatch sample to 0.551 V, while ss_cold stayed at 0.675 V (bench pgood). The weak NMOS of
the landed detector (0.42 by 4 um) is back, because its low-threshold PMOS load makes x rise
further at ff, 70 C before pgb falls, which lifts the ff_hot trip by about 15 mV. A keeper on pgb
holds the fall level, which that inverter alone had lifted to 62 mV under the trip.

## Mirror area against lag and mismatch
The mirror gate falls by its own Vsg while vaux rises, so on a fast ramp its area sets most of the
lag, and it also sets most of the trip's mismatch. On the 150 kOhm lag ramp at ss_cold, 4 by 4 um
mirror devices put en 5 mV higher than 3 by 3 um ones, which in turn spread the trip with a sigma
of 13 to 16 mV against 10 to 12 mV (20 mismatch samples at each corner). 2 by 2 um devices spread
the ss_cold trip from 0.565 to 0.703 V. The mirror is now 3 by 3 um, and en rises at 0.738 V at
ss_cold on the start-up ramp (bench rise). A native MOS capacitor from the mirror gate to ground,
tried to pre-bias it on fast ramps, gained 1 mV at ss_cold and made ff_hot trip early on the fast
lag ramps (0.607 V against 0.595 V on the slow ramp), so it was left out.

## Converter model stalled the pgood bench
With the planted low-threshold pull-up, pg sat close to half of vaux, the switched converter model
turned its ramp on and off at every step, and one ff_hot run had not finished after 11 CPU minutes.
The model now weighs the ramp's charge and discharge by its on signal, and the bench runs under a
3 minute limit.

## Detector trip at ss, 70 C
With 20 mismatch samples at 70 C, two samples at ss tripped at 0.547 and 0.550 V, under the
0.55 V limit. The trip falls about 80 mV from 0 to 70 C at ss, the mismatch sigma was 14 mV, mostly
from the 3 by 3 um mirror, and the crossed-corner run had read 0.553 V because its trip ramp reached
0.55 V in 20 us and the detector was still catching up. The ramp now slows to 0.1 mV/us at 0.45 V,
and row pg_trip_mismatch_hot runs the samples at 70 C. The ss, 0 C trip cannot rise, because from
120 mV at ss_cold the rail creeps to about 0.67 V within the macro bench's run. Attempts, each on
bench pgood and, where it got that far, benches rise and macro:
- An 8 by 4 um mirror with smaller hold capacitors and a 16 um pull-up to win back its lag. pg
  rose to 0.23 V on the 1 us start-up ramp at ss_cold (row pg_startup), and 8 of 60 samples
  latched high at 0.36 V on the fast part of the trip ramp.
- A 6 by 3 um mirror, switched stack pieces of 3 um, a 12.5 um switched reference and a 1 um first
  NMOS, with the trip lifted to 0.675 V at ss, 0 C. Every pgood row held, but from 120 mV at
  ss_cold the macro never raised en in 32 us.
- Mirrors of 20 to 32 um2 a device (8 by 2.5 to 8 by 4 um). When the converter model steps the
  rail to 1.0 V, x lagged and en fell again in one ff_hot sample. At 10 by 2.4 um the mirror's
  leakage also took the fall level at ss, 70 C from 0.375 to 0.307 V.

The detector now has a 10 by 1.8 um mirror, 3 um switched stack pieces, an 11.5 um switched
reference, a 1 um first NMOS and a 4 um keeper. The trip is 0.561 to 0.598 V at 70 C and 0.626 to
0.670 V at 0 C over the samples at tt, ss and ff, the ss, 0 C trip stays at 0.660 V, en rises at
0.731 V at ss_cold (bench rise), and the fall level at ss, 70 C is 0.358 V (runs outside CI on the
uncommitted detector, before the sign-off run of the Results).

## Ring still running in the macro's read window at ss_cold
The first clean-clone run with the new detector missed the row handover at ss_cold with 457.8 mV
of ring swing. From 120 mV the rail creeps through the trip at about 4 mV/us, and the
standard-threshold output pulls en up with about 4 nA per um of width there, so en passed half of
vaux at 22.7 us instead of 22.0 us, done came at 25.1 us, and the ring was still stopping in the
fixed 25 to 26 us window that the figures read. A wider pull-up barely helped, because pg only
rises once pgb is near ground. The macro bench now runs to 26 us or to 2 us past a late done, and
reads its last microsecond there. With 2.5 us the run at ss_cold read 0.006 mV (bench macro, run
outside CI).
