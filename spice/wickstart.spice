* wickstart: cold-start macro, top level
.include ind100n.spice
.include ring4.spice
.include footer.spice
.include rgate.spice
.include dickson6.spice
.include caux.spice
.include aclamp.spice
.include pgood.spice
.include lshift.spice
.include negpump.spice
.include handover_seq.spice

* ANALOG CORE
* Every analog block of the macro; benches that run without the logic supply use this level.
.subckt wickstart_core vin vss vaux en vdd18 pg18 phi phib
* in-phase drains share a net and a pump phase: d13 is d1 and d3 (phia), d24 is d2 and d4 (phib)
xl1 vin d13 ind100n
xl2 vin d24 ind100n
xl3 vin d13 ind100n
xl4 vin d24 ind100n
xring d13 d24 d13 d24 src vss ring4
xfoot src vg vss footer
xrg vin vg rgate

xpump vin vg d13 d24 vaux vss dickson6
xcaux vaux vss caux
xclamp vaux vss aclamp
xpg vaux vss en pgood
xls en vaux vdd18 vss pg18 lshift

xneg phi phib vdd18 vss vg negpump

* TOP-LEVEL WIRING
* The drawn blocks carry their own extracted wiring, and the straps between them are estimated here:
* each joined drain pair runs to two inductor pins and both pump phase straps, src is one wide strap
* from the ring to the footer, and vg reaches the footer, the pump, rgate and negpump.
cw13 d13 vss 60f
cw24 d24 vss 60f
cws src vss 20f
cwg vg vss 30f
.ends wickstart_core

* MACRO
.subckt wickstart vin vss vaux en vdd18 clk rst_n done
xcore vin vss vaux en vdd18 pg18 phi phib wickstart_core
xseq clk rst_n pg18 phi phib done vdd18 vss handover_seq
.ends wickstart
