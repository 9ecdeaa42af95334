======================
PUDL corner crossings
======================

1. Crossings
============

The three sign-off corners pair slow devices with cold and low supply, and
fast devices with hot and high supply. The crossings below take the pairings
that the specification's ranges also allow. Each block's shortest bench was
run once at every crossing, outside CI, in run C1 (``make crossings``, which
is ``signoff sim benches/crossings.toml bias_startup divider headroom function
--corner ss_hot,ff_cold_low,ss_passive_bcs,ff_passive_wcs``). The buffer's
bench was added to the target afterwards and run alone in run C2 (the same
command with buffer_step only). Every figure in this document is from the
schematic, with the kit's estimated wire loads.

benches/crossings.toml includes signoff/pudl.toml and adds the crossings as
corners of its own. Each deck is therefore run with the header that signoff
writes for that corner, from the kit's own corner sections of the MOS, rppd
and MIM models, and no deck is edited by hand. The file lies outside signoff/,
so CI does not run it. The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rppd and MIM
   * - ss_hot
     - ss
     - 2.25 V
     - 125 C
     - wcs
   * - ff_cold_low
     - ff
     - 2.25 V
     - -40 C
     - bcs
   * - ss_passive_bcs
     - ss
     - 2.25 V
     - -40 C
     - bcs
   * - ff_passive_wcs
     - ff
     - 2.75 V
     - 125 C
     - wcs

For comparison, the last column of each table gives the worst figure over the
three sign-off corners on the same netlists, from run C0 (``signoff sim
signoff/pudl.toml BENCH`` for each of the four benches, at the corners of its
rows).

2. Bias generator
=================

The bias generator was run with bias_startup, a 10 us supply ramp with each
output loaded by the input diode of its own next stage.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ss_passive_bcs
     - ff_passive_wcs
     - C0 worst
   * - Settling to 10 % (us)
     - at most 20
     - 8.70
     - 7.27
     - 7.91
     - 6.97
     - 7.48 (slow_cold)
   * - Amplifier bias (uA)
     -
     - 1.125
     - 0.996
     - 1.070
     - 1.052
     - 0.768 to 1.495
   * - Own supply current (uA)
     -
     - 2.28
     - 2.07
     - 2.17
     - 2.28
     - 1.58 to 3.14

3. Divider
==========

The divider was run with the divider bench, vout forced at 1.2 V and fb loaded
by the input pair with its tail fed at 2 uA and at 38.4 uA.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ss_passive_bcs
     - ff_passive_wcs
     - C0 worst
   * - Smallest code step (mV)
     - at least 3.8
     - 3.930
     - 4.053
     - 4.053
     - 3.930
     - 3.988 (slow_cold)
   * - Largest code step (mV)
     - at most 4.2
     - 3.947
     - 4.063
     - 4.063
     - 3.947
     - 4.003 (tt)
   * - Output moved by open pins (mV)
     - at most 0.5
     - 2.5e-9
     - 1.3e-9
     - 3.2e-9
     - 2.5e-9
     - 2.6e-9 (fast_hot)
   * - Supply current, pins open (uA)
     - at most 5
     - 1.105
     - 1.115
     - 1.114
     - 1.106
     - 1.114 (slow_cold)
   * - Flatness of fb/vout to 50 MHz (dB)
     - at most 1
     - 0.487
     - 0.532
     - 0.460
     - 0.443
     - 0.614 (slow_cold)

The code step follows the resistor corner alone, because the string's ratio
is set by its tapered lengths and contact heads.

4. Buffer
=========

The buffer was run with the buffer_step bench: pudl_core with the bias
generator, vout held at 1.2 V behind 1 Ohm with 500 pF, and a 10 mV step into
bin through 1 kOhm, with n1 joined to bin and held apart. The C0 column is
from ``signoff sim signoff/pudl.toml buffer_step`` at each corner on the same
netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ss_passive_bcs
     - ff_passive_wcs
     - C0 worst
   * - Gate overshoot, worst of both loads (%)
     - at most 20
     - 7.84
     - 9.89
     - 9.75
     - 7.97
     - 9.71 (slow_cold)
   * - Bandwidth at 0.1 mA (MHz)
     -
     - 8.31
     - 13.24
     - 13.97
     - 7.82
     - 9.95 (fast_hot)
   * - Bandwidth at 20 mA (MHz)
     -
     - 159.0
     - 218.5
     - 217.1
     - 160.5
     - 162.7 (fast_hot)

5. Amplifier
============

The amplifier was run with the headroom bench. Its swing and the cut-off are
read with n1 joined to the buffer input, and the drive with the buffer input
held at 0.25 V through 10 kOhm.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ss_passive_bcs
     - ff_passive_wcs
     - C0 worst
   * - Lowest n1 (V)
     - at most 0.25
     - 0.089
     - 0.059
     - 0.046
     - 0.123
     - 0.137 (fast_hot)
   * - Pass drive, buffer input at 0.25 V (mA)
     - at least 24
     - 47.0
     - 66.3
     - 31.1
     - 145.9
     - 31.2 (slow_cold)
   * - Pass current at cut-off (uA)
     - at most 73
     - 0.047
     - 7.1e-7
     - 3.7e-7
     - 0.341
     - 0.337 (fast_hot)

6. Whole regulator
==================

The whole regulator was run with the function bench: a 10 us supply ramp at
code 0, a 0.1 mA plateau, a step to 20 mA in 1 us at 70 us and a 20 mA
plateau, once with the reference ramping with the supply and once with it
settled first.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_cold_low
     - ss_passive_bcs
     - ff_passive_wcs
     - C0 worst
   * - Worst plateau error (mV)
     - at most 60
     - 1.98
     - 0.74
     - 1.32
     - 1.02
     - 2.68 (slow_cold)
   * - Wake-up dip, 0.1 to 20 mA in 1 us (mV)
     - at most 250
     - 418.3
     - 221.0
     - 226.3
     - 416.2
     - 363.3 (fast_hot)

7. Outcome
==========

Every block works at every crossing, and every row of the sign-off
configuration that these benches feed is met there, except wakeup_dip. That
row is not met at the sign-off corners either (296.9 mV at tt, 256.7 mV at
slow_cold, 363.3 mV at fast_hot in run C0), and its worst case is the ss_hot
crossing at 418.3 mV, with ff_passive_wcs close behind at 416.2 mV. At
0.1 mA the amplifier's tail and the buffer's floor are at their light-load
values, so a load rise from light load slews slowly (PUDL architecture,
Section 7.4). The row stays pending with these figures until the light-load
transient path is built.
