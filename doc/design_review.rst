=============================
PUDL design review findings
=============================

1. Scope
========

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case,
fixed in the plan, and carried into the circuit. The table gives the failing
case, its severity, the fix, and the bench and figure that cover it. The
figures named here are from the schematic, printed by run S3 (``.ci/run`` on a
fresh clone, ``signoff run signoff/pudl.toml``) unless another run is named.

2. Findings on the plan
=======================

The findings of the first review are listed below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - tt, 0.1 mA: buffer pole at 1 MHz against a loop crossover near f_o
       (0.75 MHz) gives 36 degrees; 21 degrees at 20 mA.
     - serious
     - Buffer bandwidth at least 2.5 f_o at 0.1 mA and 1.5 f_o at 20 mA,
       load share 1.5 % through 1:100 sense fingers, 7 uA floor.
     - stability.pm_light_deg, pm_heavy_deg (also pm_1ma_deg, pm_10ma_deg);
       buffer_step.bw_light_mhz, bw_heavy_mhz
   * - DR2
     - tt, 0.1 mA: plain super source follower with two poles near 1 MHz,
       7 degrees local margin, 60 to 80 % overshoot.
     - serious
     - Diode-connected NMOS at the follower drain, shunt mirrored at 4.
     - buffer_step.overshoot_pct
   * - DR3
     - ss, -40 C, 2.25 V, 20 mA: follower body effect and a 3,000 um array
       give 12 mA.
     - serious
     - Follower in its own n-well at its source; pass array sized to carry
       24 mA behind 1 ohm with bin at 0.25 V. 4,000 um gives 31.18 mA at
       slow_cold, and the amplifier reaches 0.041 V there.
     - own rows pass_drive (headroom.drive_ma) and amplifier_low_swing
       (headroom.n1_low_v); function.error_mv, regulation.load_mv,
       undershoot at slow_cold
   * - DR4
     - ff, 125 C, 2.75 V, 0.1 mA: leakage at the highest gate level exceeds
       the load.
     - moderate
     - Pass current at the highest gate level below 70 % of load plus divider
       (0.34 uA at fast_hot against 73 uA).
     - own row pass_cutoff (headroom.cutoff_ua); function.error_mv and
       regulation.load_mv at fast_hot
   * - DR5
     - Start-up with an ideal sink drags vout below ground.
     - serious
     - Resistive loads (12 kOhm, 60 ohm) during power-up; ideal sinks only
       once started.
     - startup.settle_us, startup.peak_v; function.error_mv
   * - DR6
     - The drawn core hides n1, so the loop cannot be broken after extraction.
     - moderate
     - pudl_core brings out n1 and bin; pudl_open keeps them apart, pudl
       joins them.
     - stability bench on pudl_open
   * - DR7
     - fast_hot, 20 mA: folded-cascode branches starve, folding pole near f_u.
     - serious
     - Tail, sinks and branches scale with load; sinks take 0.8 of the tail
       share per side (branches keep 60 % of the input current at 20 mA at
       every corner, from a DC run of the amplifier alone); tail cascoded.
       Equal mirror counts in both paths cannot be had from one reference,
       because the tail is PMOS and the sinks NMOS, so the sink ratio carries
       the margin instead.
     - stability.pm_heavy_deg, regulation.load_mv, trim.error_mv
   * - DR8
     - Trim at 10 mA: offsets of fixed-current devices change with the input
       transconductance; 17 to 19 mV total.
     - serious
     - Fixed and load-proportional sink currents share one NMOS reference and
       one pair of sink devices, so every sink mismatch is a fixed fraction of
       the input current; taps tapered to 4.00 mV a step.
     - trim.error_mv (8 seeds, three corners, six temperature and supply
       points); divider.step_min_mv, step_max_mv
   * - DR9
     - 10 mA, f_u 1.5 MHz: PSRR at 100 kHz about 23.5 dB.
     - moderate
     - Tail share I_load/550 with the input pair kept in weak inversion
       (160 um / 0.5 um).
     - psrr.psrr_10k_db, psrr_100k_db
   * - DR10
     - tt, trim1 floating near 1.3 V opens the feedback path.
     - serious
     - Two hv inverters per bit and a 0.05 uA pull-down on each pin.
     - divider.open_error_mv, divider.open_supply_ua
   * - DR11
     - tt, 20 to 0.1 mA in 1 us: vout peaks near 1.4 to 1.5 V.
     - moderate
     - Pull-up floor that does not shrink with load; the loadstep bench prints
       the release peak and the project row release_peak holds it to 1.32 V.
     - loadstep.release_peak_v (not met; see the design notes)

3. Cases from the second review
===============================

The case below came from a second reading of the plan and was simulated
before it was accepted.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR1
     - tt, 0.1 mA, reference settled before a 10 us supply ramp: n1 must rise
       with vdd at 0.25 V/us, which needs 2.5 uA into Cm against 2.2 uA of
       tail. Simulated at 1.449 V peak with the first cut.
     - serious
     - A supply-ramp slew aid in the amplifier sources Cm times dvdd/dt into
       n1 (1 pF into an NMOS diode, current gain 10); it carries no current
       on a steady supply. The start-up and function benches run both with
       the reference ramping and with it settled first.
     - own row startup_peak_vref_first (startup.peak_settled_v, 1.1996 V at
       tt), startup.peak_v, startup.settle_us, function.error_mv

4. Review of the changes to the plan
====================================

The changes recorded in the plan-change list (C1 to C7) were reviewed by a
reviewer who had only the specification, the plan and that list. The findings
are below. The reviewer also worked the 10 us, 1 us, 20 us and 1 ms supply
ramps, the bias not yet running, ripple, the input pair at 0.1 and 10 mA, the
summed sink reference at 0.1 and 20 mA, the divider capacitor and the 12 kOhm
standing load, and found them closing.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - tt, 0.1 mA, supply 2.25 to 2.75 V in 1 us: the slew aid's diode has a
       dead zone of about 0.5 V on its node, so it delivers under a quarter of
       the charge that n1 needs, and the amplifier slews n1 at 0.21 V/us.
       Simulated: vout peaks at 1.512 V at tt and 1.542 V at slow_cold.
     - moderate
     - Open. A 10 pF capacitor from vdd to n1 gave 1.50 V and doubled the
       load-step undershoot, so it was not kept. The pass gate follows n1, so
       only an exact tracking of vdd at n1 removes the peak.
     - linestep.peak_v, row line_step_peak (pending)
   * - F2
     - tt, 0.1 mA, supply 2.75 to 2.25 V in 1 us: the aid only sources, so
       n1 falls at 0.21 V/us and the pass device turns off. Simulated: a dip
       of 288 mV at tt and 318 mV at slow_cold.
     - moderate
     - Open, with F1. The dip is printed; the specification binds no line
       transient.
     - linestep.dip_mv (printed)
   * - F3
     - A single 40 um sense device cannot be interdigitated among 100 um pass
       fingers.
     - moderate
     - The sense device is four 10 um fingers and the pass devices are 10 um
       fingers (400 in all), so the fingers are of one size at 1:100. The
       spread of the four fingers through the array is a layout task.
     - core_layout (pending)

5. Review of the first landing and of the core floorplan
=======================================================

The landed regulator was read with its netlists, benches and sign-off logs,
and the core floorplan with the circuits and the sign-off manual. The findings
are below. Figures are from the schematic, printed by the named ``signoff
sim`` runs, unless the extracted core is named. Run E1 is the fresh-clone
``.ci/run`` that signed off the drawn core (both configurations), run S4
the ``signoff sim signoff/pudl.toml --schematic`` of the same commit at the
three corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 11 of 144 trim sweeps and 6 readings started from ngspice's transient
       fallback, mostly at -40 C; one sweep failed inside it. A fallback point
       read 1.66 mV where the DC solution gives 1.15 mV. The buffer_step
       bench's first sweep point fell back at slow_cold.
     - serious
     - The reading starts from the rppd string's values and each sweep from
       the reading's solution, then from the string's values; a run whose log
       still shows the fallback fails. The buffer_step bench sweeps bin down
       from the cut-off end and starts the slew aid's node at 0 V. On the
       extracted core both configurations add a 1 TOhm shunt on every node
       (rshunt), and the stability bench's sink folds back at 0 V (design
       notes, Sections 10.2 and 10.3).
     - trim bench (144 runs, none from the fallback), tests/test_trim_bench.py;
       no run log of run E1 (extracted core) holds the fallback
   * - R2
     - The untrimmed figure was the 27 C reading repeated at all six points
       of a seed.
     - moderate
     - The untrimmed error is the worst error of a code 0 load sweep at the
       point's own temperature and supply, in the same run (and mismatch
       draw) as the trimmed sweep. It now spans 0.51 to 9.81 mV. The locked
       row's description still names the reading.
     - trim.untrimmed_mv; tests/test_trim_bench.py
   * - R3
     - buffer_step fed the buffer an ideal 1 uA, an ideal 100 Ohm drive and a
       20u/1u adapt diode, so the floor read 10.2 uA at every corner.
     - moderate
     - The bench instantiates pudl_core with pudl_bias, so the adapt diode
       is the amplifier's own, and steps bin through 1 kOhm (Cm's impedance
       over the buffer's band) with n1 joined and held apart. Worst overshoot
       9.34 % at tt, 9.71 % at slow_cold on the schematic (5.05 % before;
       10.38 % and 10.87 % once the schematic took the drawn dummies, run
       S4); on the drawn core 17.08 % at tt and 17.14 % at slow_cold (run
       E1).
     - buffer_stability (pudl.toml and, on the drawn core, pudl_core.toml)
   * - R4
     - headroom.sp joined n1 to bin through an ideal controlled source.
     - moderate
     - n1 and bin share one net in the swing and cut-off states; only the
       drive state drives bin, through 10 kOhm from a ramped source.
     - headroom.n1_low_v, drive_ma, cutoff_ua
   * - R5
     - The 0.1 to 20 mA step in 1 us dips 296.9 mV at tt.
     - serious
     - Printed by the function bench and held to 250 mV by the own row
       wakeup_dip; open with the light-load transients (Section 7.4 of the
       plan).
     - function.wakeup_dip_mv, row wakeup_dip (pending)
   * - R6
     - bias_startup loaded its outputs ideally; the divider bench held the
       input device's source at 1.5 V.
     - minor
     - Real next-stage diodes on each bias output; the divider bench feeds
       the pair's tail at 2 uA and 38.4 uA as the amplifier does. The
       divider's feedforward MIM was resized (20 um to 16.5 um) because the
       tap's capacitance is lower at the real tail level.
     - bias_startup.settle_us, divider.flatness_db
   * - L1
     - The first LVS of a drawn core would compare the Miller capacitor's
       top plate first, while the netlist wrote vout first: nine
       capacitors would mismatch.
     - serious
     - The schematic writes n1 (and the slew aid's dd) first, before
       drawing; the script puts n1 and dd on the top plates. The kit's
       model is symmetric but for its lead resistance, so no figure moved.
     - LVS of signoff/pudl_core.toml (match, run E1)
   * - L2
     - With the core drawn, buffer_step instantiated pudl_buffer and
       pudl_pass, the trim bench listed them and included pudl_core.spice,
       and the sense_ratio fault patched only pudl_pass.spice, so it would
       no longer move psrr_10k through the extracted netlist.
     - serious
     - pudl_ea, pudl_buffer and pudl_pass stay listed as schematic cells
       beside the drawn pudl_core; every whole-regulator bench and the trim
       bench instantiate pudl_core (trim lists pudl_bias, pudl_core and
       pudl_divider); buffer_step runs on the drawn core; the sense_ratio
       fault patches pudl_pass.spice and layout/pudl_core.tcl and redraws
       the core with ``make layout`` before its run.
     - faults of signoff/pudl.toml (sense_ratio caught by psrr_10k);
       buffer_stability in signoff/pudl_core.toml; run E1
   * - L3
     - A lone sense finger in a row of shared diffusion shares its drain
       with a pass finger (an extra device to LVS); drawn as an island it
       sits at the diffusion edge, where stress shifts the ratio.
     - serious
     - Four sense fingers as two pairs (source, gate, sense drain, gate,
       source) inside the first and last of the four pass rows of 102
       fingers, at drain stripe 77 of the first and 25 of the last, so the
       pairs lie in opposite quadrants; each shares its sources with its
       pass neighbours. circuits/pudl_pass.py types
       out the schematic from the same row plan.
     - LVS match (run E1); tests/test_pass_netlist.py
   * - L4
     - Straps sized by the process specification's densities, which hold
       for 11 years at 105 C, would run at about twice the density that
       gives the same life at 125 C.
     - moderate
     - Half the listed densities: TopMetal1 spines 6 um wide for vdd and
       vout (3.2 um needed), Metal3 straps 4 um wide along each pass row,
       fed at the spine so no part carries more than 3.6 mA (4 mA at half
       of 2 mA/um), and via stacks from Metal3 to TopMetal1 at every row.
       On the built GDS 260 TopVia1 and 963 Via4 cuts lie under TopMetal1.
     - the drawing script's strap widths; cut counts read with KLayout from
       build/gds/pudl_core.gds of run E1's commit (no check of its own)
   * - L5
     - About 640 extracted devices against 147 in the schematic regulator
       could take CI past 30 minutes.
     - moderate
     - Timed before landing at slow_cold: the extracted start-up (function
       bench) took 107 s and the load step 147 s. No bench was split or
       thinned; run E1 reports its wall time in its last lines.
     - wall time printed by scripts/check.sh (run E1)

6. Recovery from dropout
========================

A later reading of the landed regulator found the case below. It was
simulated with the recovery bench before it was accepted. No circuit was
changed for it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RD1
     - 0.1 mA (12 kOhm), supply sagging from the corner's level to 1.5 V for
       20 us and back in 1 us: n1 and the pass gate follow the supply down,
       and on the return the pass device is overdriven until n1 has climbed
       about 1 V. Simulated: vout peaks at 1.925 V at tt and 2.102 V at
       fast_hot (sag to 1.0 V there), against the 1.32 V start-up ceiling
       that a digital domain also needs after a dip.
     - serious
     - Open. A remedy that carries no standing current belongs with the
       light-load transients (release, supply edge, wake-up); the design
       notes, Section 9, give the waveforms and the candidates.
     - recovery.peak_v, own row recovery_peak (pending)

7. Review of the transient path
===============================

The plan of the transient path (PUDL changes to the block plan, Section 3)
was reviewed twice before it was built into the drawn core: first as the
architecture's Section 8, with findings T1 to T5, and then by one fresh
reviewer who had only the specification, the architecture and the plan
change and worked its cases by hand (findings TR1 to TR5). The runs named
below are on the extracted core unless the entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - fast_hot, 0.1 mA: a trickle-biased diode detector is a conductance
       A gm_d at the light-load crossover, and its node must rise
       n UT ln(I/I_t) before it acts.
     - serious
     - Gain after the detector, with a threshold of about 0.02 V/us; the
       path's held conductance is counted in its own margin row.
     - event bench, row event_margin
   * - T2
     - tt, 0.1 mA: 1 uA of standing current into n1 moves vout by about
       67 mV.
     - serious
     - Class-B outputs behind thresholds; the net current into n1 is a row.
     - rest bench, row rest_current_n1 (1.16 nA at tt, run X4); fault
       edge_threshold
   * - T3
     - 0.1 mA at the end of a release: k of 3 to 6 raises the inner
       crossover past the buffer.
     - serious
     - The rise side feeds the sense diode, both outputs are capped, and the
       loop is broken with the path held on.
     - event bench, row event_margin; loadstep rows release_settling and
       release_overshoots
   * - T4
     - slow_cold, reference settled first: a path that opposes every rise
       brakes the soft start.
     - serious
     - A replica pair on fb and vref blocks the rise side while vout is
       about 50 mV low, and the fall side while it is 50 mV high.
     - startup bench, rows startup_time, startup_peak,
       startup_peak_vref_first
   * - T5
     - slow_cold, 20 mA: a clamp on n1 has no room between 20 and 24 mA.
     - serious
     - A current limit from the sense mirror (pudl_limit) in place of a
       clamp.
     - short bench, row short_circuit_ma; rest bench, row limit_idle_ua;
       headroom, row pass_drive
   * - TR1
     - 0.1 mA, 1 nF, fall side held: a pull cap taken from the sense
       current grows as n1 falls and the pass current rises, which is
       positive feedback; the review's hand analysis gave a right-half-plane
       pair at 1 nF. The event bench measured 43.0 degrees at tt (run X2)
       with that cap, and 8.5 degrees with no cap.
     - serious
     - The review proposed a fixed cap of about 10 uA plus a small sense
       share; that left a held pull below its knee, a conductance, and gave
       26.9 degrees (run X5). The pull is capped at a fixed 0.5 uA from the
       trickle diode, which a held pull reaches: 55.9 degrees at tt, 0.1 mA,
       1 nF against 58.5 degrees at rest (run X6). The wake-up loses the
       fall side's help at light load (wakeup_dip, pending).
     - event bench, row event_margin
   * - TR2
     - fast_hot, release and wake-up: the plan showed tt only, and its own
       figures (1.347 V, 223 mV on the schematic) leave the release above
       1.32 V and the wake-up close to 250 mV.
     - serious
     - Not met. The extracted core gives 1.397 V and 290.6 mV at tt (run
       X2); the rows stay pending with the design notes' attempts.
     - loadstep and function rows release_peak and wakeup_dip (pending)
   * - TR3
     - slow_cold and fast_hot: the limit's trip follows the bias current
       (0.3 uA times 1e5), so it can fall toward 24 mA at slow_cold and rise
       toward 60 mA at fast_hot.
     - serious
     - The trip is measured at every corner by the short bench against
       60 mA; the reference was not yet moved.
     - short bench, row short_circuit_ma; headroom rows
   * - TR4
     - slow_cold, mismatch: thresholds at 1.5 to 3.3 times the rest input
       leave 11 to 14 mV of mirror error before a threshold is crossed.
     - moderate
     - Not changed. A mismatch seed that left a comparator near its
       threshold also left the operating point to ngspice's transient
       fallback (PUDL design notes, Section 12.8); the rest row runs at the
       corners without mismatch seeds.
     - rest bench, row rest_current_n1 (corners only)
   * - TR5
     - The gating pair's offset against its 19 mV window.
     - minor
     - Seen on a mismatch seed, whose gating node rested mid-supply (PUDL
       design notes, Section 12.8). The pair is 4u/1u, its mirrors 2u/8u, and
       the window 2 in current, about 50 mV at vout.
     - trim bench (8 seeds a corner)
