===========================================
PUDL 1.2 V capacitor-less LDO regulator
===========================================

1. Description
==============

PUDL is a low-dropout regulator on IHP SG13G2 that supplies a 1.2 V digital
domain from a 2.25 to 2.75 V rail. It needs no external capacitor, only the
domain's own 500 pF of on-chip decoupling. A folded-cascode error amplifier
drives the pass array through a PMOS super source follower. The follower's
bias is a 7 uA floor by design (8.99 uA as the model bench fits it at tt,
run E7) plus 1.5 % of the load, mirrored from 1:100 sense fingers
inside the pass array, so the gate pole stays above the loop crossover from
0.1 to 20 mA while the light-load quiescent current stays low. The amplifier's
tail and folding sinks scale with the same sense current. A 4-bit trim moves
the output in 4 mV steps.

The core (amplifier, buffer, pass array, Miller capacitor and the transient
path of load-edge path, supply-edge aid and current limit) is drawn and signed
off on its extracted netlist. The bias generator and the divider are
schematic. Every device is an sg13_hv MOS, an rppd resistor or a cap_cmim
capacitor.

Runs E8 and E9 are of the circuit that ships. Runs E7, S4, A2 and B2 came
before the transient path (load-edge path, supply-edge aid and current limit)
replaced the slew aid. The following figures are run E8's (or run E9's where
named): Section 1.1's trimmed error, model agreement and drawn core; the rows
startup_time, load_regulation, trimmed_error, untrimmed_error,
buffer_stability, amplifier_low_swing, line_step_peak, recovery_peak and
model_agreement in Section 2.2, and amplifier_low_swing in Section 2.3; the
start-up and load regulation figures of Sections 3.4 and 3.5; and Section 6.5.
Where run E8 gives no figure for one of these, none is given. Every other
figure, and every curve, is still run E7's or that of the run it names (S4,
A2, B2). Each run E7 figure left in the tables of Section 2.2 lies within a
tenth of run E8's figure for its row where run E8 gives one; run E8 gives none
for the undershoot, the phase margins and the supply rejection rows, the trim
residues per seed, the output capacitor runs and the bursty load. The
schematic figures of run S4 are of the retired circuit and are not compared
with run E8. The rows that came with the transient path (event_margin,
release_settling, release_overshoots, line_step_dip, rest_current_n1,
limit_idle_ua and short_circuit_ma) are not tabled here; the README's table of
run E8 gives them.

1.1 Features
------------

The main figures are listed below, each from the run named in Section 2.1.

* 1.2 V output at 0.1 to 20 mA, 2.25 to 2.75 V supply, -40 to 125 C.
* Phase margin at least 50.56 deg at every load and corner with 250 pF to
  1 nF on the output (run A2, extracted core, small signal only).
* Quiescent current 27.81 uA at 0.1 mA, tt, divider and bias included
  (run E7, extracted core).
* Output error after trim at most 3.52 mV over three corners, eight mismatch
  seeds, -40 to 125 C and 2.25 to 2.75 V (run E8, extracted core).
* Undershoot 152.9 mV at tt and 183.6 mV worst on a 1 to 20 mA step with
  1 us edges (run E7, extracted core).
* Drawn core, with the transient path, at zero DRC errors and an LVS match
  (run E9).
* Real-number SystemVerilog model for Verilator, its parameters from block
  simulations at each corner, within 16.7 % of the extracted core on the 1 to
  20 mA undershoot (16.684 % at fast_hot, run E8).

1.2 Block diagram
-----------------

The signal path is shown below. The loop can be broken between n1 and bin,
which the core brings out as two pins and pudl joins.

.. code-block:: text

                       +--------------+ ib_ea, ib_buf, ib_div
                       |  pudl_bias   +-----------------+
                       +--------------+                 v
            +-----------------------------------------------------------+
            | pudl_core (drawn)                                         |
            |          +-------+ n1=bin +----------+ gate +-----------+ |
   vref --->|----- (-) |pudl_ea+------->| pudl_buf +----->| pudl_pass +-+--+--> vout
            |   +- (+) +---+---+        +----+-----+      +-----+-----+ |  |
            |   |          ^ adapt <---------+----- sense <-----+       |  |
            |   |          +---------- Cm 10 pF to vout ----------------+--+
            +---+-------------------------------------------------------+  |
                | fb  +-----------------------+                            |
                +-----+ pudl_divider, 16 taps |<---------------------------+
                      +-----------^-----------+
                            trim3..trim0

The drawn core is shown below (layout/pudl_core.tcl, ``make picture``).

.. figure:: pudl_core_layout.png
   :width: 60 %

   pudl_core as drawn in Magic.

1.3 Pins
--------

The pins of pudl are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 56

   * - Pin
     - Type
     - Direction
     - Range
   * - vdd
     - supply
     - in
     - 2.25 to 2.75 V
   * - vss
     - ground
     - in
     - 0 V
   * - vout
     - supply
     - out
     - 1.2 V + 4c mV, 0.1 to 20 mA, 500 pF on chip outside the IP
   * - vref
     - analog
     - in
     - 0.6 V from the chip's reference, high impedance
   * - trim3..trim0
     - digital, static
     - in
     - 0 or vdd, two's complement code c from -8 to 7, an open pin reads 0

1.4 Operating conditions and absolute ratings
---------------------------------------------

The operating conditions are listed below. The sign-off rows are judged over
them at the three corners of Section 2.1.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd (V)
     - 2.25
     - 2.5
     - 2.75
   * - Temperature (C)
     - -40
     - 27
     - 125
   * - Load current (mA)
     - 0.1
     -
     - 20
   * - Reference vref (V)
     -
     - 0.6
     -
   * - Output capacitor (pF)
     -
     - 500
     -

No absolute rating of its own is stated for PUDL. The absolute ratings are
those of the kit's sg13_hv devices. The kit's overview (IHP Open Source PDK,
section SG13G2 Process Node) gives the thick oxide as a module for a 3.3 V
supply, and the kit's ngspice model parameters of the hv MOS devices set their
safe-operating-area checks at 3.0 V for VGS, VGD, VGB and VDS and at 1.6 V
for VDB and VSB. The kit's process specification, which holds the device
ratings, is a PDF that has not been checked for this datasheet.

2. Electrical characteristics
=============================

2.1 Runs
--------

Every figure in this datasheet names its run. The runs are listed below. The
three sign-off corners are tt (2.5 V, 27 C), slow_cold (ss, 2.25 V, -40 C) and
fast_hot (ff, 2.75 V, 125 C), with the rppd, MIM and HBT corners as in
signoff/pudl.limits.toml.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - What was run
     - Netlist
   * - E7
     - ``.ci/run`` on a fresh clone of commit b3ad1b5 with an empty HOME,
       1508 s on 8 cores. SIGNOFF OPEN for signoff/pudl.toml (every failed
       row pending), SIGNOFF PASS for signoff/pudl_core.toml, all three
       planted faults caught. Its decks wrote the curves of Section 3. It
       predates the transient path.
     - extracted core
   * - E8
     - ``.ci/run`` of 2026-12-25 on a fresh clone of commit 3081b53 with an
       empty HOME, stopped during the planted faults once the rows of
       signoff/pudl.toml were judged: it gives their figures (the README's
       table of run E8) but no verdict. Its circuits are those that ship.
     - extracted core
   * - E9
     - ``.ci/run`` on a fresh clone of commit 32021fa with an empty HOME,
       2674 s on 8 cores, with the circuits of run E8. SIGNOFF OPEN for
       signoff/pudl.toml (every failed row, and the planted fault
       sense_ratio, pending), SIGNOFF PASS for
       signoff/pudl_core.toml; the planted faults edge_threshold,
       adapt_diode and substrate_tie caught.
     - extracted core
   * - X11, X12
     - ``signoff sim signoff/pudl.toml stability`` (X11) and ``psrr`` (X12)
       ``--corner tt,slow_cold,fast_hot``, outside CI, on the circuits of run
       E8 and the benches that start no node inside pudl (PUDL design notes,
       Section 12.9).
     - extracted core
   * - S4
     - ``signoff sim signoff/pudl.toml BENCHES --schematic --corner
       tt,slow_cold,fast_hot`` on commit e869ced, outside CI. It predates
       the transient path.
     - schematic
   * - A2
     - ``make application`` on commit 706993b, outside CI. It predates the
       transient path.
     - extracted core
   * - B2
     - ``make model-burst PARAMS=FILE SEED=1`` on commit b3ad1b5, outside CI,
       with FILE the parameter file of run E7's model bench at tt. It
       predates the transient path.
     - model

"Extracted core" is pudl_core from its Magic extraction (wiring capacitance,
no wire resistance) with the bias generator and the divider from their
schematics. signoff's own tables print these rows as "met on the schematic"
because two of the three cells are schematic. The divider and bias benches
simulate their block's schematic alone, and the layout rule rows measure the
drawn GDS.

2.2 Sign-off rows, extracted core
---------------------------------

The tables below were generated by scripts/datasheet_tables.py (``make
datasheet RUN_DIR=... RUN=...``) from run E7's spec/values.csv and report.json
of both configurations, with each row's limit from the configuration and its
included limits file, and pasted here. The rows startup_time, load_regulation,
trimmed_error, untrimmed_error, buffer_stability, amplifier_low_swing,
line_step_peak, recovery_peak and model_agreement were then rewritten by hand
with run E8's figures, as signoff's table of run E8 and signoff/pending of
commit 32021fa give them, each naming run E8; a tt figure that run E8 does not
give is withdrawn. The status of every row that stands in signoff/pending was
set by hand to what run E8 and that list give. The typical figure is the tt
figure, or the range over the tt points for rows with mismatch seeds. The
worst figure is the one nearest to or farthest past the limit over the
corners, or the largest where a row has no limit. A pending row's reason is
the one signoff/pending gives now, shortened to its cause.

The rows of configuration pudl in runs E7 and E8 are listed below.

.. list-table:: Configuration pudl, runs E7 and E8
   :header-rows: 1
   :widths: 34 12 12 18 10 14

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - Netlist
     - Status
   * - ``function_typical``

       whole circuit from a 10 us supply ramp, worst \|VOUT - 1.2 V\| at the 0.1 and 20 mA plateaus, code 0
     - at most 60 mV
     - 1.201 mV
     - tt only
     - extracted core
     - met
   * - ``function``

       whole circuit from a 10 us supply ramp, worst \|VOUT - 1.2 V\| at the 0.1 and 20 mA plateaus, code 0
     - at most 60 mV
     - 1.201 mV
     - 2.668 mV (slow_cold)
     - extracted core
     - met
   * - ``trimmed_error``

       worst \|VOUT - 1.2 V\| from 0.1 to 20 mA with the code that the trim procedure picked at 10 mA, 2.5 V and 27 C
     - at most 18 mV
     - not given by run E8
     - 3.52 mV (slow_cold, -40 C, 2.25 V, seed 7, run E8)
     - extracted core
     - met
   * - ``untrimmed_error``

       reported, not bound: the trim reading at code 0 less 1.2 V
     - none
     - not given by run E8
     - 8.89 mV (the largest over the corners, seeds, temperatures and
       supplies; run E8 names no point for it)
     - extracted core
     - stretch, reported
   * - ``load_regulation``

       \|VOUT(0.1 mA) - VOUT(20 mA)\|
     - at most 10 mV
     - not given by run E8
     - 2.4789 mV (slow_cold, run E8); 0.38919 mV at fast_hot (run E8)
     - extracted core
     - met
   * - ``phase_margin_light``

       loop broken at the buffer input, 0.1 mA, 500 pF
     - at least 45 deg
     - 70.12 deg
     - 63.69 deg (fast_hot)
     - extracted core
     - met in run E7; no slow_cold figure in run E8; met at slow_cold in run X11
   * - ``phase_margin_heavy``

       loop broken at the buffer input, 20 mA, 500 pF
     - at least 45 deg
     - 81.84 deg
     - 81.54 deg (fast_hot)
     - extracted core
     - met in run E7; no slow_cold figure in run E8; met at slow_cold in run X11
   * - ``buffer_stability``

       local loop of the super source follower: 10 mV input step into the pass gate, at its 0.1 mA and 20 mA bias
     - at most 20 %
     - 19.428 % (run E8)
     - 19.428 % (tt, run E8); 18.946 % the least
     - extracted core
     - met
   * - ``undershoot``

       1 to 20 mA load step with 1 us edges, 500 pF
     - at most 250 mV
     - 152.9 mV
     - 183.6 mV (fast_hot)
     - extracted core
     - met
   * - ``psrr_10k``

       10 kHz, 10 mA load
     - at least 40 dB
     - 44.85 dB
     - 44.02 dB (fast_hot)
     - extracted core
     - met in run E7; no slow_cold figure in run E8; met at slow_cold in run X12
   * - ``psrr_100k``

       100 kHz, 10 mA load
     - at least 25 dB
     - 24.86 dB
     - 24.04 dB (fast_hot)
     - extracted core
     - stretch, missed
   * - ``quiescent_current``

       supply current less load current at 0.1 mA, divider included, from a transient
     - at most 50 uA
     - 27.81 uA
     - tt only
     - extracted core
     - met
   * - ``quiescent_current_stretch``
     - at most 30 uA
     - 27.81 uA
     - tt only
     - extracted core
     - stretch, met
   * - ``startup_time``

       from the start of a 10 us supply ramp until VOUT stays within 2% of its final value
     - at most 50 us
     - not given by run E8
     - 20.427 us (slow_cold, run E8)
     - extracted core
     - met
   * - ``startup_peak``

       highest VOUT during start-up
     - at most 1.32 V
     - 1.212 V
     - 1.212 V (tt)
     - extracted core
     - met
   * - ``bias_startup``

       from the start of a 10 us supply ramp until the bias current stays within 10% of its final value
     - at most 20 us
     - 7.173 us
     - 7.498 us (slow_cold)
     - schematic
     - met
   * - ``model_agreement``

       \|model - transistors\| / transistors on the 1 to 20 mA undershoot, model parameters from block simulations at the same corner
     - at most 25 %
     - not given by run E8
     - 16.684 % (fast_hot, run E8); 10.683 % the least
     - extracted core
     - met
   * - ``release_peak``

       highest VOUT after a 20 to 1 mA and a 20 to 0.1 mA release with 1 us edges
     - at most 1.32 V
     - 1.47 V
     - 1.514 V (fast_hot)
     - extracted core
     - unmet, pending: six recorded attempts on the load-edge path left it unmet; the detector's nodes carry 60 to 120 fF of wiring on the extracted core, so the path acts late
   * - ``wakeup_dip``

       fall of VOUT below its level before a 0.1 to 20 mA load step with a 1 us edge
     - at most 250 mV
     - 304.3 mV
     - 373.6 mV (fast_hot)
     - extracted core
     - unmet, pending: the fall side's pull is capped at 0.5 uA to keep the light-load margin, so a load rise from 0.1 mA still slews at the light-load tail
   * - ``divider_step_min``

       smallest output step between adjacent trim codes, signed, so a swapped tree fails
     - at least 3.8 mV
     - 3.997 mV
     - 3.989 mV (slow_cold)
     - schematic
     - met
   * - ``divider_step_max``

       largest output step between adjacent trim codes
     - at most 4.2 mV
     - 4.003 mV
     - 4.003 mV (tt)
     - schematic
     - met
   * - ``divider_open_pin``

       output moved by open trim pins (trim1 alone, all four) against code 0
     - at most 0.5 mV
     - 1.832e-09 mV
     - 1.983e-09 mV (slow_cold)
     - schematic
     - met
   * - ``divider_open_supply``

       divider supply current with the trim pins open
     - at most 5 uA
     - 1.11 uA
     - 1.114 uA (slow_cold)
     - schematic
     - met
   * - ``divider_flatness``

       deviation of fb/vout up to 50 MHz from its 1 kHz value
     - at most 1 dB
     - 0.2125 dB
     - 0.6146 dB (slow_cold)
     - schematic
     - met
   * - ``startup_peak_vref_first``

       highest VOUT over a 10 us supply ramp with the reference settled at 0.6 V before the supply rises (second plan review, case 1)
     - at most 1.32 V
     - 1.212 V
     - 1.212 V (tt)
     - extracted core
     - met
   * - ``amplifier_low_swing``

       lowest amplifier output with fb 50 mV below vref, the buffer and pass array as its load
     - at most 0.25 V
     - 0.594 V (run E8)
     - 1.1605 V (fast_hot, run E8)
     - extracted core
     - missed, pending: the swing run drives the pass array past the current limit's trip, so the limit lifts n1 as it is built to
   * - ``pass_drive``

       pass current into 1.2 V with the buffer input at 0.25 V, behind the 1 ohm supply feed
     - at least 24 mA
     - 84.51 mA
     - 31.18 mA (slow_cold)
     - extracted core
     - met
   * - ``pass_cutoff``

       pass current into 1.2 V with fb 50 mV above vref, against 70 % of 0.1 mA plus the 5 uA divider string
     - at most 73 uA
     - 0.0001683 uA
     - 0.3361 uA (fast_hot)
     - extracted core
     - met
   * - ``line_step_peak``

       highest VOUT when the supply steps from 2.25 to 2.75 V in 1 us at 0.1 mA
     - at most 1.32 V
     - 1.341 V (run E8)
     - 1.3419 V (slow_cold, run E8)
     - extracted core
     - unmet, pending: n1 lags the first 100 mV of the edge, with the supply-edge aid's outputs at 4 fingers for the operating points
   * - ``recovery_peak``

       highest VOUT after the supply returns from a sag into dropout (1.0 to 2.0 V, held 5 to 20 us, 1 and 10 us return edges) at 12 kOhm and 60 Ohm; the digital domain sees a return from a dip as it sees a power-up, whose ceiling is 1.32 V
     - at most 1.32 V
     - 1.402 V (run E8)
     - 1.7594 V (fast_hot, run E8)
     - extracted core
     - unmet, pending: the supply-edge aid keeps the pass device's overdrive of the dropout state while the supply returns, and the current limit does not act at the 1 mA that the return needs
   * - ``model_undershoot``

       the model's undershoot on the 1 to 20 mA step with 1 us edges
     - at most 250 mV
     - 143.2 mV
     - 170.8 mV (fast_hot)
     - extracted core
     - met
   * - ``model_testbench``

       failed checks of the model's self-checking testbench at the corner's parameters
     - at most 0
     - 0
     - 0 (tt)
     - extracted core
     - met
   * - ``lub_tie_distance``

       largest distance from any part of N+ active outside an n-well to a substrate tie in the drawn core (LU.b)
     - at most 20 um
     - 13.65 um
     - tt only
     - drawn layout
     - met
   * - ``wide_metal_spacing``

       smallest space less the required space beside a wide line on Metal1 to Metal5 and TopMetal2 in the drawn core
     - at least 0 um
     - 0.16 um
     - tt only
     - drawn layout
     - met

The row of configuration pudl_core is listed below. Run E8 stopped before
this configuration; run E9 signed it off (SIGNOFF PASS), and no figure of
that run is quoted here. Its deck, benches/buffer_step.sp, is the one that
gives the row buffer_stability of configuration pudl above.

.. list-table:: Configuration pudl_core, run E9
   :header-rows: 1
   :widths: 34 12 12 18 10 14

   * - Row
     - Limit
     - Typical (tt)
     - Worst
     - Netlist
     - Status
   * - ``buffer_stability``

       local loop of the super source follower on the drawn core: 10 mV step at the buffer input into the pass gate, at its 0.1 mA and 20 mA bias
     - at most 20 %
     - not given
     - not given
     - extracted core
     - met (run E9)

In run E8 these rows of the regulator stand unmet in signoff/pending: the peak
after a load release (release_peak), the dip on a load rise from 0.1 mA
(wakeup_dip), the peak on a 0.5 V/us supply edge (line_step_peak), the peak
after a supply sag into dropout (recovery_peak), the lowest amplifier output
(amplifier_low_swing) and the count of excursions after a release
(release_overshoots, a row of the transient path). In run E8
phase_margin_light, phase_margin_heavy and psrr_10k gave no slow_cold figure:
ngspice's gmin and source stepping find no 20 mA operating point of the
extracted core at slow_cold, and the benches then started nodes inside pudl.
The benches now take that point from ngspice's transient operating point,
started from zero, and at slow_cold give 74.30 and 82.90 degrees at 0.1 and 20
mA (run X11) and 45.13 dB at 10 kHz (run X12), both on the extracted core
(PUDL design notes, Section 12.9); their figures above are run E7's. The
status column gives the cause of each tabled row as the pending list states
it. The model rows (model_agreement, model_undershoot, model_testbench)
compare the model with the extracted core at each corner, as Section 6
describes.

2.3 Sign-off rows, schematic
----------------------------

The schematic figures of run S4 are listed below, as given in the project's
results table for that run. Run S4 predates the transient path, and no
schematic run of the circuit that ships is quoted here; the row
amplifier_low_swing gives run E8's figures on the extracted core instead,
since the current limit of the transient path changes it. No limit differs
from Section 2.2. The model rows, which compare the model with the extracted
core, and the layout rows were not run on the schematic.

.. list-table:: Configuration pudl, run S4, schematic
   :header-rows: 1
   :widths: 30 20 20 30

   * - Row
     - Limit
     - Typical (tt)
     - Worst
   * - function_typical (mV)
     - at most 60
     - 1.201
     - tt only
   * - function (mV)
     - at most 60
     - 1.201
     - 2.669 (slow_cold)
   * - trimmed_error (mV)
     - at most 18
     - 0.54 to 2.54
     - 4.1 (slow_cold, -40 C, 2.25 V, seed 2)
   * - untrimmed_error (mV)
     - reported
     - 1.14 to 8.04
     - 8.22 (slow_cold, 27 C, 2.25 V, seed 5)
   * - load_regulation (mV)
     - at most 10
     - 1.087
     - 1.087 (tt); slow_cold 0.1853 from the transient fallback [#fallback]_
   * - phase_margin_light (deg)
     - at least 45
     - 69.22
     - 63.03 (fast_hot); slow_cold 85.33 from the transient fallback [#fallback]_
   * - phase_margin_heavy (deg)
     - at least 45
     - 79.19
     - 78.85 (fast_hot)
   * - buffer_stability (%)
     - at most 20
     - 10.38
     - 10.87 (slow_cold)
   * - undershoot (mV)
     - at most 250
     - 148.5
     - 178.4 (fast_hot)
   * - psrr_10k (dB)
     - at least 40
     - 44.85
     - 44.03 (fast_hot)
   * - psrr_100k (dB)
     - at least 25 (stretch)
     - 24.87
     - 24.05 (fast_hot)
   * - quiescent_current (uA)
     - at most 50
     - 27.81
     - tt only
   * - quiescent_current_stretch (uA)
     - at most 30 (stretch)
     - 27.81
     - tt only
   * - startup_time (us)
     - at most 50
     - 13.04
     - 17.59 (slow_cold)
   * - startup_peak (V)
     - at most 1.32
     - 1.216
     - 1.216 (tt)
   * - bias_startup (us)
     - at most 20
     - 7.173
     - 7.498 (slow_cold)
   * - release_peak (V)
     - at most 1.32, own
     - 1.47
     - 1.514 (fast_hot)
   * - wakeup_dip (mV)
     - at most 250, own
     - 299.1
     - 365.4 (fast_hot)
   * - amplifier_low_swing (V)
     - at most 0.25, own
     - 0.594 (run E8, extracted core)
     - 1.1605 (fast_hot, run E8, extracted core); missed, pending
   * - pass_drive (mA)
     - at least 24, own
     - 84.51
     - 31.18 (slow_cold)
   * - pass_cutoff (uA)
     - at most 73, own
     - 0.00017
     - 0.3369 (fast_hot)
   * - startup_peak_vref_first (V)
     - at most 1.32, own
     - 1.216
     - 1.216 (tt)
   * - line_step_peak (V)
     - at most 1.32, own
     - 1.513
     - 1.542 (slow_cold)
   * - recovery_peak (V)
     - at most 1.32, own
     - 1.924
     - 2.103 (fast_hot)
   * - divider_step_min (mV)
     - at least 3.8, own
     - 3.997
     - 3.989 (slow_cold)
   * - divider_step_max (mV)
     - at most 4.2, own
     - 4.003
     - 4.003 (tt)
   * - divider_open_pin (mV)
     - at most 0.5, own
     - 1.8e-09
     - 2e-09 (slow_cold)
   * - divider_open_supply (uA)
     - at most 5, own
     - 1.11
     - 1.114 (slow_cold)
   * - divider_flatness (dB)
     - at most 1, own
     - 0.2125
     - 0.6146 (slow_cold)

.. [#fallback] At slow_cold on the schematic, the regulation bench's 0.1 mA
   point and the stability bench's 0.1 mA operating point came from ngspice's
   transient fallback in run S4, so those two figures are not DC solutions.
   The worst column gives the worst of the DC solutions beside them. On the
   extracted core of the circuit that ships, ngspice's gmin and source
   stepping find no 20 mA operating point at slow_cold (run E8; PUDL design
   notes, Section 12.9), so an operating point of the whole regulator can need
   ngspice's transient operating point, started from zero with the supply on
   (``optran 0 0 0 100n 100u 0``), as the benches take it.

3. Typical curves
=================

The curves below were drawn by scripts/datasheet_plots.py (``make datasheet
RUN_DIR=... RUN=E7``) from run E7, whose decks wrote each curve into its run
folder, before the transient path. Every figure quoted beside a curve is a
printed figure of run E7 unless it is said to be read from a curve or names
run E8. All curves are at tt and code 0 unless named otherwise.

3.1 Loop gain
-------------

The loop is broken at the buffer input (n1 to bin) with Tian's two injections,
and T is the return ratio there. At 0.1 mA the crossover is 0.648 MHz with
70.12 deg of phase margin, at 20 mA 21.12 MHz with 81.84 deg (run E7).

.. figure:: plots/loop_gain.png

   Loop gain magnitude and phase at 0.1 and 20 mA, 500 pF.

3.2 Supply rejection
--------------------

The rejection is taken from the vdd pin, behind the 1 ohm supply feed, to
vout. The sign-off rows judge only the 10 mA curve. At light load the
rejection is much lower, and so is the loop gain, which at 10 kHz is 53.6 dB
at 0.1 mA against 88.4 dB at 20 mA (run E7, read from the curves of Section
3.1). The figures at 10 and 100 kHz are listed below (run E7). At 0.1 mA and
10 kHz the rejection is 25.88 dB at slow_cold and 27.93 dB at fast_hot (run
E7).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Load
     - 10 kHz (dB)
     - 100 kHz (dB)
     - Printed as
   * - 0.1 mA
     - 26.56
     - 6.89
     - psrr_10k_0p1ma_db, psrr_100k_0p1ma_db
   * - 1 mA
     - 31.49
     - 11.70
     - psrr_10k_1ma_db, psrr_100k_1ma_db
   * - 10 mA
     - 44.85
     - 24.86
     - psrr_10k_db, psrr_100k_db
   * - 20 mA
     - 49.24
     - 29.37
     - psrr_10k_20ma_db, psrr_100k_20ma_db

.. figure:: plots/psrr.png

   Supply rejection against frequency at 0.1, 1, 10 and 20 mA.

3.3 Load steps
--------------

The load steps from 1 to 20 mA, back to 1 mA, up again and to 0.1 mA, each
with a 1 us edge. The undershoot is 152.9 mV. The release to 1 mA peaks at
1.368 V and the release to 0.1 mA at 1.470 V, above the 1.32 V of the
release_peak row (run E7).

.. figure:: plots/load_step.png

   vout and load at the first rise and at both releases.

3.4 Start-up
------------

The supply ramps from 0 to 2.5 V in 10 us, starting at 1 us, into 12 kOhm
(0.1 mA) and 60 Ohm (20 mA), with the reference ramping with the supply and
with it settled before. vout peaks at 1.212 V, the worst of the four cases
(run E7, extracted core). In run E8 the start-up settles within 2 % in
20.427 us at slow_cold, the worst corner (extracted core); that run gives no
tt figure, and none is given here.

.. figure:: plots/startup.png

   vout from the supply ramp at both loads, reference with the supply (solid)
   and settled first (dashed).

3.5 Output against load
-----------------------

The load is swept from 0.1 to 20 mA at code 0. In run E8 vout falls by
2.4789 mV at slow_cold and 0.38919 mV at fast_hot (extracted core); that run
gives no tt figure, and none is given here.

.. figure:: plots/regulation.png

   vout against load at the three corners.

3.6 Output against trim code
----------------------------

No sign-off deck runs the whole regulator over the trim codes. The divider
bench gives the output that each code sets with fb held at the 0.6 V
reference, which is the divider's ratio alone. The steps lie from 3.997 to
4.003 mV and code 0 sits 0.0195 mV from 1.2 V (run E7, divider schematic).

.. figure:: plots/trim_code.png

   Output set by the divider against code, and its offset from 1.2 V + 4c mV.

4. Trim
=======

4.1 Procedure
-------------

vout is read once at code 0, 10 mA, 2.5 V and 27 C. The trim procedure then
picks the code below, limited to -8..7, and the chip drives trim3..trim0 with
its two's complement bits.

.. code-block:: text

   c = round((1.2 V - reading) / 4 mV)

``python3 -m pudl_trim.trim READING_V`` prints the code, the four pin levels
and whether the code was clamped. The trim bench (benches/trim.py) takes the
reading on each mismatch sample of the extracted core, applies the picked
code, and sweeps the load from 0.1 to 20 mA at every temperature and supply of
the trimmed_error row.

4.2 Residues per corner and seed
--------------------------------

The table below was generated by scripts/residues.py (``make residues``) from
run E7's spec/values.csv and converted to this document's table format with
its figures unchanged. It lists the worst trimmed and untrimmed error of each
corner and mismatch seed over the six temperature and supply points (-40, 27
and 125 C at 2.25 and 2.75 V), extracted core. 0 of 24 corner and seed pairs
miss the 18 mV limit after trim.

.. list-table:: Trim residues, run E7, extracted core
   :header-rows: 1
   :widths: 14 8 18 20 18 22

   * - Corner
     - Seed
     - Worst trimmed error (mV)
     - At
     - Worst untrimmed error (mV)
     - At
   * - tt
     - 1
     - 1.98
     - -40 C, 2.25 V
     - 1.98
     - -40 C, 2.25 V
   * - tt
     - 2
     - 2.17
     - -40 C, 2.75 V
     - 2.98
     - 125 C, 2.25 V
   * - tt
     - 3
     - 0.89
     - 27 C, 2.25 V
     - 0.89
     - 27 C, 2.25 V
   * - tt
     - 4
     - 1.91
     - 125 C, 2.25 V
     - 1.91
     - 125 C, 2.25 V
   * - tt
     - 5
     - 0.71
     - 125 C, 2.75 V
     - 0.71
     - 125 C, 2.75 V
   * - tt
     - 6
     - 1.18
     - 27 C, 2.25 V
     - 1.18
     - 27 C, 2.25 V
   * - tt
     - 7
     - 2.11
     - -40 C, 2.75 V
     - 4.93
     - 125 C, 2.25 V
   * - tt
     - 8
     - 1.82
     - 27 C, 2.25 V
     - 1.82
     - 27 C, 2.25 V
   * - slow_cold
     - 1
     - 4.37
     - -40 C, 2.25 V
     - 4.37
     - -40 C, 2.25 V
   * - slow_cold
     - 2
     - 1.86
     - -40 C, 2.75 V
     - 3.43
     - 27 C, 2.25 V
   * - slow_cold
     - 3
     - 2.70
     - 27 C, 2.25 V
     - 2.70
     - 27 C, 2.25 V
   * - slow_cold
     - 4
     - 1.94
     - 125 C, 2.25 V
     - 1.94
     - 125 C, 2.25 V
   * - slow_cold
     - 5
     - 1.77
     - -40 C, 2.25 V
     - 1.77
     - -40 C, 2.25 V
   * - slow_cold
     - 6
     - 2.56
     - 27 C, 2.25 V
     - 2.56
     - 27 C, 2.25 V
   * - slow_cold
     - 7
     - 1.96
     - -40 C, 2.75 V
     - 4.97
     - 125 C, 2.25 V
   * - slow_cold
     - 8
     - 2.09
     - 27 C, 2.25 V
     - 2.09
     - 27 C, 2.25 V
   * - fast_hot
     - 1
     - 0.96
     - -40 C, 2.25 V
     - 0.96
     - -40 C, 2.25 V
   * - fast_hot
     - 2
     - 2.76
     - 125 C, 2.25 V
     - 2.76
     - 125 C, 2.25 V
   * - fast_hot
     - 3
     - 0.38
     - -40 C, 2.75 V
     - 0.38
     - -40 C, 2.75 V
   * - fast_hot
     - 4
     - 1.86
     - 125 C, 2.25 V
     - 1.86
     - 125 C, 2.25 V
   * - fast_hot
     - 5
     - 0.69
     - 125 C, 2.75 V
     - 0.69
     - 125 C, 2.75 V
   * - fast_hot
     - 6
     - 0.58
     - 27 C, 2.25 V
     - 0.58
     - 27 C, 2.25 V
   * - fast_hot
     - 7
     - 2.24
     - -40 C, 2.75 V
     - 4.87
     - 125 C, 2.25 V
   * - fast_hot
     - 8
     - 2.02
     - 27 C, 2.25 V
     - 2.02
     - 27 C, 2.25 V

5. Application
==============

5.1 Output capacitor
--------------------

The loop was run with 250 pF, 500 pF and 1 nF on vout at four loads and the
three corners in run A2 (``make application``, which is ``signoff sim
benches/application.toml cload --corner tt,slow_cold,fast_hot -j 2``). The
deck benches/cload.sp is the stability bench with the output capacitor as the
parameter cload. The phase margins are listed below (deg, extracted core). The
500 pF figures equal those of the stability bench in run E7.

.. list-table:: Phase margin against output capacitor, run A2
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Capacitor
     - 0.1 mA
     - 1 mA
     - 10 mA
     - 20 mA
   * - tt
     - 250 pF
     - 76.4
     - 75.8
     - 76.4
     - 77.4
   * - tt
     - 500 pF
     - 70.1
     - 78.8
     - 81.3
     - 81.8
   * - tt
     - 1 nF
     - 58.5
     - 74.2
     - 76.8
     - 76.8
   * - slow_cold
     - 250 pF
     - 77.8
     - 76.2
     - 77.2
     - 78.2
   * - slow_cold
     - 500 pF
     - 73.6
     - 79.6
     - 81.6
     - 82.3
   * - slow_cold
     - 1 nF
     - 63.6
     - 75.9
     - 77.1
     - 77.5
   * - fast_hot
     - 250 pF
     - 73.2
     - 75.6
     - 75.6
     - 76.5
   * - fast_hot
     - 500 pF
     - 63.7
     - 77.4
     - 81.0
     - 81.5
   * - fast_hot
     - 1 nF
     - 50.6
     - 71.2
     - 76.3
     - 76.3

The smallest margin is 50.56 deg at fast_hot, 0.1 mA, 1 nF, against the
45 deg of the phase margin rows. At 0.1 mA and tt the crossover falls from
1.235 MHz at 250 pF to 0.648 MHz at 500 pF and 0.363 MHz at 1 nF, and the
margin falls with it (run A2). No capacitor outside 250 pF to 1 nF was run,
and no transient bench was run with a capacitor other than 500 pF.

5.2 Reference and supply sources
--------------------------------

Every whole-regulator bench drives the pins as listed below
(benches/pudl_pins.inc). No other source impedance was simulated.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Pin
     - Drive in the benches
   * - vdd
     - the bench's supply source through 1 ohm of feed resistance
   * - vref
     - 0.6 V through 20 kOhm, with 1 pF from vref to ground
   * - trim3..trim0
     - a static source through 1 kOhm each
   * - vout
     - 500 pF to ground, plus the bench's load

5.3 Open trim pins
------------------

Each trim pin is pulled to vss by a current sink designed for 0.05 uA in the
divider schematic, so an open pin reads 0. The divider bench opens trim1 alone
and then all four pins through 1 TOhm with their sources at vdd, and compares
the output that the divider sets with that of code 0. The figures are listed
below (run E7, divider schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Limit
     - tt
     - Worst
   * - Output moved by open pins (mV)
     - at most 0.5
     - 1.832e-09
     - 1.983e-09 (slow_cold)
   * - Divider supply current, pins open (uA)
     - at most 5
     - 1.11
     - 1.114 (slow_cold)

6. Model
========

6.1 Equations
-------------

model/pudl.sv holds pudl_model, a real-number SystemVerilog module for
Verilator that is stepped once per rising clock edge, 0.1 ns apart. The set
point is v0 plus the code step times the two's complement code of trim3 to
trim0. The output node integrates the pass current less the load and the
divider current into the 500 pF load. The loop drives the pass current from
the error, v_target less the load-regulation droop rout (i_pass - 10 mA)
less vout, through a gain G and an integrator zero, with a second pole that
takes off what is left above the measured phase margin:

.. code-block:: text

   T(s) = G (1 + w_z / s) / ((1 + s / w_2) s C_L)

G is chosen so that T crosses unity at the measured crossover. Where the
zero alone leaves less margin than was measured, no second pole is added and
the model's margin is the lower one. The crossover and the zero are
interpolated on log-log axes between the four loop loads, the margin
linearly in the logarithm of the load. The integrating part moves n1 at most
at the amplifier's slew, (tail floor + tail share i_pass) / Cm, and the pass
current falls only as fast as the buffer's pull-up, (buffer floor + buffer
share i_pass) / C_gate, raises the gate. The supply current is i_pass plus
iq0 and kq i_pass, less the divider current that both count. Nothing runs
below v_on. From t_bias after the supply passes v_on, vout rises at the
soft-start slope to the set point.

6.2 Ports
---------

The ports of pudl_model are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 14 12 54

   * - Port
     - Type
     - Direction
     - Meaning
   * - clk
     - logic
     - in
     - one model step per rising edge, STEP_S apart (parameter, 0.1 ns)
   * - vdd
     - real
     - in
     - supply at the pin (V)
   * - iload
     - real
     - in
     - load current out of vout (A); a resistive load is computed by the caller
   * - trim0..trim3
     - logic
     - in
     - trim code, two's complement
   * - vout
     - real
     - out
     - output (V)
   * - idd
     - real
     - out
     - supply current (A)

The task load_parameters(path) reads the parameter file and stops the
simulation on a missing, repeated, unknown, garbled or non-finite value, a
value of the wrong sign, or loads that do not rise. The task
start_settled(iload) puts the model in its regulating state at that load.

6.3 Parameters
--------------

The model bench (benches/model.py, ``signoff sim signoff/pudl.toml model``)
writes the parameter file pudl_params.txt in its run folder at each corner,
each value with a comment naming its block run and netlist kind. Nothing is
typed in except the bench's own load capacitor and loop loads. The
parameters are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Parameter
     - Meaning
     - Block run (netlist)
   * - v0_v
     - vout at code 0 and 10 mA
     - whole regulator, DC load sweep (extracted core)
   * - rout_ohm
     - (vout at 0.1 mA less vout at 20 mA) / 19.9 mA
     - same sweep
   * - iq0_a, kq
     - supply less load current, straight line over 0.1 to 20 mA
     - same sweep
   * - fc0_hz .. fc3_hz, pm0_deg .. pm3_deg
     - crossover and margin of the loop broken at the buffer input, 0.1, 1,
       10 and 20 mA
     - whole regulator, AC (extracted core)
   * - softstart_v_per_s
     - vout slope from 0.3 to 0.9 V, 10 us supply ramp, 12 kOhm
     - whole regulator, start-up (extracted core)
   * - code_step_v, rdiv_ohm
     - mean output step over the 16 codes, string resistance
     - divider with the bias generator (schematic)
   * - buffer_floor_a, buffer_share
     - pull-up into the held pass gate with bin high, straight line over 0.1
       to 20 mA
     - buffer with the pass array and the bias generator (schematic)
   * - cgate_f
     - pass gate capacitance at 10 mA and 1 MHz
     - pass array with the buffer and the bias generator (schematic)
   * - tail_floor_a, tail_share
     - current pulled from the held n1 with fb 100 mV below vref, straight
       line over the loop loads
     - amplifier with buffer, pass array and the bias generator (schematic)
   * - fz0_hz .. fz3_hz
     - beta gm1 / (2 pi Cm), gm1 into the held n1 at 1 kHz, beta = vref / v0
     - same amplifier run and cm_f
   * - cm_f
     - capacitance from vout into the held n1 at 100 kHz
     - amplifier with the bias generator (schematic)
   * - von_v, tbias_s
     - supply where the bias current passes 10 % of final on a 1 ms ramp;
       time from there until it stays within 10 %, 10 us ramp
     - bias alone (schematic)
   * - cload_f, load0_a .. load3_a
     - 500 pF and the four loop loads
     - the bench's own values

6.4 Testbench
-------------

model/tb_pudl.sv checks the model at the corner's parameters: the 16 codes
at 10 mA (each step 4 mV within 0.2 mV, each level within -30 to +34 mV of
1.2 V + 4 mV times the code), start-up from a 10 us supply ramp at 12 kOhm
and 60 Ohm (within 2 % before 50 us, never above 1.32 V), the 1 to 20 mA
step (undershoot under 250 mV, within 2 % 20 us after the edge) and a finite
vout and idd at every step. It prints the number of failed checks, which the
model bench prints as testbench_failures and the row model_testbench holds
at 0. ``make model-test`` builds and runs it from the parameter file of the
last sign-off run.

6.5 Agreement
-------------

The model bench runs in CI at each of the three corners. It builds the
model with Verilator in its run folder, runs it on the 1 to 20 mA step with
1 us edges from the parameters of that corner, runs the same step on the
whole regulator with the extracted core, and takes both undershoots with
the same measurement (vout at 19.9 us less the lowest vout from 20 to 60 us).
In run E8 the model is within 10.683 to 16.684 % of the transistors
(extracted core) over the three corners, 16.684 % at fast_hot, against the 25 % of the
model_agreement row. The model's own undershoot (model_undershoot, at most
250 mV) lies from 126.36 to 160.77 mV, 160.77 mV at fast_hot, and its
testbench (model_testbench) gives no failed check at any corner in run E8.
Run E8's table names the corner of neither least figure and gives no
transistors' undershoot, so no table per corner is given.

The planted fault of the model (tests/faults/adapt_diode.patch, the
amplifier's adapt diode drawn with 50 fingers instead of 5) is caught in
run E9; no figure of that fault run is quoted here.

6.6 Bursty load
---------------

A millisecond of bursty digital load is too long for CI and runs on the
model (``make model-burst``, model/run_pudl.sv). The load idles at 0.1 mA
(12 kOhm) and draws 20 mA bursts of 2 to 8 us with 1 us edges, at gaps drawn
uniformly from 0 to 40 us by a fixed-seed xorshift generator, at 2.5 V and
code 0. The record of run B2 (seed 1, the tt parameters of run E7) is
listed below.

.. list-table:: Bursty load on the model, run B2
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Bursts
     - 46
   * - Worst undershoot below the settled idle level
     - 327.2 mV
   * - Worst overshoot above it
     - 281.2 mV
   * - Supply charge over 1 ms
     - 4986 nC
   * - Mean supply current
     - 4.986 mA

Each burst starts from the 0.1 mA idle level, so its dip is that of a load
rise from light load rather than the 1 to 20 mA step of Section 6.5, and the
overshoot is that of a release to 0.1 mA. Both exceed the 250 mV and
1.32 V of the project's own rows for those events (wakeup_dip and
release_peak), which the transistors miss as well (Section 2.2) and which
stand in signoff/pending. Note that the model's agreement is measured on the
1 to 20 mA step only.
