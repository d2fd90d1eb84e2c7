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
The first cut keeps W = 20 um, which meets the rise at tt and ss_cold with margin, and the
oscillation row stays pending at ff_hot with its measured swing.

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
