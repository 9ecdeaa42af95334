===================
PUDL design notes
===================

1. Scope
========

Each note below is a failure met while PUDL was designed, with its cause and
its fix. Every figure is from the schematic at the corner named, except in
Sections 10 and 11, where each figure says whether it comes from the
extracted core, the schematic or the model; in Section 11 the transistor
undershoots are those of the extracted core. Where a run is named (a
``signoff sim`` of one bench at one corner, or run S3, the ``.ci/run`` of the
results table), the figure is the one it printed. The other figures come from
exploratory runs of the named bench on a working copy of the
netlists at the time of the failure; those runs are not kept.

2. Error amplifier
==================

2.1 Tail source in triode at 20 mA
----------------------------------

The first tail cascode bias was a 1 um / 20 um PMOS diode at 1.50 V, so the
tail sources kept 0.13 to 0.27 V across them and the input devices got 14.3 uA
instead of 19 uA at 20 mA (tt), with 50 dB of gain. The diode was shortened to
2 um / 4 um (about 1.0 V), and the adapt mirror widened to 8 um units, which
gives 18.6 to 19.1 uA per input device at all three corners.

2.2 Mirror load in triode at 20 mA
----------------------------------

The 16 um / 4 um PMOS mirror load needed 1.19 V of source-gate at 9.7 uA and
was left 0.14 V across it, so the gain at 20 mA fell to 51 dB. The load was
made 32 um / 2 um, its cascode gate moved down by a 1 um / 4 um diode, and the
folding sinks widened to 102 um / 2 um. The gain is now 58 to 60 dB at 20 mA
and 75 dB at 0.1 mA (amplifier alone, DC sweep).

2.3 PSRR at 10 kHz just under 40 dB
-----------------------------------

With a 40 um / 1 um input pair the psrr bench gave 39.7 dB at 10 kHz and
19.8 dB at 100 kHz at tt (``signoff sim signoff/pudl.toml psrr --corner tt``).
The pair was in moderate inversion at 10 uA, so f_u was about 1 MHz instead of
2.4 MHz. A 160 um / 0.5 um pair gives 44.8 dB and 24.8 dB, and the light-load
margin moves from 69.6 to 66.9 degrees.

2.4 Start-up overshoot with the reference settled first
-------------------------------------------------------

The start-up bench with the reference at 0.6 V before a 10 us ramp, 12 kOhm
load, peaked at 1.449 V at tt. n1 rose at 0.27 V/us behind a supply rising at
0.25 V/us, so the pass device kept about 0.03 V of extra drive and charged
500 pF. More sink current (4 uA per side) gave 1.439 V and cost 4 uA. The fix
is the supply-ramp slew aid (1 pF from vdd into an NMOS diode, current gain
10 into n1). With it the settled-reference case peaks at 1.1996 V at tt and
1.2111 V at fast_hot, and settles in 12.91 us at tt (run S3).

3. Load release
===============

The project row release_peak holds vout to 1.32 V after a 20 to 0.1 mA or
20 to 1 mA release in 1 us. It is not met. The pass gate must rise about
0.47 V, and n1 about 0.65 V, while the load falls. Cm moves n1 only as far as
vout moves, and the amplifier's tail shrinks with the sense current during the
release, so vout rises until n1 has caught up. The attempts are listed below,
all at tt with the loadstep bench.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Attempt
     - Release peak
     - Outcome
   * - First cut
     - 1.510 V
     - 
   * - Folding sinks 2 to 4 uA fixed per side
     - 1.478 V
     - Slew of a folded cascode is set by the tail, not the sinks; 4 uA more
       quiescent current. Not kept.
   * - Buffer load share 1.5 % to 0.7 %, so the follower's source-gate moves
       less between loads
     - 1.462 V
     - Heavy-load margin 78 to 70 degrees. Not kept.
   * - A load-release aid: 1 pF from vout into an NMOS diode, gain 20 into n1
     - not measured
     - Its output device left the operating point without a solution at tt
       (vout at -8.7 V from ngspice's transient fallback). Not kept.

The row stays in signoff/pending with its best figure. A cascode (current)
compensation, which gives n1 a gain of about Cm/Cn1 from vout, is the next
candidate; it changes the loop and needs its own review.

4. Buffer and pass array
========================

4.1 Adapt ratio high at light load
----------------------------------

The adapt sink gave 0.204 of the sense current at 0.1 mA against 0.182,
because drain-induced barrier lowering in 0.5 um upper devices of the
self-cascoded copies raised their current. 1 um devices give 0.189.

4.2 Bench adapt load too small
------------------------------

A 4 um / 2 um diode as the adapt load pulled the pin to 0.32 V at 20 mA (ss,
125 C) and the sink fell 10 % low. The bench now loads adapt with the
amplifier's own diode size.

4.3 Pass gate with the bias absent
----------------------------------

With ib at zero, nothing in the buffer pulls the gate up; the gate follows bin
plus one source-gate drop. During power-up the supply-ramp slew aid holds n1,
and so the gate, near vdd, and the bias generator starts at 0.6 to 0.75 V of
supply, so the start-up benches see no early pass current.

5. Bias generator
=================

5.1 Current eight times too high
--------------------------------

The first resistor had 160 squares (42 kOhm); the beta multiplier needs about
172 kOhm for 1 uA, so it was made 660 squares.

5.2 Slow settling at ss, 125 C
------------------------------

A 16 um / 32 um XMN2 put 2.3 pF on the core node and the bias settled in
11.3 us. 4 um / 8 um at the same W/L ratio gives 8.8 us.

6. Divider
==========

6.1 Compensation capacitor
--------------------------

The feedforward MIM of 0.2 pF left fb/vout 4.1 dB off flat, because the tap
node carries the tree and the input device. It was sized to the tap
capacitance, 0.43 pF with the first input pair and 0.6 pF with the 160 um
pair, which gives 0.20 dB at tt and 0.91 dB at fast_hot.

6.2 Crowbar current with a pin at mid-rail
------------------------------------------

With 4 um long inverters a trim pin at mid-rail drew 7.0 uA at ff, 125 C.
10 um long inverters draw 2.6 uA.

6.3 Compensation at the real tail level
---------------------------------------

The first divider bench held the input device's source at 1.5 V, and the
0.6 pF feedforward capacitor was sized there. With the pair's tail fed at
2 uA and 38.4 uA, as the amplifier feeds it, the tap carries about 0.41 pF,
and fb/vout peaked 1.72 dB at tt and 2.04 dB at slow_cold (``signoff sim
signoff/pudl.toml divider``). The capacitor was made 16.5 um square, which
gives 0.21, 0.61 and 0.45 dB at tt, slow_cold and fast_hot. The 1 to 20 mA
undershoot moved from 175.1 to 177.9 mV at fast_hot, and the light-load
margin from 63.26 to 62.90 degrees.

7. Benches
==========

7.1 Comparisons in the control language
---------------------------------------

In ngspice's control language ``>``, ``<`` and ``|`` in a ``let`` are taken
as redirection and write files. Every comparison is written ``gt``, ``lt`` and
``or``.

7.2 Last point of a DC sweep
----------------------------

``meas ... at=20m`` on a sweep that ends at 20 mA found the point out of
interval by rounding. The regulation bench reads the ends of the sweep by
index and checks the point count.

7.3 Operating point at -40 C
----------------------------

With a pure current sink on vout, 10 of 144 trim runs and the stability bench
at slow_cold failed to find an operating point, or found it only through
ngspice's transient fallback; the rppd string nodes went singular. 1 TOhm on
every node (``rshunt``) cured the trim runs but broke the stability bench at
tt. The loaded benches now take 0.1 mA as a 12 kOhm resistor, as a digital
domain does, add the rest through a sink, and start from vout = 1.2 V.

7.4 Start-up with no excursion above the band
---------------------------------------------

When vout never crosses 102 % of its final value, the upper crossing measure
finds nothing, which signoff took as a failed run. The start-up bench lists
that measure as one that may fail and takes the settling time from the lower
crossing alone.

7.5 Operating point from the transient fallback
-----------------------------------------------

At slow_cold the operating point of the regulation and linestep benches at
0.1 mA failed every stepping method, and ngspice fell back to a transient.
That transient stops with the slew aid's diode node still at 0.6 V, because
at -40 C its subthreshold current discharges 1 pF only over seconds. The aid
then sources about 30 nA into n1, so the point is not the DC solution. It
gave a load regulation of 0.207 mV and a line-step peak of 1.379 V. The first
headroom bench, which forced fb 50 mV low, read n1 at 0.766 V and 2.0 mA of
pass current from the same fallback, with 3 uA of Kirchhoff error at n1.
The loaded benches now start that node at 0 V, its DC value, and converge
without the fallback. The figures became 2.478 mV and 1.542 V (``signoff sim
signoff/pudl.toml regulation`` and ``linestep --corner slow_cold``). The
headroom bench reads its three states after a supply ramp and a 200 us
settle, and fails if n1 still moves by more than 5 mV. Its first version held
vout at 1.2 V with the supply at 0 V, which forward biased the pass array's
drain junctions and sent the start of the run to the fallback as well; the
forced reference, feedback and output now ramp with the supply. The
buffer_step bench still took the fallback for the first point of its bin
sweep at slow_cold; note 10.2 gives its cause and fix.

7.6 Loop variable in a comparison
---------------------------------

The start-up bench's own row for the settled reference first compared the
loop variable ``pre`` as a vector, which ngspice does not know, and the run
gave no value. The bench copies ``$pre`` into a vector before it compares.

7.7 Trim sweeps from the transient fallback
-------------------------------------------

11 of 144 trim sweeps and 6 readings found their first operating point only
through ngspice's transient fallback, mostly at -40 C, and one sweep failed
inside it (slow_cold, -40 C, 2.25 V, seed 4). The rppd string nodes went
singular from the default start. At tt, -40 C, 2.75 V, seed 1 the fallback
point read the trimmed error as 1.66 mV against 1.15 mV from the DC solution.
The reading now starts from the string's values, and each sweep from the
reading's solution, then from the string's values. A run whose log still
shows the fallback fails. All 144 points are DC solutions, three of them from
the second start (``signoff sim signoff/pudl.toml trim``).

7.8 Untrimmed error from the reading
------------------------------------

The untrimmed figure was the 27 C reading less 1.2 V, the same at all six
points of a seed (0.35 to 7.95 mV). It is now the worst error of a code 0
load sweep at the point's own temperature and supply, in the same ngspice run
as the trimmed sweep, and spans 0.51 to 9.81 mV.

7.9 Divider bench tail source on the divider's supply
-----------------------------------------------------

Fed from the divider's own vdd, the bench's 2 uA tail source raised the
open-pin supply figure from 1.11 to 3.11 uA and moved the open-pin output by
7 uV. It is now fed from a supply source of its own.

7.10 Buffer step with the amplifier's drive
-------------------------------------------

The buffer_step bench fed the buffer an ideal 1 uA and drove bin through
100 Ohm, and gave a worst overshoot of 5.05 % at tt. It now takes its bias
from pudl_bias and steps bin of pudl_core through 1 kOhm. With n1 joined to
bin, Cm filters the step and the overshoot is at most 2.6 %; with n1 held
apart the step reaches the follower unfiltered, and at 20 mA the gate
overshoots 9.34 % at tt, 9.71 % at slow_cold and 8.20 % at fast_hot
(``signoff sim signoff/pudl.toml buffer_step`` at each corner). The row takes
the worse of the two drives. Its first version compared the drive names as
strings in the control language, which ngspice does not do, so both steps
ran with the same drive; the loop now runs over a number.

8. Supply steps
===============

The linestep bench steps the supply between 2.25 and 2.75 V in 1 us at
0.1 mA. vout peaks at 1.512 V at tt and 1.542 V at slow_cold, and dips by
288 mV at tt and 318 mV at slow_cold on the falling edge (``signoff sim
signoff/pudl.toml linestep`` at each corner, after the operating-point fix of
note 7.5). The pass gate is referred to n1, and
the amplifier slews n1 at about I_tail/Cm = 0.21 V/us at light load, so the
pass device is over- or under-driven for the length of the edge. A 10 pF
capacitor from vdd to n1 moved n1 with half of the edge but gave 1.50 V and
raised the 1 to 20 mA undershoot from 146 to 367 mV at tt, so it was not
kept. The row line_step_peak stays in signoff/pending.

9. Recovery from dropout
========================

The recovery bench powers the regulator up, lets the supply sag and return to
the corner's level, and reads vout, n1 and the pass gate before the sag, at the
end of the hold, and at the highest vout after the return. It runs five sags
(1.0, 1.5 and 2.0 V, held 5 or 20 us, returning in 1 or 10 us) at 12 kOhm and
at 60 Ohm. The project row recovery_peak holds the highest vout to 1.32 V. It
is not met: 1.925 V at tt, 2.102 V at fast_hot and 1.353 V at slow_cold
(``signoff sim signoff/pudl.toml recovery`` at each corner, schematic).

The table below gives the worst case at tt, 12 kOhm, the sag to 1.5 V held
20 us with a 1 us return.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 20

   * - Instant
     - vout
     - n1
     - gate
   * - Before the sag (vdd 2.5 V)
     - 1.199 V
     - 1.525 V
     - 1.971 V
   * - End of the hold (vdd 1.5 V)
     - 1.199 V
     - 0.498 V
     - 0.966 V
   * - Peak, 1.1 us after the return began
     - 1.925 V
     - 1.488 V
     - 1.940 V

The regulator still regulates at 1.5 V and 0.1 mA, but the loop holds the pass
device's source-gate voltage, so n1 and the gate follow the supply down by
about 1 V. When the supply returns at 1 V/us, n1 climbs through Cm at the
tail's slew rate with the supply-ramp slew aid's help, and the pass device is
overdriven by most of the edge for about a microsecond. It charges 500 pF to
1.9 V, and only the 12 kOhm load and the divider discharge it afterwards,
because the regulator cannot sink current. In a true dropout (sag to 1.0 V)
the amplifier rails n1 to 0.13 V at tt and 0.30 V at fast_hot, and the peak
is 1.448 V at tt and 2.102 V at fast_hot, where the fast pass device keeps
vout at 0.99 V during the sag and follows the supply up on the return. The
10 us returns peak at 1.33 V or less at every corner, and 20 mA (60 Ohm)
peaks at 1.28 V or less, because that load discharges vout within the edge.

The case shares its mechanism with the line-step peak (note 8): the pass gate
is referred to n1, not to the supply, so every fast rise of the supply
overdrives the pass device at light load. The waveforms point to three answers
that carry no standing current, to be weighed with the release, line-step and
wake-up rows (light-load transients in the plan):

- A dropout clamp that keeps n1 within about one pass source-gate drop plus
  one follower drop of the supply, so that n1 cannot fall to its lowest level
  while the supply is low. It conducts only when the amplifier rails.
- Re-arming the soft start after a dip: a supply detector that pulls n1 and
  the gate to vdd when the supply falls below about 1.6 V and releases them
  slowly, so vout comes back as at power-up.
- A supply-edge path that couples the rising supply onto n1 with a gain of
  one, which the present slew aid (1 pF into a diode, gain 10) gives only
  above its diode's dead zone.

Each changes the core, so it is drawn into the room left beside the buffer
and reviewed before it is built.

10. Drawn core
==============

The figures in this section are from the extracted core (Magic, capacitance
only) in run E1, the fresh-clone ``.ci/run`` of the commit that brought the
fixes below, unless another run is named. Run E0 is the ``signoff run
signoff/pudl.toml`` on the extracted core just before those fixes. The bias generator and
the divider are simulated from their schematics there, as the plan leaves
them undrawn.

10.1 Buffer overshoot on the extracted core
-------------------------------------------

The super source follower's 10 mV step overshoots 17.08 % at tt, 17.14 % at
slow_cold and 16.53 % at fast_hot on the extracted core, against 10.38 %,
10.87 % and 9.24 % on the schematic of the same commit (run S4, ``signoff sim
signoff/pudl.toml --schematic`` at the three corners; 9.34 %, 9.71 % and
8.20 % before the schematic took the drawn dummies, note 7.10); the limit is
20 %. The worst
case is the heavy load with n1 held apart from bin. The extraction adds
140 fF of wiring to the follower's inner node (buf_drain, the drain of the
input device and the gate of the shunt), which the schematic did not carry,
and 0.74 pF to the gate net; both lower the local loop's second pole. No
circuit was changed for it; the margin to the limit is 2.9 points.

10.2 Operating points at -40 C on the extracted core
----------------------------------------------------

In the first ``signoff run`` on the extracted core, stopped once its trim
points failed, the trim sweeps at -40 C failed gmin and source stepping, as
did buffer_step's bin sweep at slow_cold in ``signoff sim
signoff/pudl_core.toml buffer_step --corner slow_cold``, and ngspice took
their points from its transient fallback (the trim bench then failed, as it must). ngspice
reported a singular matrix; with the follower cut off, the slew aid's diode
nodes (dd, dm) and the follower's inner node hold only subthreshold leakage,
near 1e-20 S at -40 C. Both configurations now set ``rshunt=1e12``, a 1 TOhm
shunt from every node to ground: 1 pA per volt, 500 times below the 0.5 uA of
the smallest bias branch. Every trim point and every buffer_step point of
run E1 is a DC solution, and no run log holds the fallback. The earlier
buffer_step trial that swept bin upwards from 0.2 V failed in the same way
midway, so the sweep direction was kept.

10.3 A spurious operating point at 20 mA
----------------------------------------

With the ideal 20 mA sink of the stability bench, the extracted core's
operating point at slow_cold failed every stepping method, and the transient
fallback settled with vout at -21 V and the pass device off, the models far
outside their range (run E0 gave no phase margin there). The schematic found
the 1.197 V solution directly. The sink now folds back to zero as vout falls
to 0 V (a tanh of vout over 0.1 V), as a real load does; at 1.2 V its current
is the ideal sink's to 1e-10 and its conductance is 3e-11 S. The extracted
core then converges directly at every load and corner: the phase margin is
63.69 degrees at 0.1 mA and 81.54 degrees at 20 mA at fast_hot, the worst
corner (``signoff sim signoff/pudl.toml stability`` at the three corners).

10.4 Kit rule deck and two wide lines
-------------------------------------

The kit's KLayout DRC deck fires M1.e to M5.e only when one of the two lines
is narrow, so two wide lines pass below the wide-line spacing on every metal
from Metal1 to Metal5. The deck checks each metal against its own wide part
(the metal sized down and up by half the width limit) with a two-layer
separation check.

The cases come from tests/cases/kit_wide_pair.py. On each metal it draws
five pairs of lines with a 5 um parallel run, 0.20 um apart on Metal1
(M1.e asks 0.22 um beside a line wider than 0.3 um, M1.b 0.18 um) and
0.23 um apart on Metal2 to Metal5 (Mn.e asks 0.24 um beside a line wider
than 0.39 um, Mn.b 0.21 um). The deck was run on one thread as signoff runs
its wiring part:

.. code-block:: sh

   $PYTHON_EXE tests/cases/kit_wide_pair.py wide_pair.gds
   klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
       -rd input=$PWD/wide_pair.gds -rd report=$PWD/back.lyrdb \
       -rd top_cell=wide_pair -rd topcell=wide_pair -rd thr=1 -rd threads=1 \
       -rd run_mode=flat -rd log=/dev/null -rd no_recommended=false \
       -rd no_feol=true

The kit's own runner in its default deep mode (``$PYTHON_EXE run_drc.py
--path=wide_pair.gds --topcell=wide_pair --mp=1 --density_thr=1
--no_density``, main and extra decks) placed the same markers. The table
gives the rule that fired on each pair, by the widths of its two lines.

=========  ===========  ===========  ===========  ===========  ===========
Metal      0.4, 0.4 um  1.0, 1.0 um  0.4, 0.2 um  0.2, 0.4 um  0.2, 0.2 um
=========  ===========  ===========  ===========  ===========  ===========
Metal1     none         none         M1.e         M1.e         none
Metal2     none         none         M2.e         M2.e         none
Metal3     none         none         M3.e         M3.e         none
Metal4     none         none         M4.e         M4.e         none
Metal5     none         none         M5.e         M5.e         none
=========  ===========  ===========  ===========  ===========  ===========

The deck is the kit's and is not edited. The own layout rule script measures
the wide-metal spacing with the wide line on either side of any neighbour,
and its row wide_metal_spacing holds the drawn core (0.16 um of margin, on
M2.e at x 3.7 um, y 261.9 um). The miss stands in signoff/pending.

10.5 Operating points of the schematic at slow_cold
---------------------------------------------------

Once the schematic took the drawn dummies, the regulation bench's first sweep
point (0.1 mA) and the stability bench's 0.1 mA operating point at slow_cold
again failed every stepping method on the schematic, and ngspice took them
from its transient fallback, which lands with the slew aid's node charged: in
run S4 the load regulation read 0.185 mV and the light-load phase margin
85.33 degrees there, against 2.478 mV and 73.58 degrees from the DC solution
of the extracted core. The sign-off runs simulate the extracted core, whose
points all converge (run E1), so no signed figure comes from the fallback.
Two trials on the schematic did not hold on both netlists: sweeping the load
down from 20 mA converged on the schematic but sent the extracted core's
first point to the fallback; start values for n1 and the pass gate (vdd less
0.75 V and 0.3 V) cleared the extracted runs and a plain operating point of
the schematic, but not the schematic's sweep or its 0.1 mA ac run. Neither was
kept; the case stands in signoff/pending.

10.6 Offset spread on the extracted core
----------------------------------------

Over the same 8 mismatch seeds, the trim reading at code 0, 10 mA, 2.5 V and
27 C spreads with a standard deviation of 1.13 mV at tt on the extracted core
(run E1) against 2.96 mV on the schematic (run S4), and the worst untrimmed
error falls from 8.22 to 4.97 mV. The kit's mismatch model draws each
instance's threshold with a deviation inversely proportional to the square
root of its W times L, and the extracted fingers draw independently (read per
finger with ngspice on seed 1), so splitting the schematic's multi-finger
devices into fingers should not change the spread. The cause is not found yet.
The trimmed error meets its row on both netlists; the residue table of the
README is the extracted one.

11. Model
=========

11.1 Model undershoot a third low
---------------------------------

The first model interpolated the loop crossover and zero linearly in the
logarithm of the load between the four measured loads (0.1, 1, 10 and
20 mA). Its undershoot on the 1 to 20 mA step was 100.6, 89.2 and 124.1 mV
at tt, slow_cold and fast_hot against 152.9, 135.4 and 183.6 mV on the
extracted core, 32 to 34 % low against the 25 % of the specification
(``signoff sim signoff/pudl.toml model`` at each corner). The crossover
follows a power of the load (about I^0.65 from 1 to 10 mA at tt), so the
linear interpolation put it 30 % high at 3 mA, and the dip forms in the
first 200 ns of the edge while the pass current rises from 1 to about 5 mA.
Both are now interpolated as straight lines on log-log axes, which gave 4.0,
5.3 and 0.7 % with the zero still read from the loop phase.

11.2 Loop zero hidden in the loop phase
---------------------------------------

The zero was read first as the highest frequency below crossover where the
loop phase rises through -135 degrees. With the tail's load-share device
XMPT2 switched off (its gate on vdd, the first choice of the planted model
fault) the phase at 1 mA never fell below -128 degrees, because the
amplifier's own output pole lies close to the zero, so the model bench
stopped without a figure. The zero is now read from the amplifier block as
beta gm1 / (2 pi Cm), with gm1 the amplifier's transconductance into the held
n1 at 1 kHz at each load and beta = vref / v0. The agreement is then 6.31 %
at tt, 9.30 % at slow_cold and 0.14 % at fast_hot (model bench runs at each
corner, the same figures as in run E3).

11.3 Load share fitted below zero
---------------------------------

With XMPT2 off, the tail's load share, a straight-line fit of the
amplifier's pull current over the four loads, came out at -3.8e-5 A/A, and
the parameter reader rejected it as a wrong sign. A share is a fitted slope
and may fall a little below zero where no device carries it, so the reader
now accepts either sign for the two shares and holds the current that each
gives at the highest loop load, floor plus share times 20 mA, above zero. A
swapped sign of a healthy share still fails that test.

11.4 Planted model fault without a figure at slow_cold
------------------------------------------------------

With XMPT2 off, the model's undershoot at tt was 460.4 mV against 336.5 mV
of the transistors, but at slow_cold the regulator no longer regulated at
20 mA (vout fell to -1.41 V in the DC load sweep), because the folding
sinks keep their load share while the tail loses its own. The model bench
gave no figure there, and in run E3 signoff did not count the fault as
caught. A Miller capacitor of four times the area (58 um units) instead made
the loop at 0.1 mA unstable at fast_hot (margin -30 degrees) and left vout
at 1.36 V after start-up at tt. The planted fault is now the adapt diode
drawn with 50 fingers instead of 5, which cuts the tail's and the sinks'
shares alike and keeps the DC point. Its 10 and 20 mA loop points at
-40 C then failed every stepping method. Starting every loop load from n1 of
the DC load sweep failed the healthy 20 mA point at slow_cold instead, so
each loop load now runs first as in the stability bench, and a load whose
operating point fails runs once more from the DC sweep's whole solution at
that load (every node voltage of the sweep point as a start). With that the
fault's model bench gives its figures at all three corners: the model's
undershoot is 261.5, 229.9 and 336.6 mV at tt, slow_cold and fast_hot against
253.2, 245.4 and 271.9 mV of the transistors.

11.5 Errors written to the error stream
---------------------------------------

ngspice writes its "Error:" lines to the error stream and can still exit
with 0. The model bench's block runs read both streams from the start; the
trim bench read only the output stream, and now reads both.

11.6 Miller capacitance and the light-load transients
-----------------------------------------------------

While the planted fault was chosen, one Miller unit instead of eight
(1.25 pF) gave an undershoot of 79.0 mV and a release peak of 1.310 V on the
schematic at tt, against 148.5 mV and 1.47 V with 10 pF (``signoff sim
signoff/pudl.toml loadstep --corner tt --schematic`` on a copy). The smaller
capacitor lets the amplifier's tail move n1 eight times faster. It also
raises the amplifier's unity-gain frequency eight times, above the inner
crossover at 0.1 mA, so the light-load margin was not run and the change
was not kept; it is a lead for the light-load transient rows, which stay
pending.

11.7 Supply rejection at 20 mA and slow_cold
--------------------------------------------

When the supply rejection bench gained the 0.1, 1 and 20 mA loads for the
datasheet's curves, the 20 mA operating point at slow_cold was not found
with the bench's ideal current sink, which voided the whole run and with it
the psrr_10k row. The other loads now go through a sink that folds back as
vout falls to 0 V, as in the stability bench, and carries nothing during the
10 mA part, which runs first as before. The 10 mA figures are unchanged at
all three corners (run E4 against run E2).

11.8 Model state not seen at its ports
--------------------------------------

With the model's outputs driven by continuous assignments, a state set by
the task start_settled reached vout only at the next clock, so the first row
of the load-step record read 0 V. The outputs are now written together with
the state, in the clocked block and in the task.

11.9 Block runs fed by ideal bias sinks
---------------------------------------

The model bench's runs of the divider, the buffer with the pass array and
the amplifier first took their bias from ideal 1 uA sinks in place of the
bias generator, so the buffer's and the tail's floors did not follow the
generator's current at the corner. Those runs now instantiate pudl_bias with
the wire loads of pudl_open, and an output that feeds no block of the run
drives a copy of its next stage's input diode. The agreement moved from
6.31, 9.30 and 0.14 % to 6.36, 3.50 and 6.97 % at tt, slow_cold and
fast_hot (``signoff sim signoff/pudl.toml model`` at the three corners).
Under the adapt-diode fault the model's undershoot is then 261.2, 256.2 and
290.6 mV against 253.2, 245.4 and 271.9 mV of the transistors, past the
250 mV of model_undershoot at every corner (the same command on a patched
copy).

12. Transient path
==================

The runs of this section named H are hand runs of a short release and
wake-up deck (20 mA from 0.1 mA with 1 us edges, then back) on the schematic
with the pass array merged into one device of the same width, at tt, ff and
ss with the corner's supply and temperature. Runs named X are ``signoff sim
signoff/pudl.toml BENCH --corner tt`` on the extracted core of the commit
named, or the same deck on the core extracted by ``signoff run
signoff/pudl_core.toml --only lvs,pex``. Without the path the release peaks
at 1.470, 1.514 and 1.441 V and the wake-up dips 299, 365 and 259 mV at tt,
ff and ss (run H0).

12.1 Bang-bang gain
-------------------

The first cut of the load-edge path carried a current gain of about 256 from
the detector to n1 behind a threshold of 1.25 times the trickle. Its release
peaked at 1.232 V at tt, but vout then fell to 1.106 V, and at ff the
regulator oscillated at 20 mA and ran a relaxation cycle of about 3 us at
0.1 mA (run H1). The threshold, about 0.03 V/us of vout, lay below the
0.2 V/us at which vout falls at 0.1 mA with the pass device off, so every
correction fired the opposite side. The gain was cut to 64 (rise) and 32
(fall), a linear mirror chain with a diode at each node.

12.2 Gating that waits for the error
------------------------------------

With each side enabled only once vout had left a window of about 19 mV
around its set point, the replica pair's 40 nA nodes switched after the edge
had passed, the rise side then drove n1 to the rail and vout fell to 0.93 V
after the release at tt (run H2). The gating was turned back: a side is
blocked only while vout is on the side of the set point where its action
would be wrong (the rise side while vout is low), as the architecture's rule
for the soft start asks.

12.3 Threshold against rest current
-----------------------------------

A rate threshold of 0.1 V/us gave 1.430 V and 237 mV at tt (run H3); at
0.02 V/us the release fell to 1.366 V, but vout sat 17 to 23 mV low at rest
(run H4), and an ammeter between aid and n1 read 262 nA into n1 at tt. The
common gate of the fall side rested near the trickle, so its mirror carried
the threshold's margin away. Its gate was moved about 50 mV lower (a wider
lower diode in its bias stack), which left 0.06 to 2 nA into n1 at the three
corners (run H5).

12.4 Slow onset of the fall side
--------------------------------

A fall output of 32u/1u took about 100 ns to charge its own gate from a
microamp, and a larger one made the dip worse (259 mV against 243 mV at tt,
run H6). The output was made 16u/0.5u and its diode 1u/0.5u, for 227, 274
and 200 mV at tt, ff and ss (run H7). A trickle twice as large moved nothing,
because the thresholds follow it; three more MIM units (3.8 pF) took 15 to
25 mV off the release (run H8: 1.347 V at tt).

12.5 Extracted core against the schematic
-----------------------------------------

On the extracted core the same circuit gave 1.397 V and 290.6 mV at tt (run
X2, commit 2e33118) against 1.347 V and 223 mV on the schematic. The
detector and mirror nodes of the path carry 60 to 120 fF of wiring each
(read from the extracted netlist), against 10 to 30 fF of their devices, and
at 60 to 120 nA each node then takes about 40 ns to move; the fall side's
output rose about 40 ns later than on the schematic. A trickle twice as large
moved the release by 9 mV at tt and the wake-up by 4 mV (run X3, commit
4616800 with the trickles at 1u/4u), and was not kept.

12.6 Light-load margin with a side held on
------------------------------------------

With the fall side held at about 4 uA (event bench, 0.1 mA, 1 nF) the margin
at the buffer input was 8.5 degrees at tt on the extracted core (run X1,
commit e53a5f6 with the event bench), as the plan's analysis of a conducting detector predicts: a
diode at the held current is a conductance of I/(n UT), 64 or 32 times that
at n1, whose zero lies several times above the light-load crossover. A cap
from a copy of the sense current (about 0.45 uA at 0.1 mA) gave 43.0
degrees, because that cap grows as n1 falls and the pass current rises (run
X2, finding TR1). A fixed cap of 10 uA gave 26.9 degrees (run X5, commit
98dd955), and one of 2 uA 43.3 degrees (run X4), both with the held pull below the cap, a conductance. A
fixed cap of 0.5 uA, which a held pull reaches, gave 55.9 degrees at 1 nF
against 58.5 degrees with the path at rest (run X6, commit 4616800 with the
cap at 4u/1u). The fall side then does little for a wake-up from 0.1 mA (313 mV at
tt against 304 mV without the path), and wakeup_dip stays pending. In the
full run E8 (commit 3081b53, the gating window at 2) event_margin was 52.1,
58.1 and 45.7 degrees at tt, slow_cold and fast_hot.

12.7 Current limit in the headroom bench
----------------------------------------

The headroom bench's swing run drives the joined core with fb 50 mV low and
vout held at 1.2 V, so the pass array would carry 85 mA at tt. The current
limit then lifts n1 to 0.71 V (run X5; 0.594 V at tt and 1.161 V at fast_hot
in run E8) and amplifier_low_swing misses. With
vout held 0.1 V below the supply the pass current falls to 13 mA, but the
sense fingers, whose drains sit about 1 V lower than the array's, stay in
saturation, so the sense copy still passes the limit's trip and n1 stays at
0.71 V. The row stands in signoff/pending; a sense copy taken at the array's
own drain voltage would end both effects.

12.8 Operating points with the transient path
---------------------------------------------

With the three additions in the core, the first full run (commit 4616800)
lost operating points it had found before: the stability bench at 1 to
20 mA (ngspice's transient fallback itself failed), the load-step and supply
rejection benches at slow_cold (vout settled at -3.3 V and -18.6 V against the
ideal current sinks), and 102 of the 144 trim readings (transient fallback).
Three causes were found by removing parts from the extracted netlist:

* The ideal sinks let the solver settle with vout far below ground; every
  bench and model run that starts at a load now sinks through a source that
  folds back as vout falls below 0.1 V, as the stability bench already did,
  and is the ideal sink at 1.2 V.
* The load-edge path's output nodes w, ro and fo carried only leakage at rest
  and were near-singular; removing the path cleared the stability bench's
  1 mA point at tt, and trickles that hold them at a rail did the same with
  the path in place.
* The replica pair that gates the path had an offset near its 19 mV window on
  a mismatch seed, so its output rested mid-supply; the pair and its mirrors
  are four times larger, and the window went to 29 mV and then 50 mV (below).

With those, the trim readings and the stability bench's 10 and 20 mA points
still went to the fallback (or failed) while the supply-edge aid's rising
output (XMPUO, 11 fingers) was present, and converged without it. A stronger
threshold on its gate, a longer channel and a current source in series did
not change that; four of its eleven fingers did. The aid's outputs are now
four fingers each, and its detector MIM 29 um (1.26 pF) in place of 18 um
(0.5 pF), so that n1 still follows the supply at a gain near one
(2 x 4 x 1.26 pF against about 11 pF on n1). The cause in the eleven-finger
output is not found. The trim bench also starts its reading from the node
voltages of a 25 us settling run from power-up, since the plain operating
point went to the fallback on every point before these changes, and three
slow_cold seeds still did so until the gating window was widened to 2 in
current (about 50 mV at vout); with the amplifier's own offset and the
pair's, the gating node rested mid-supply on those seeds.

12.9 Operating points without starts inside pudl
------------------------------------------------

The runs named O in this section are ngspice runs, outside CI, of decks taken
from the folders of run E10 (the fresh-clone ``.ci/run`` of commit bafd097,
extracted core) and changed as each entry says; runs X11 to X16 are
``signoff sim signoff/pudl.toml BENCH`` runs of the benches of the commit
that brought this section: stability (X11) and supply rejection (X12) at the
three corners, event at slow_cold and fast_hot (X13), trim at slow_cold with
its eight seeds (X14), buffer step at the three corners (X15, configuration
pudl_core), and supply rejection at the three corners on a copy with the
sense_ratio fault's patch (X16).

Failure: the benches, the model bench and the trim bench started the
limit's and the supply-edge aid's branch nodes (lim_lz, line_su) at vdd with
nodesets, the trim bench also the divider string and every node of a settling
run, the model bench every node of its DC sweep. An integrator's deck starts
nothing inside pudl. With the nodesets, the supply rejection bench's 20 mA
operating point at slow_cold still settled with vout at 0.137 V and the
stability bench's failed (run E8, run E10); without them the stability and
event benches failed at slow_cold as well.

Cause: at slow_cold ngspice's gmin and source stepping find no operating
point of the whole regulator with the extracted core at 20 mA (run O1), where
the schematic core converges by gmin stepping (run O2). The extracted netlist
holds every finger as a device of its own. With the parallel fingers merged
back into one device each, of the same total width and junction areas, gmin
stepping converged at -40 C, -39 C and 0 C and at 2.26 V, and failed at
-30 C; the netlist as extracted failed at all five (run O3). Merging the
amplifier's devices alone was enough at -40 C, merging the pass array's, the
buffer's or the sense mirror's alone was not; no one block was found to be
the cause. ngspice then falls back to its transient operating point, which
by default runs 10 us from the state that the failed stepping left. From
there the stability deck's 20 mA point failed ("timestep too small") with
steps of 10, 30 and 100 ns, while the same run from zero (``optran 0 0 0``)
converged to vout 1.19734 V, in 26 s with 100 ns steps (run O4). The
stability bench also changed its load by a parameter and a ``reset``, and a
reset puts the transient operating point's settings back to their defaults
(run O4). The hot-plug that this run makes is a real event: the same deck
run as ``tran 10n 100u uic`` settles within 10 uV of 1.19734 V by 12 us, and
a 10 us supply ramp into the same load gives 1.19734 V at 30 and 60 us
(run O5).

Fix: no bench starts a node inside pudl. The stability, supply rejection,
event and output-capacitor benches, the trim bench's reading and the model
bench's loop and load-step decks take their operating points from ngspice's
transient operating point alone, ``optran 0 0 0 100n 100u 0``: the circuit starts from
zero with the supply on and runs 100 us, five times the 20 us that the
start-up takes at slow_cold. They change loads by altering a source, never by
a parameter and a reset. The event bench's 1 kF filter, which took the load-edge
path's DC current out of n1, cannot settle in 100 us; a servo source now finds
the operating point, and a fixed source then sinks the current that it
measured, so the path's AC current stays whole. The trim bench takes its
reading and its sweeps from such operating points; its 25 us settling run and
its starts on the divider string are gone. At all 48 slow_cold points its
readings, codes and trimmed and untrimmed errors equal run E10's (run X14).
The trim and model benches still fail a run whose operating point came from
the fallback with ngspice's default settings. The load sweeps of the
trim and model benches start from gmin stepping, with the 100 us fallback
should it fail, and follow the load by continuation; with the transient
operating point alone ngspice made no progress on such a sweep in two
minutes. The regulation, load step, line step and rest benches keep ngspice's
own procedure and only a start of vout, a pin, at 1.2 V.

With this, at slow_cold the stability bench gives 74.30 degrees at 0.1 mA
and 82.90 degrees at 20 mA, and at tt 70.67 and 82.53 degrees, as in run
X10 (run X11); the supply rejection bench gives 45.13 dB at 10 kHz
(run X12); the event bench 58.12 degrees at slow_cold and 45.67 degrees at
fast_hot, as in run E8 (run X13); and the buffer step 18.95 to 19.43 % over
the three corners, as in run E8 (run X15). With the sense_ratio fault the
supply rejection falls to 31.78 to 32.14 dB (run X16).
