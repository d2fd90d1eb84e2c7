Design review
=============

The plan was read by reviewers who had no part in it, with only the specification, the plan and the
kit's model cards. They worked concrete cases through it and reported the faults below, each with
its failing case. The plan was fixed before the circuits were written. A second reading added C1 and
C2, and a crossed-corner run C3. The first cut missed start-up at ff_hot, and a second review of the changed plan, with a coupled-gate
ring, added R11 to R17. A third review, of the bottom of the input range and of the detector on
slow ramps, added R18 to R23, of which R19, R20 and R22 are covered so far. Each row names the test
or run that covers the case in this repository.

.. list-table::
   :header-rows: 1
   :widths: 5 10 40 30 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - fatal
     - Native devices at L = 0.5 um fall in the depletion-mode model bin (Vth near -0.1 to -0.3 V),
       sit in triode at V_G = V_D, and give too little gain and too much current.
     - Ring and pump devices at L = 0.65 to 0.9 um. The budget sweeps ring4 itself, so it uses the
       drawn L and W. The footer is the one native device left in the lower bin, on purpose, because
       it only has to conduct.
     - Bench ``sweep`` (budget) at every corner; bench ``osc`` at every corner.
   * - R2
     - fatal
     - The pump clock is bounded by twice the device headroom, so six stages cannot hold 0.8 V while
       they deliver the charge that 20 pF needs in 5 us.
     - The pump is budgeted as a load line: at least 3.4 uA at vaux = 0.8 V from 150 mV.
     - Bench ``pump`` prints ``pump_ua_at_800mv`` at every corner (row pump_load); bench ``rise``
       prints ``t_aux_us``.
   * - R3
     - fatal
     - A PMOS output switch driven between 0 and vdd18 never conducts from vg into a plate at
       -vdd18, and with wells at vin the gate oxide sees 2.28 V.
     - Switch gates kicked below ground through their own capacitors, cross-coupled clamps,
       non-overlapping phi and phib, n-wells at vss.
     - Bench ``off`` prints ``vg_v`` and ``iin_ua`` at every corner; bench ``macro``.
   * - R4
     - fatal
     - After done nothing holds vaux, so pgood drains it, en falls and the chip cycles.
     - Pin requirement: the converter holds vaux at 1.0 V once vdd18 is up. The macro bench models
       it, runs 20 us past done and prints en at the end. The sequencer stays off until reset.
     - Bench ``macro`` prints ``en_end_v`` at every corner.
   * - R5
     - serious
     - With vdd18 and rst_n up before the source, a latch-type level shifter can power up high and
       the sequencer shuts the footer before the ring has started.
     - lshift output low whenever vaux is absent. The debounce stays level-based.
     - Bench ``lshift`` (row pg18_without_source) and bench ``early``, the whole macro with vdd18
       and rst_n before the source (rows early_pg18 and early_start).
   * - R6
     - serious
     - The 120 mV is shared by the source resistance, the inductor loss and the footer, which leaves
       little gain at ff_hot.
     - One headroom line per corner, printed by the osc bench. The inductor keeps its loss as a
       series resistance, which also gives its DC drop.
     - Bench ``osc`` prints ``source_drop_mv``, ``inductor_drop_mv``, ``footer_drop_mv`` and
       ``headroom_mv``.
   * - R7
     - serious
     - The paper's C_T omits the 4 Cgd of the antiphase neighbours, and six pump capacitors on four
       drains detune two tanks.
     - C_T from the simulated frequency, G_P = R_s C_T / L, pump capacitors split in halves over the
       in-phase drains.
     - Bench ``osc`` prints ``freq_mhz``; the budget takes C_T from its own AC run.
   * - R8
     - serious
     - The coupling capacitor leaves vg at 0.8 vin after a source step for about 100 us.
     - Footer and first pump device are sized at vg = 0.8 vin.
     - Bench ``rise`` at ss_cold; bench ``off``.
   * - R9
     - serious
     - The bench table exceeded its own CPU budget, mostly in the ss_cold macro run and the vddmin
       search.
     - Short pgood ramps, vddmin capped at four trials, the macro run capped in length.
     - Wall time of the sign-off run, recorded in the README.
   * - R10
     - serious
     - Start-up gain is lowest at ff_hot, not at ss_cold.
     - Gain is checked at ff_hot and ss_cold, current and headroom at ss_cold.
     - Budget at every corner; bench ``osc`` at every corner.
   * - R11
     - fatal
     - With the gate on the previous drain (V_G = V_D) the native sits at the edge of triode at
       ff_hot, and the pump diodes' zero-bias conductance adds to the drain load. The core's
       admittance at resonance was positive there from 120 mV, so the ring could not start.
     - Each gate is coupled from the previous drain through a MIM capacitor and biased below the
       drain level. The budget is judged at the drawn bias with the coupling ratio and every load.
     - Bench ``startup`` at every corner (row startup_conductance) and 20 mismatch samples at
       ff_hot (row startup_conductance_mismatch); rows oscillation and aux_rise at ff_hot; row
       startup_gain.
   * - R12
     - serious
     - A gate bias at a fixed fraction of the drain level does not follow the threshold, so the
       ring is weak at ss_cold and strong at ff_hot.
     - vb comes from diode-connected natives at the ring's L, fed from the drains, so the gate
       overdrive follows the threshold. Two stacked diodes keep ff_hot out of triode.
     - Bench ``startup`` prints ``bias_mv`` at every corner; rows aux_rise at ss_cold and ff_hot.
   * - R13
     - serious
     - The coupling capacitors lift the gates after a source step, and a slow bias holds the ring
       off for about a microsecond and runs it hot while the rail rises.
     - Gate and feed resistors of 15 kOhm to a low-impedance vb, about 70 ns against the
       coupling capacitance. Benches read their figures after the bias has settled.
     - Benches ``osc`` and ``rise`` print ``bias_settle_us``; row bias_settling at every corner.
   * - R14
     - serious
     - Nothing limits vaux when the converter does not hold it, so the thin-oxide detector and
       level shifter can see more than 1.98 V from 300 mV.
     - A shunt clamp on vaux, block ``aclamp``, that draws nanoamperes at 1.0 V.
     - Bench ``rail`` (row rail_limit) and bench ``clamp`` (row clamp_hold) at every corner.
   * - R15
     - serious
     - The macro and early runs used far more CPU than the bench table allowed, so a loaded machine
       hit the run limits.
     - Step limits once the ring is off, saved nodes cut to the figures, the sequencer clock slowed
       where no figure depends on it. The long benches print their CPU time.
     - Wall time of the sign-off run, recorded in the README; ``tran_cpu_s`` of the long benches.
   * - R16
     - serious
     - Once tripped the detector held through a keeper, and its release was set by leakage, so at
       ss_cold pg followed vaux to ground.
     - The keeper is replaced by extensions on both comparator branches that switch in while pg is
       high, so the same current comparison releases pg at a defined level (0.50 to 0.53 V, 83 to
       140 mV below the rising trip, bench pgood).
     - Bench ``pgood`` at every corner (rows pg_fall and pg_hysteresis) and under mismatch (row
       pg_hysteresis_mismatch).
   * - R17
     - serious
     - On the real start-up ramp en rose about 1 us after vaux passed 0.8 V, because the
       detector's mirror lagged. The slow trip ramps did not show it.
     - The mirror is cut from two 256 um2 devices to two 16 um2 devices and the reference is
       shortened, which lowers the level where pg rises on a 1.5 us RC ramp from 0.88 to 0.90 V to
       0.69 to 0.78 V (``dyn_trip_v`` of bench pgood).
     - Bench ``rise`` at every corner (row en_rise).
   * - R19
     - fatal
     - On a slow rail fed through 200 kOhm with the converter's 1 uA start load switched by en, en
       crossed half of vaux while still low, the load pulled the rail back, and en chattered more
       than ten times at ff, 70 C. The hold extensions engaged over microseconds to tens of
       microseconds, the reference side first.
     - Each comparator side is a part that always conducts and a part that a switch at its drain
       end takes out while pg is high, so the hold engages at once and only in its own direction.
       A weak keeper on pgb holds the fall level at ff, 70 C.
     - Bench ``pgood`` prints ``en_edges`` from a 0.5 mV/us source ramp behind 200 kOhm with the
       converter model's start load (rows pg_single_rise at every corner and
       pg_single_rise_mismatch in 20 samples at each).
   * - R20
     - serious
     - A faster rail raises the level at which en rises, and a regenerative detector must keep the
       speed of the landed one.
     - Short switched branches, a 1 um first NMOS and an 8 um pull-up keep the detector fast.
     - Bench ``rise`` at every corner (row en_rise).
   * - R22
     - serious
     - On a slow ramp at ff, 70 C, pg stood above half of vaux up to 0.29 V, because the
       low-threshold output PMOS leaked about what its NMOS passed. The MOS hold capacitor acts
       only on fast edges.
     - A standard-threshold output PMOS at L = 0.25 um, which leaks at least 45 times less than
       the NMOS at every corner. Below about 0.4 V the first inverter's standard NMOS cannot pull
       pgb down, so pg is held low statically.
     - Bench ``pgood`` prints ``low_hold_v`` on a slow ramp from 0 V (row pg_low_hold at every
       corner), and the planted fault ``pgood_lvt_pullup.patch`` puts the leaky pull-up back.
   * - C1
     - serious
     - After vdd18 collapses, both bootstrapped switch gates are left kicked negative and tie vg to
       the flying plate, so vg cannot return to vin and the next cold start fails.
     - negpump bleeds its switch gates to vss, so vg is released whenever vdd18 is absent.
     - Bench ``retry`` at ss_cold, row retry_restart: vdd18 collapses after hand-over and the ring
       must start again.
   * - C2
     - serious
     - vg stays negative only while phi and phib toggle. A stopped or slowed clk after done lets rgate
       lift vg and restarts the ring.
     - A running clk of at least 1 MHz while done is high is a pin requirement.
     - Bench ``off`` with phi at 500 kHz, row off_current_slow_clock.
   * - C3
     - serious
     - At ss, 70 C two of 20 mismatch samples tripped below 0.55 V.
     - A larger mirror, shorter switched branches and a faster first inverter.
     - Bench ``pgood``, row pg_trip_mismatch_hot at every corner.
