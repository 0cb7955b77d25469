Design notes
============

Failures met while bringing up the first circuit, each with its cause and the fix. Every figure
is from the schematic, at the typical corner unless a corner is named. Figures from before the
cells existed come from scratch ngspice decks of the same circuit, with the kit's models and the
sizes of that time. Later ones come from the project's benches, run with ``signoff sim``.

Input match with a large base damper
------------------------------------

With 100 fF damper capacitors at the bases, the differential input of one side measured
2.1 - j48 ohm at the base. The damper dominated the base capacitance, so the input Q was about
23 and a coil of Q 12 lost more power than the base took: Sdd11 stayed near -2 dB and Sdd21
near 10.7 dB. We cut the base dampers to 24.6 fF (base impedance 5.9 - j73 ohm) and moved the
common-mode damping to the collectors, where the coil tunes out a 387 fF damper with no loss of
its own. In the same cmloop bench the typical figure went from -8.5 dB to -11.2 dB, and Sdd11
reached -13.9 dB with a shunt capacitor at each input port.

Tuned networks centred too low
------------------------------

The first tuning put the gain peak at 22.5 GHz at typical. The slow corners raise the MIM
capacitance by 10 percent and the HBT's effective Cbc by about 9 percent, and lower gm, so
slow_hot gave only 10.6 dB at 24.125 GHz. We
retuned both networks to peak near 24.1 GHz at typical (Lin 675 pH, output coil 2 x 55 pH),
which raised slow_hot to 13.0 dB with the 294 ohm load of that time and kept fast_cold
matched.

Neutralization against lot skew
-------------------------------

With Cn at 0.94 of the effective Cbc (14.0 fF against 14.9 fF), isolation at the cap bcs /
hbt wcs skew was -29.3 dB. The HBT's effective Cbc moves by 8.7 percent between its corners and
the MIM by 10 percent, and the gain is highest where the lots skew the other way, so the best
nominal ratio is not midway. Cn at 14.4 fF and a 190 ohm load give -31.1 dB at the
under-neutralized skew and -31.3 dB at the over-neutralized one, with K of 1.86 there.

Return ratio through a port of the pair
---------------------------------------

A double-injection probe between the core's collector ports and the output network, driven in
common mode, returned an |RR| of at most 1.2e-10 from 1 to 60 GHz at typical (a scratch deck
run once with ``signoff sim``, not kept). The Cn and Cbc paths both close inside the pair, so
with the probe at its port the loop never passes through it. The cmloop bench now takes RR from
the core's common-mode y-parameters and the admittances of the two networks.

Bench reference headroom
------------------------

A 40 um PMOS mirror needed 0.8 V of source-gate voltage and, with only 0.19 V across the output
device at slow_cold, delivered 0.49 mA instead of 0.625 mA. Widened to 320 um at 1 um length, it
delivers 0.578 mA at slow_cold and 0.607 mA at typical; the function bench checks the pair
current against eight times the measured iref, not the nominal value.

Bias loop phase margin
----------------------

The biasloop bench steps the current into iref by 4 percent of the delivered reference, with a
50 ps edge, and reads the overshoot of v(iref) past the value it settles to 100 ns later. The
loopprobe bench breaks the same loop between Rm8 and the base of QR and combines a voltage and a
current injection (Middlebrook). Both use the bench's PMOS reference. A step of Iset itself
reaches the PMOS drain with a 10-90 rise of 1.8 ns, which would hide the ring, so the step is a
current source beside the PMOS.

The overshoot reads higher than a second-order loop would suggest for the same margin, for two
reasons. The step enters at the node that carries the dominant pole (Cdec), so the response has a
zero at the loop's second pole, and the figure includes the slow sag from self-heating after the
step, 2 to 8 percent of the step. We therefore map phase margin to overshoot with
measured pairs, not with a formula. Scratch copies of both benches, not kept, were run with the
loop slowed on purpose:

=======================================  ============  =========
Change                                   Margin        Overshoot
=======================================  ============  =========
none, fast_cold                          49.1 degrees  64.4 %
Cdec x 0.8, fast_cold                    46.8 degrees  75.5 %
3 fF at the base of QR, fast_cold        44.9 degrees  82.5 %
Cdec x 0.6, fast_cold                    44.4 degrees  90.7 %
25 fF at the base of QR, typical         47.3 degrees  73.2 %
25 fF at the base of QR, skew_over_hot   45.0 degrees  79.0 %
=======================================  ============  =========

We take 45 degrees as the least acceptable margin. It reads as 79 to 87 percent overshoot, and
the bias_loop row holds the overshoot to 75 percent, which is 45.9 to 46.9 degrees on every set
of pairs. The worst corner on the schematic is fast_cold at 64.4 percent and 49.1 degrees.

With an ideal 0.625 mA source in place of the PMOS, the probe gives a low-frequency loop gain of
22.6 to 52.6 dB and unity gain at 197 to 605 MHz, in line with the review's probe. Its phase
margins are 45.6 degrees at fast_cold and 59.8 to 81.2 degrees elsewhere, 2 to 7 degrees below
the review's figures. We have not found the cause. With the PMOS reference the loop gain at
fast_cold falls from 52.6 to 39.0 dB and the margin reads 49.1 degrees.

Simulator traps
---------------

- ngspice 45 crashed with a segmentation fault in ``meas`` on ``vdb()`` of a complex
  S-parameter vector. The decks take ``db()`` into a real vector first.
- ``tran`` in a control block does not accept ``{param}`` arguments (TSTOP is read as zero), and
  the control block cannot read ``vdd``. The decks use numbers there and measure the supply
  voltage.
- The circuit temperature is not visible in the control block, so the noise bench reads it from
  a behavioural source, ``V = temper``.
- The biasloop transient stopped with "timestep too small" on its very last time point at some
  corners, print steps and stop times, with the Newton iteration failing in the Rm chain.
  ``.option rshunt=1e12`` in that deck cleared all six failing cases that were tried.

Runs outside CI
---------------

- ``make powerup`` ramps vdd and the reference from zero over 20 ns. At typical and at
  slow_cold the circuit reached its operating point with no stall, and 30 ns after the ramp the
  pair current per side was 7.93 and 7.89 times iref.
- ``make crossings`` ran sparam, function and cmloop once at fast_hot_low (ff, 1.14 V, 105 C),
  slow_cold_high (ss, 1.26 V, -40 C) and the four lot-skew corners. Every row held. The
  lot-skew corners have since left the target, because remneut.toml runs them in CI. The lowest
  figures were K of 1.86 and Sdd12 of -31.1 dB at the skews, and Sdd21 of 15.6 dB and a
  cmloop figure of -10.8 dB at fast_hot_low. The pair ratio stayed within 7.53 to 8.24.
  Before the tone, the differential output of every function run stayed below 4 pV, and the
  tone gain agreed with Sdd21 within 0.25 dB. A transient that starts at an exact operating
  point needs a disturbance to show an oscillation, and the differential output cannot show a
  common-mode one, so this evidence is weaker than K and the cmloop figure.
- ``make loopprobe`` runs the loopprobe bench at the eight corners of remneut.toml and records
  the output in build/records/loopprobe.txt. No row uses that bench.

Isolation with mismatch at the cold lot skews
---------------------------------------------

With 0.625 mA a unit and the 190 ohm load, 20 fixed-seed mismatch samples of ``sparam`` at the
cold skews gave a worst Sdd12 of -29.84 dB at skew_under_cold and -29.58 dB at skew_over_cold,
against -31.1 dB and -31.3 dB without mismatch. The neutralization error there is about
17 percent before mismatch, so the draws of the HBT areas push a few seeds over -30 dB. At a
fixed gain, Sdd12 follows omega e Cbc / gm, so we raised the current per unit rather than the
number of units. Each attempt below is the worst of the same 20 seeds at both cold skews, from
``signoff sim signoff/remneut.toml sparam --samples 20`` on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - skew_under_cold
     - skew_over_cold
     - Sdd21, typical
   * - 0.625 mA a unit, 190 ohm load (before)
     - -29.84 dB
     - -29.58 dB
     - 15.82 dB
   * - 1. 0.94 mA a unit, 190 ohm load
     - -30.19 dB
     - -29.97 dB
     - 16.89 dB
   * - 2. 0.94 mA a unit, load 2 x 1.0 um
     - -30.51 dB
     - -30.36 dB
     - 16.53 dB
   * - 3. 0.94 mA a unit, 113 ohm load (2 x 0.6 um)
     - -31.50 dB
     - -31.57 dB
     - 15.40 dB

The third attempt closes both rows with about 1.5 dB of margin on the schematic. The current
alone bought 0.35 to 0.4 dB, and bringing the gain back down with the load bought the rest,
which is the gm term of the expression. The bench reference was widened to 480 um in
proportion, so it still has the same current density at its 0.19 V of headroom at slow_cold.
The cost is power (19.2 mW at typical, against 24 mW allowed), 0.7 dB less gain at slow_hot
(11.74 dB) and a tighter input match at slow_hot (-8.28 dB), because the base impedance moves
with the current.
