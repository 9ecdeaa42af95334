==============================
PUDL changes to the block plan
==============================

1. Summary
==========

The first transistor cut of PUDL keeps the blocks, ports and loop of the plan.
The changes below were made while the blocks were sized at the typical corner.
Each is a change of the plan that a reviewer should check against the
specification.

2. Changes
==========

The changes are listed below with the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - No.
     - Change
     - Reason
   * - C1
     - The error amplifier contains a supply-ramp slew aid. A 1 pF MIM from vdd
       feeds an NMOS diode, and a current gain of 10 (NMOS 5:1, PMOS 2:1)
       sources about Cm times dvdd/dt into n1. On a steady supply every device
       of the aid carries no current, so it has no small-signal effect.
     - With the reference settled before a 10 us supply ramp, n1 must rise at
       0.25 V/us once vout reaches 1.2 V, which needs 2.5 uA into the 10 pF
       Miller capacitor against 2.2 uA of tail. Without the aid vout peaked at
       1.449 V at tt and 0.1 mA; with it, 1.1996 V (run S3, schematic).
   * - C2
     - The input pair is 160 um / 0.5 um per side in place of about 40 um /
       1 um, with its n-well at the tail.
     - At 10 mA the 40 um pair was in moderate inversion (gm/I about 12), f_u
       about 1 MHz and PSRR at 10 kHz 39.7 dB. The wide pair stays near weak
       inversion to 19 uA.
   * - C3
     - Fixed (0.5 uA) and load-proportional (0.2 of the tail share) sink
       currents are summed into one NMOS reference, and each folding sink is a
       single 4:1 device; the sink share per side is 0.8 of the tail share.
       The tail is 2 uA plus I_load/550 through a cascode.
     - One device pair carries both parts, so sink mismatch is a fixed
       fraction of the input current at every load. The tail is PMOS and the
       sinks NMOS, so equal mirror counts from the single adapt reference are
       not possible; the 0.8 ratio leaves the branches 60 % of the input
       current at 20 mA instead.
   * - C4
     - The pass array is 4,000 um (40 devices of 100 um at 0.45 um) with a
       40 um sense device of four 10 um fingers, 1:100.
     - The headroom bench at slow_cold, with bin at 0.25 V behind the 1 ohm
       feed, gives 31.18 mA with 4,000 um against 24 mA needed; at fast_hot
       the highest gate level leaves 0.34 uA (run S3, schematic).
   * - C5
     - The buffer floor is 7 uA from the bias sink; the load share is 1.5 %
       of the load through the sense mirror (6 of 11 units into a PMOS
       diode, then 2.75 onto the gate node). The adapt sink is 2 of 11
       units, I_load/550.
     - As planned; the figures are the chosen values.
   * - C6
     - The divider's feedforward MIM is 0.6 pF (20 um square) from vout to
       the code-0 tap.
     - The tap node carries about 0.6 pF with the wider input pair, the tree
       and the string.
   * - C7
     - Benches that load vout with a sink at their operating point (stability,
       psrr, regulation, loadstep, trim) take 0.1 mA as 12 kOhm and the rest
       through the sink, and start the operating point from vout = 1.2 V.
     - With a pure sink the operating point at -40 C failed or fell back to
       ngspice's transient solution in some runs.

3. Transient path
=================

Three additions inside the core answer the light-load transients of the
architecture, Section 8.1. Each drives the core pin aid, which pudl joins to
n1, so a bench can measure the net current that they put into n1. None of
them has an output device that conducts at rest.

3.1 Choice of technique
-----------------------

The four ways of the architecture, Section 8.2, were weighed against the
release, which must lose about 190 mV at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Way
     - Figure
     - Verdict
   * - Cascode compensation
     - The eight Miller units returned to f2 gave -34 to -52 degrees at
       fast_hot from 0.1 to 20 mA (trial on a schematic copy).
     - A redesign of the loop and of its locked margins, not taken.
   * - Smaller Cm
     - 5 pF bought 70 to 80 mV of release at a light-load margin of 46.6
       degrees at fast_hot; 2.5 pF gave 29.5 degrees.
     - Uses up the margin that the locked rows need.
   * - Error-adaptive tail
     - At 0.1 mA the tail is 2.2 uA; to move n1 by 0.5 V in 0.2 us through
       11 pF it must reach about 28 uA, a boost of 13 that must stay below
       one over every corner and seed to avoid latch-up of the bias loop.
     - The boost cannot be both that large and safe.
   * - Detector with gain (chosen)
     - A rate detector on vout with a threshold and a current gain of 32 to
       64 ahead of class-B outputs; release 1.347 V and wake-up dip 223 mV at
       tt on the schematic against 1.470 V and 299 mV without it.
     - No standing current reaches n1, the locked margins are untouched at
       rest, and the side that acts is chosen by vout's level (T4).

3.2 Load-edge path (pudl_edge)
------------------------------

Three 29 um MIM units (3.8 pF) couple vout into node x, which rests at a
62 nA trickle in an NMOS diode. A rising vout drives the diode, and a falling
vout turns on an NMOS common gate whose gate sits about 50 mV below two diode
drops, so at rest it carries about a quarter of the trickle. Each side copies
its current at 2 into a node with a threshold sink of 3.3 times the trickle,
which is about 0.02 V/us of vout, and only the excess reaches a diode and the
output mirror. The devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 20 58

   * - Devices
     - Size
     - Role
   * - XMT, XMTB, XMTF
     - 1u/8u PMOS
     - 62 nA trickles from the amplifier's 1 uA diode
   * - XCC1 to XCC3
     - 3 x 29 um MIM
     - 3.8 pF from vout to x
   * - XMD, XMC, XMB1, XMB2
     - 1u/2u, 1u/2u, 1u/2u, 4u/2u NMOS
     - class-AB input: diode for a rise, common gate for a fall
   * - XMRM, XMRQ, XMRZ, XMRT, XMRD
     - 1u/2u, 1u/1u, 2u/1u, 3.3u/2u, 1u/1u
     - rise side: copy at 2, threshold, diode z
   * - XMRW, XMRP, XMRO, XMRS
     - 4u/1u, 2u/0.5u, 16u/0.5u, 4u/0.5u
     - gain 4 then 8 into aid (64 from the detector's excess) and 2 into the
       sense diode
   * - XMKC, XMKD, XMKP, XMRL
     - one sense-diode unit (8u/1u over 2u/1u) into a 2u/0.5u PMOS diode,
       copied by 24u/0.5u
     - caps the push at about 1.1 times the sense current, from the path's
       own copy so the buffer's share node carries no extra gate
   * - XMFQ, XMFZ, XMFT, XMFD, XMFO
     - 1u/1u, 2u/1u, 3.3u/2u, 1u/0.5u, 16u/0.5u
     - fall side: gain 32 from the detector's excess
   * - XMFL
     - 4u/1u NMOS, gate at the trickle diode nf
     - caps the pull at about 0.5 uA
   * - XMRU, XMRV, XMFU
     - 1u/8u trickles
     - hold the output branch's inner nodes w, ro and fo at a rail at rest
   * - XMGT, XMGA, XMGB and mirrors
     - 42 nA tail, 4u/1u pair on fb and vref, 2u/8u mirrors, 2 ratio
     - g blocks the rise side while vout is about 50 mV low, h blocks the
       fall side while it is about 50 mV high

3.3 Small-signal analysis
-------------------------

At rest both outputs sit below their thresholds, so the path puts no current
into n1 (0.06 to 2 nA on the schematic at the three corners) and adds only
3.8 pF in series with 1.7 uS to vout (a corner at 72 kHz), which the 500 pF
load does not notice. The stability bench's margins are those of the core
without the path.

While a side conducts, its input node is the diode's gm_d behind C_c, so the
path is a capacitance k = A C_c/(Cm + C_n1) into n1 only below
f_d = gm_d/(2 pi C_c) and a conductance G = A gm_d above it (finding T1).
With A = 32 and 0.4 uA in the common gate, f_d is about 0.5 MHz and G about
0.36 mS. At 0.1 mA gm_p is about 3 mS, so the zero that G forms with k0 lies
at G C_L/(gm_p k0^2 (Cm + C_n1)), about 6 times the inner crossover, and the
margin falls to about 10 degrees: the event bench measured 8.5 degrees at tt
on the extracted core with the fall side held at 4 uA. At 20 mA gm_p is about
150 mS and the same G costs about 10 degrees (75 to 80 degrees measured).

Both outputs are therefore capped. The push is capped by a copy of the
sense current at about 1.1 times, so at light load a held push is a current
source and its strength rises with gm_p as the load rises; the rise side's
feed into the sense diode lifts the buffer's pull-up and the amplifier's tail
for the length of the event (T3). The pull is capped at a fixed 0.5 uA: a cap
that follows the sense current grows as n1 falls and the pass current rises,
which is positive feedback at 1 nF (finding TR1), and a larger fixed cap
leaves a held pull below its knee, a conductance. The event bench measured
43.0 degrees with the first and 55.9 degrees with the second at tt, 0.1 mA
and 1 nF, against 58.5 degrees with the path at rest (PUDL design notes,
Section 12.6). The price is the wake-up: a pull of 0.5 uA cannot move n1 by
0.6 V at light load, so wakeup_dip is not met.

3.4 Supply-edge aid (pudl_lineaid)
----------------------------------

A 1.26 pF MIM (29 um) couples vdd into a class-AB node (NMOS diode for a
rise, NMOS common gate for a fall, each at about 25 nA). Each side copies at 2
against a threshold (88 nA on the rising side, 1.35 times its rest input; 75
nA on the falling side) and drives an output of 4 times into aid, so n1
follows vdd at a gain near one (2 x 4 x 1.26 pF against about 11 pF) with no
dead zone beyond the threshold. Outputs of 11 fingers behind a 0.5 pF MIM
left the extracted core's 10 and 20 mA operating points without a DC
solution (PUDL design notes, Section 12.8). It replaces the slew aid
(XCD, XMDD, XMDM, XMDP, XMDO), whose first 0.5 V of an edge was lost. The
rising side needs no bias: before the bias runs, the threshold is absent and
the output follows the supply ramp, as the slew aid did.

3.5 Current limit (pudl_limit)
------------------------------

A self-cascoded copy of the sense diode at 1/1000 of the sense current
(1/100000 of the pass current) sinks from node lz against a 0.1 uA PMOS copy
of the bias and a floor of two gate-grounded 0.5u/40u PMOS, in one branch, so
lz falls only when the pass current passes about 45 to 50 mA at tt and
fast_hot. The floor keeps the limit above the load while the bias settles in
an operating-point search. lz drives a 10u/1u PMOS that sources into aid and
lifts n1, and an 18 um MIM from lz to aid makes lz the limit loop's dominant
pole. The branch carries the smaller of the two currents, a few nA at 0.1 mA
and about 0.2 uA at 20 mA. The limit sits above the 24 mA of pass_drive at
slow_cold and below the 60 mA short-circuit row at fast_hot.

3.6 Current budget
------------------

The additions' standing currents at 0.1 mA and tt are listed below against
the 1.5 uA that the architecture, Section 8.3, allows.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Addition
     - Current
   * - Load-edge path (three trickles, common gate, gating pair and mirrors,
       the push cap's sense copy at 1/11 of the sense current)
     - about 0.7 uA
   * - Supply-edge aid (reference, input node, two threshold branches)
     - about 0.18 uA
   * - Current limit (one branch and its floor at 0.1 mA)
     - a few nA
   * - Slew aid removed
     - 0

The quiescent bench reads 29.24 uA at tt in run E8 against 27.81 uA before
the additions (run E7), 1.43 uA for the three, within the 1.5 uA and the
30 uA stretch row.

3.7 The review's rules
----------------------

T1 is kept by gain after the detector and a threshold of 0.02 V/us, and the
path's conductance at light load is bounded by the caps of Section 3.3. T2 is
kept by class-B outputs behind thresholds of 1.5 to 3.3 times their rest
input, and the rest current into n1 is a row. T3 is kept by the sense feed and
the caps, and by the event bench. T4 is kept by the gating pair: the rise side
is blocked while vout is below its set point, so the soft start is not braked.
T5 is kept by the current limit of Section 3.5 in place of a clamp on n1.
