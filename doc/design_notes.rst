Design notes
============

Failures met while bringing up the circuit and drawing its core, each with its cause and the
fix. Figures are at the typical corner unless a corner is named. Up to the section on the mirror
loop at 0.94 mA they are from the schematic; from there on, each says whether it comes from the
schematic or from the extracted core (the matching networks always stay schematic, because
they hold the coil models). Figures from before the cells existed come from scratch ngspice
decks of the same circuit, with the kit's models and the sizes of that time. Later ones come from
the project's benches, run with ``signoff sim``.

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
common mode, returned an abs(RR) of at most 1.2e-10 from 1 to 60 GHz at typical (a scratch deck
run once with ``signoff sim``, not kept). The Cn and Cbc paths both close inside the pair, so
with the probe at its port the loop never passes through it. The cmloop bench now takes RR from
the core's common-mode y-parameters and the admittances of the two networks.

Bench reference headroom
------------------------

A 40 um PMOS mirror needed 0.8 V of source-gate voltage and, with only 0.19 V across the output
device at slow_cold, delivered 0.49 mA instead of 0.625 mA. Widened to 320 um at 1 um length, it
delivers 0.578 mA at slow_cold and 0.607 mA at typical; the function bench checks the pair
current against eight times the measured iref, not the nominal value.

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

Bias loop phase margin
----------------------

The biasloop bench steps the current into iref by 4 percent of the delivered reference, with a
50 ps edge, and reads the overshoot of v(iref) past the value it settles to 100 ns later. The
loopprobe bench breaks the same loop at the base of QR and combines a voltage and a current
injection (Middlebrook). Both use the bench's PMOS reference. A step of Iset itself reaches the
PMOS drain with a 10-90 rise of 1.8 ns, which would hide the ring, so the step is a current
source beside the PMOS.

The limit was set on the loop as first built (0.625 mA a unit, no Cff), on the schematic. There
the overshoot reads higher than a second-order loop would suggest for the same margin, because
the step enters at the node that carries the dominant pole (Cdec) and the figure includes the
slow sag from self-heating, 2 to 8 percent of the step. We therefore mapped phase margin to
overshoot with measured pairs. Scratch copies of both benches, not kept, were run with the loop
slowed on purpose:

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
of pairs. With an ideal 0.625 mA source in place of the PMOS, the probe gave 45.6 degrees at
fast_cold and 59.8 to 81.2 degrees elsewhere, 2 to 7 degrees below the review's figures. We
have not found the cause.

Mirror loop at 0.94 mA
----------------------

At 0.94 mA a unit the loop has more gain, and QR's base capacitance grows with its current, so
the pole of Rm with that capacitance moves down. On the first extracted core the biasloop bench
read 94.3 percent overshoot at fast_cold (66.7 percent on the schematic, where the Rm chain
carries no wiring). We added Cff, a 5 x 5 um cap_cmim (41 fF) across Rm, which bypasses that pole
above about 100 MHz. On the schematic at fast_cold, 3, 4 and 5 um gave 19.5, 9.5 and 6.8 percent.
The base-current drop of Rm is a DC figure and does not change.

With Cff the probe reads 97.6 to 136 degrees of margin at every corner (table below), so the
loop is close to first order. We could not place a 45 degree case with Cff in the mapping above.
Cutting Cdec to 4 x 4 um moved the unity-gain frequency from 1.1 to 8.8 GHz and left 97.6
degrees (6.8 percent). Adding 100 to 400 fF at the base of QR made a pole-zero doublet whose slow
tail read 131 to 380 percent at 90 to 71 degrees. The row therefore over-reads rather than
under-reads in that direction. What it catches is the loop falling back to its form without Cff
(88 to 94 percent at fast_cold on the extracted core).

Loop figures from ``make loopprobe`` (schematic) beside the bias_loop figure of the landing's
``signoff run`` (extracted core):

================  ==========  ===========  ============  =========
Corner            Loop gain   Unity gain   Margin        Overshoot
================  ==========  ===========  ============  =========
typical           24.0 dB     756 MHz      103.4 deg     0.89 %
slow_cold         13.6 dB     572 MHz      111.8 deg     0.28 %
slow_hot          4.5 dB      329 MHz      136.3 deg     0.00 %
fast_cold         36.7 dB     1108 MHz     97.8 deg      9.40 %
skew_under_cold   21.5 dB     750 MHz      105.2 deg     0.64 %
skew_under_hot    11.7 dB     489 MHz      122.7 deg     0.00 %
skew_over_cold    33.7 dB     962 MHz      97.6 deg      5.77 %
skew_over_hot     27.9 dB     731 MHz      101.0 deg     1.48 %
================  ==========  ===========  ============  =========

The bench reference delivers 0.836 mA at slow_cold and 0.823 mA at slow_hot instead of
0.9375 mA, because its output device has only 0.18 to 0.2 V across it at 1.14 V. The function
bench holds the pair current to eight times the delivered current, not the nominal one.

Wiring capacitance of the first drawn core
------------------------------------------

The first layout ran the base verticals about 100 um from the pair down past Cdec to ports at
the bottom edge, between vss shields, with Rfp and Rfn at the far end. Its extraction put
46 fF on each base and 38 fF on each collector (all capacitance to other nets, without the Cn
couplings), against the 3 fF that the networks were tuned for. On that extraction Sdd21 fell to
10.4 dB and Sdd11 rose to -3.1 dB at typical. We moved the pair to the input edge with the base
ports under it, hung Rfp and Rfn below their own ports with vbias along their far ends, moved
Cdec to the side, and removed the stacked shields. Each base now carries 16.2 fF and each
collector 23.9 fF, with bp-bn at 1.5 fF and cp-cn at 2.9 fF (``signoff extract``, then the
capacitors summed per pair of nets).

The cross wires of the plan no longer cross. The collector vertical of each side runs beside
the opposite base vertical, so each Cn joins its two nets with short wires on its own side of
the axis. Cn1 and Cn2 stay mirror images, and the extracted collector-to-opposite-base coupling
is 0.896 fF and 0.931 fF against 0.399 fF and 0.407 fF to the own base.

Rfp and Rfn are no longer side by side. Each hangs below its own base port, 50 um from the
other, in the same orientation, and the Rm chain sits beside Rfp. A short wire from each Rf to
its base mattered more than the closer match, because every femtofarad there detunes the input.
bp and bn to vss still differ by 0.18 fF, and we did not find the source (a mirrored GDS
extracts to the same figures, so the extractor is not the cause).

Own rule checks against the kit's deck
--------------------------------------

layout/rules.py measures LU.b and the wide-metal spacing rules as the specification words
them. On test layouts, the kit's KLayout deck gave no M1.e for two 0.5 um Metal1 lines 0.2 um
apart, and only M2.b for the same pair in Metal2, so it misses the wide-line rules when both
lines are wide. Its LU.b flags an N+ shape only when all of it lies beyond 20 um, where the rule
covers every part. Our script turns off KLayout's shielding for the spacing and grows the ties
by 20 um for LU.b, and its tests hold both cases. On the core it finds no violation: the largest
distance from N+ to a tie is 2.1 um, at the collector strips of the npn13G2 units. The finding
stays listed in signoff/pending as a tool row.

Networks and Cn on the extracted core
-------------------------------------

The extraction still lowered both resonances by about 1.5 GHz, and it added about 0.5 fF more to
Cn than to Cbc. Swept with ``signoff sim`` on the extracted core at slow_hot and fast_cold, the
input network settled at Lin 590 pH with 200 fF shunt capacitors (from 675 pH and 167 fF), which
gives Sdd11 of -10.1 dB and -10.7 dB there, and the output coil at 2 x 53 pH (from 55 pH). With
Cn at 3.05 um a side the core was over-neutralized: 20 seeds at skew_over_cold gave -28.74 dB.
Cn at 2.95, 2.93 and 2.92 um gave -32.42, -31.93 and -31.93 dB at skew_under_cold and -31.34,
-32.03 and -32.57 dB at skew_over_cold, so it sits at 2.93 um (13.4 fF), the balance between the
two skews. After the Cff change and the final floorplan the same 20 seeds give -31.75 dB and
-31.60 dB.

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
- Once remneut_core became the configuration's one drawn cell, signoff no longer supplied
  remneut_pair and remneut_feed to decks that instantiate them directly, and the loopprobe deck
  stopped with "unknown subckt". That deck now includes the two leaf netlists from build/netlist.

Runs outside CI
---------------

- ``make powerup`` ramps vdd and the reference from zero over 20 ns. At typical and at
  slow_cold the circuit reached its operating point with no stall, and 30 ns after the ramp the
  pair current per side was 7.93 and 7.89 times iref on the first schematic. On the extracted
  core at 0.94 mA, with Cff, it was 7.87 and 7.84 times iref.
- ``make crossings`` ran sparam, function, cmloop and biasloop once on the extracted core at
  fast_hot_low (ff, 1.14 V, 105 C) and slow_cold_high (ss, 1.26 V, -40 C). Every row held.
  Sdd21 was 15.07 and 14.91 dB, Sdd12 -43.1 and -44.2 dB, Sdd11 -12.8 and -13.0 dB, K 11.3 and
  13.2, the cmloop figure -10.2 and -10.7 dB, the transient gain 15.0 and 14.7 dB, the pair
  ratio 7.96 and 7.85, and the overshoot 2.2 and 0.19 percent. The four lot-skew corners are
  corners of remneut.toml, so CI runs them.
- On the first schematic, the same target at the lot skews left the differential output of
  every function run below 4 pV before the tone, and the tone gain agreed with Sdd21 within
  0.25 dB. A transient that starts at an exact operating point needs a disturbance to show an
  oscillation, and the differential output cannot show a common-mode one, so this evidence is
  weaker than K and the cmloop figure.
- ``make loopprobe`` runs the loopprobe bench at the eight corners of remneut.toml and records
  the output in build/records/loopprobe.txt. No row uses that bench.
- ``make mismatch`` ran 200 fixed seeds of the sparam bench at typical and slow_cold on the
  extracted core. The worst abs(Sdd12) was -38.02 dB and -37.70 dB (both seed 33), the mean
  -43.76 dB and -42.95 dB, and sigma 1.71 dB and 1.39 dB. No sample was above -30 dB. The same
  200 seeds at the two cold lot skews (``signoff sim signoff/remneut.toml sparam --corner
  skew_under_cold,skew_over_cold --samples 200``, summarised by benches/mismatch.tcl) gave
  -30.70 dB at skew_under_cold (seed 33) and -31.56 dB at skew_over_cold (seed 103), means of
  -33.16 dB and -34.66 dB and sigmas of 0.91 dB and 1.47 dB, again none above -30 dB. The cold
  skews keep the least margin, 0.7 dB at their worst seed.

Fitting the compression sweep for the model
-------------------------------------------

The model's compression comes from a fit of the describing function of a fifth-order odd
polynomial to the compression bench's 1 dB steps from -30 to -10 dBm. On the extracted core at
typical, a free fit taken to 2 dB of compression or deeper (up to -13 dBm and beyond) gave k5 of
+666 to +850 per V^4 with no input at which the slope reaches zero. The describing-function gain
of such a fit bottoms out near -9 dBm and then rises, to 6.7 dB above the small-signal gain at
-4 dBm for the fit to -12 dBm. We therefore stop the range at the first step 1.5 dB down, which
holds P1dB with half a dB to spare. At fast_cold, skew_over_cold and skew_over_hot the gain
falls more gently, and the free fit over that range has no slope zero (at fast_cold none from
0.9 to 3.1 dB of compression has one). There the fit is redone with k5 on the bound
9 k3^2 / 20, where the slope just touches zero. At fast_cold that fit leaves 0.032 dB rms and 0.091 dB at worst over its range, against 0.006 dB rms for the free
fit that has no peak. Past the range, the clamped model compresses harder than the transistors,
whose gain at fast_cold falls by only about 0.29 dB a dB at the end of the sweep.

Model gain against the transient gain
-------------------------------------

The model's gain is Sdd21, and the function bench's transient gain on the same tone reads 0.03
to 0.25 dB below it (``make iip3``, every corner). A scratch copy of the function deck at
typical, run once with a 0.25 ps step limit in place of 1 ps, gave 15.154 dB against Sdd21 of
15.163 dB and 15.017 dB at 1 ps, so the difference is the transient's own integration error. Gear
integration at 1 ps (0.15 rad of the tone a step) makes every reactance about 0.8 percent larger,
which alone moves the response to that of 24.31 GHz. Sdd21 at 24.31 GHz lies 0.07 dB and
0.15 dB below Sdd21 at 24.125 GHz at typical and slow_cold, about half of the difference seen
there, and 0.05 dB above it at fast_cold, where the transient reads 0.03 dB low. We have not
separated the rest. The gain_error_db figure includes this error, and the largest
value is 0.26 dB at slow_hot.

Two-tone runs
-------------

On the transistors at typical, the benches/twotone.spice step at -40 dBm a tone read an IM3 of
-85 dBm, 60 dB below the tones and about 6 dB above the cubic law of the steps above it, so that
step gave an IIP3 of -10.5 dBm against -6.6 to -7.0 dBm. The deck now starts at -35 dBm. From
-35 to -25 dBm a tone it gives -6.78 dBm, beside -6.81 dBm from the model at typical, and an IM3
slope of 3.04 (``make iip3``). Over the eight corners the model gives -4.60 dBm (slow_hot) to
-8.92 dBm (skew_over_cold).

Model bench under the replica fault
-----------------------------------

The first run of the replica_size_model fault gave no value at three corners, so signoff could
not count the fault as caught. The fit looked for the step where the gain falls 1 dB, and with
the replica drawn as eight units the gain never fell that far between -30 and -10 dBm. At
fast_cold it rose instead, from 9.91 to 11.54 dB, because the pair's current grows with drive
when it is starved. The fit now takes the whole sweep when the gain never falls by 1.5 dB. A
sweep that gives no peak even on the bound still stops the bench, as before. On the stored runs
of that fault the new fit gave k3 of +30.2 per V^2 and k5 of -1027 per V^4 at fast_cold, so the
model expands and then clamps as the transistors did.

Fault builds side by side
-------------------------

With three planted faults, signoff built their copies at the same time and every build failed
inside the kit's PCell library (FileNotFoundError on /tmp/via_stack_code_pre.py, then
AttributeError on via_stack). The library writes each preprocessed module under a fixed name in
the temporary folder and deletes it after loading, so concurrent KLayout runs remove each
other's files. The Makefile now gives KLayout a TMPDIR inside each copy's build folder.


Compression steps of 5 ns
-------------------------

The compression transient ran three times a corner in CI (the compression bench, the model bench
and the model fault), so we cut its 1 dB steps from 10 ns to 5 ns. The deck now takes the step
length, the count and the first power as parameters, so ``make compression-record`` runs the
same deck with 40 ns steps beside it, in the high-gain state at typical and skew_over_cold (the
corner with the lowest P1dB) and in the low-gain state at skew_over_cold and fast_cold (the
lowest low-gain P1dB). The record below is from the extracted core and port branch after the
input retune (``make compression-record``, after ``make check`` on fdc7b11):

.. list-table::
   :header-rows: 1

   * - Corner and state
     - P1dB, 5 ns steps
     - P1dB, 40 ns steps
     - Largest step difference up to the P1dB
   * - typical, high gain
     - -15.29 dBm
     - -15.49 dBm
     - +0.057 dB at -15 dBm
   * - skew_over_cold, high gain
     - -17.03 dBm
     - -17.29 dBm
     - +0.065 dB at -17 dBm
   * - skew_over_cold, low gain
     - -3.83 dBm
     - -4.10 dBm
     - +0.061 dB at -4 dBm
   * - fast_cold, low gain
     - -4.00 dBm
     - -4.19 dBm
     - +0.042 dB at -4 dBm

The short steps read high because the bias network and the self-heating have not fully settled
when a step is read. Each step's gain is within 0.01 dB at the lowest powers, and the difference
grows with drive. Near the P1dB it reaches 0.04 to 0.07 dB, and because the gain curve is flat
there, the P1dB reads 0.20 to 0.28 dB optimistic in both states. Before the branches the same
record gave 0.08 to 0.10 dB, and with schematic branches 0.13 to 0.20 dB. Both rows carry the
offset with margin: the 40 ns steps give -17.29 dBm against -23 dBm in the high-gain state and
-4.19 dBm against -8 dBm in the low-gain state. With the KLU solver and up to six runs sharing
the cores, a 5 ns run took about 95 s and a 40 ns run about 12 minutes.

Low-gain step: choice of branches
---------------------------------

We tried three ways to lower the gain by about 13 dB for near targets, each sized once at
typical on the extracted core with the networks in schematic (scratch decks run with ``signoff
sim``, not kept):

.. list-table::
   :header-rows: 1

   * - Topology
     - Step
     - Sdd11 high / low
     - abs(Sdd12) high / low
     - K high / low
     - NF high / low
   * - Base branch alone (400 fF, about 5 ohm, 40 um switch)
     - 13.11 dB
     - -8.43 / -2.50 dB
     - -45.9 / -59.0 dB
     - 17.9 / 137
     - 2.86 / 12.41 dB
   * - Base and port branches
     - 12.94 dB
     - -14.60 / -10.84 dB
     - -44.5 / -57.5 dB
     - 14.8 / 191
     - 3.02 / 12.65 dB
   * - Switched collector-to-base feedback (603 fF, about 73 ohm, 20 um switch)
     - 12.79 dB
     - -11.40 / -4.18 dB
     - -33.6 / -20.4 dB
     - 4.05 / 2.12
     - 2.81 / 7.19 dB

A base branch alone cannot hold the match, because the port sees it through the series DC block
and coil. Feedback from collector to base breaks the isolation even with its switch off. We
built the two branches. With the switches on, the base branch detunes the input resonance and
the port branch becomes a load of about 53 ohm a side across the port, so the step stays
matched.

Input network retuned for the branches' off capacitance
--------------------------------------------------------

With the switches off, the branches leave about 12 fF a side on the bases and 17 fF a side on
the port. Added to the network as it stood, this took Sdd11 at typical from -15.6 to -9.8 dB and
cost 0.21 dB of NF. We moved Lin from 590 to 560 pH and the port shunt capacitors from 200 to
180 fF. NF at typical is now 3.02 dB with the branches against 3.06 dB without them (noise
bench, extracted core), and the worst Sdd11 in the high-gain state is -10.16 dB at fast_cold with
-10.75 dB at slow_hot, where it was -10.12 dB at slow_hot before.

Short rppd sized from the sheet resistance alone
------------------------------------------------

The first branch resistors came out far above their targets in simulation, because the rppd
model adds a head resistance of about 35 ohm um at each end, which dominates a resistor of a
few squares. The series resistors of both branches are now sized with the head resistance
included.

A sequencer that waits for ready inside a chirp
-----------------------------------------------

A request that arrives while chirp_active is high is held until the chirp ends, and ready is
already low because the change is pending. A sequencer that raises chirp_active and then waits
for ready before it starts the ramp would therefore wait for ever. Checking ready only at the
rise of chirp_active does not close the gap either, because a request in that period can still
change the state before the ramp, inside the settling time. The interface rule now says that a
ramp which finds ready low is given up and chirp_active lowered, so the change can pass, and
the testbench's sequencer does this.

Synthesis without the cell library loaded
-----------------------------------------

The first Yosys run lost the flip-flop outputs: after ``dfflibmap``, ``check`` reported lowgain
and ready with no driver, because the kit's cells were unknown to the passes before the mapping.
rtl/synth.tcl now reads the typical Liberty with ``read_liberty -lib`` before the RTL.

Pair current read through the logic's supply
--------------------------------------------

The first modechange bench read the pair current from i(vdd), which also carried the logic's
supply return through its 1 ohm, 1 nH and 1 pF network. A clock edge inside the window at
ready's rise put 0.08 percent on the pair current at every corner. An ammeter on the
amplifier's own supply pin removed it (0.0005 percent at typical). The 10 to 30 GHz
common-mode band also held the tone's own common-mode feed-through (9 uV), which hid the
gate-edge ring, so the post now fits out the tone and its second harmonic and skips the
windows on the tone's ramps.

Mode change in 1 ps steps
-------------------------

With the tone on for the whole record and a 1 ps step limit, the modechange bench took 265 s of
CPU at typical, beyond the 2 minute budget. The tone now runs from 7 ns before each change to
30 ns after it, and the step limit is 4 ps. While the tone runs, the truncation error holds the
steps near 0.8 ps, and the high-gain gain came within 0.05 dB of the function bench's at
typical, slow_cold and fast_cold. The function bench keeps its 1 ps limit, because with 4 ps it
read 0.41 dB low.

Common-mode loop at the peak current of a mode change
-----------------------------------------------------

The gate edge of a mode change lifts the bases' common mode for a few nanoseconds, and the pair
current follows. The modechange post prints ipair_peak_pct, the largest rise of the pair current
from the gate edge to ready's rise against the tone-off current before the change, averaged over
eight cycles of 24.125 GHz to remove the tone's ripple. It peaks about 2 ns after the edge of the
change to low gain, at 3.86 percent (fast_cold) and 3.38 percent (skew_over_cold). The change
back to high gain first dips by about 5 percent and then peaks at 1.63 and 1.41 percent. The
bench reference takes a multiplier, iref_scale, which the pair current follows by about 0.95 of
the step, so ``make cmloop-peak`` runs cmloop at 1.045, the first half-percent step that reaches
the fast_cold peak (``signoff sim`` runs, extracted core, branches in schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak pair current
     - High gain, scale 1
     - High gain, 1.045
     - Low gain, scale 1
     - Low gain, 1.045
   * - fast_cold
     - +3.86 %
     - -7.55 dB
     - -7.46 dB
     - -7.84 dB
     - -7.76 dB
   * - skew_over_cold
     - +3.38 %
     - -7.73 dB
     - -7.64 dB
     - -8.00 dB
     - -7.91 dB

The loop loses less than 0.1 dB at the peak. The switch passes through its partly-on state
during the edge, which neither run holds, but both states bracket it.

Benches that did not know the low-gain state
--------------------------------------------

Two benches stopped once the branches were in. The compression post always printed the
collector amplitude at -23 dBm, which lies below the low-gain sweep's first step at -20 dBm, so
the low-gain P1dB row got no value. The post now prints that figure only for a sweep that starts
at or below -23 dBm, and a high-gain sweep that ends below -23 dBm still fails. The model bench
listed only the core and the matching networks as its cells, so signoff gave its netlist no step
branches and every derived deck would have stopped on an unknown subcircuit. The two step cells
are now in its list.

Step branches drawn
-------------------

The base branch is drawn inside remneut_core, mirrored about the pair's axis under the base
dampers. Ca and Cb (12.5 um MIMs) sit at x of 10.2 to 22.7 um each side, with their top plates
joined to the dampers' top plates, and so to bp and bn, by a short TopMetal1 stub. Ra and Rb
run under the lower edges of the bottom plates, the switch sits on the axis turned by 90
degrees, and the hold resistors and the ten segments of Rg hang below it. lowgain is a port of
the core, labelled on Metal1. The core grew from 7,560 to 13,104 um2, most of it the Rg chain.

The port branch is a cell of its own, remneut_step_port (4,025 um2), with its own analog
configuration. Its two 31.6 um MIMs stand side by side 10 um apart above the switch, the hold
resistors and the Rg chain lie below a vss trunk, and the right half mirrors the left. Its own
bench reads the differential on-resistance and off capacitance at 24.125 GHz, and the rows hold
them to 72 to 173 ohm and 30 fF, the range over which the step and both matches stay inside
their rows on the whole amplifier (the sweep is written beside the rows).

Long rppd are drawn as straight segments in series, and the schematics carry the same segments
(Rg of the base branch as ten of 31 um, of the port branch as eight of 31.25 um, each hold
resistor as two of 19 um), so LVS and the extraction see the same devices. Each segment adds a
head resistance, which only slows the gate edge a little.

The extracted couplings of the pair did not move (collector to opposite base 0.896 and
0.931 fF, collector to own base 0.399 and 0.407 fF, from ``signoff extract`` before and after).
Isolation improved by 0.7 to 0.9 dB with the branch's capacitance at the bases, and K rose, so
Cn stays at 13.4 fF.

Gain lost to the drawn branches
-------------------------------

Drawn, the base branch took high-gain Sdd21 at slow_hot from 11.21 to 10.29 dB and Sdd11 there
to -7.66 dB, which fails the input match row. With the port cell drawn as well, slow_hot gave
9.95 dB and -6.72 dB (``signoff sim`` sparam on the extracted core and branches, networks in
schematic). The extraction adds, a side, about 5.4 fF from Ca's bottom plate node to vss (the
metal under the MIM and Ra's contact strip), 3.0 fF on the switch's drain, 1.13 fF from drain to
source and 1.7 fF on each base from the stub's fringe. The port cell adds 12.9 fF from each
bottom plate and 4.6 fF from each top plate to vss. Each femtofarad at a base cost about
0.06 dB before retuning.

In the drawing we tried the following:

- Ra's via stack along the whole contact, then three short stacks (xa to vss 7.1 to 5.4 fF), and
  the switch's vias outside the active area (drain to source 1.39 to 1.13 fF). Slow_hot went
  from 10.14 to 10.29 dB, and this is what is drawn.
- A Metal5 plate 1 um larger to catch the top plate's fringe gave 10.25 dB and was dropped.
- The port cell's MIMs at a 4 um gap coupled 1.15 fF across the port. At 10 um apart the
  low-gain Sdd11 improved by 0.11 to 0.13 dB at the four tightest corners.
- A Metal5 ring around each port MIM added 1 fF on the bottom plate for 0.5 fF less on the
  port, and was dropped. Ra and Rb of the port branch at 0.85 to 1.5 times and its MIMs from 18
  to 40 um were all worse than the drawn sizes.

Fewer switch fingers were not tried, because the strip-to-strip run equals W whatever the
count and the drawn junctions already equal the schematic's. What remains is the plate
capacitance of the MIMs that the step needs (236 fF and 1.5 pF a side), so the drawing cannot
give the gain back. The input network can. A sweep on the extracted core and branches at all
eight corners in both states (``signoff sim`` sparam on scratch copies with the network's sizes
as parameters, not kept) (Lin 470 to 560 pH, Cshp 8.5 to 12.5 um, DC block 17 to 24 um)
gave the most slow_hot gain with every Sdd11 below -9 dB at Lin 490 pH and a 24 um DC block,
with Cshp unchanged: 11.18 dB. The load rppd went from 0.6 to 0.63 um (113 to about 117 ohm),
which raised Sdd21 by 0.11 dB at every corner and cost as much isolation. The result is
11.29 dB at slow_hot, with high-gain Sdd11 at -9.55 dB and low-gain Sdd11 at -9.09 dB at
worst. The noise figure at slow_hot is 4.35 dB against 4.19 dB with schematic branches.

Gain step at slow_hot
---------------------

The drawn base branch cost the high-gain state 0.9 dB at slow_hot and left the low-gain state
where it was, and the retune then raised both states together. The step at slow_hot fell from
11.23 to 10.27 dB, and the mode change reads 10.25 dB there, so the step rows hold with about
0.25 dB. Scratch runs with the retuned network gave 10.36 dB with 13.5 um base MIMs and 9.87 dB
with a narrower port Ra (4.5 um), and a 14.5 um base MIM overlapped its neighbours. A deeper
step needs a lower resistance in the port branch, which pulls the low-gain match (-9.09 dB at
skew_over_cold) toward its limit, so we kept the sizes. At skew_over_cold, where the step sets
the low-gain P1dB row, it is 13.24 dB.

Failures met while drawing the branches
---------------------------------------

- A TopMetal1 stub that overlapped the MIM top plates by 0.05 um left Ca and Cb off bp and bn in
  LVS and broke MIM.e and TM1.b. The stub now overlaps both plates by 2 um.
- The 4 um damper's top plate is smaller than its MIM, so a stub drawn to the MIM's edge left a
  notch. The stub uses the top plate's own edges.
- The replica fault's row of eight units landed on Ra and Ca, so LVS failed for the wrong
  reason. The patch places the row 8 um further right.
- The port bench printed its on-resistance from an earlier plot as ``ac1.ac1.ron_diff_ohm``,
  which signoff did not read. Each figure is now printed right after its own analysis.
- ``make crossings`` first ran sparam and cmloop a second time with ``--at lowgain=1`` and stopped
  on that run's exit status, because the high-gain rows such as gain are judged on a low-gain
  run there and miss. The rows with ``at = {lowgain = 1}`` already take each bench into both
  states, so the second pass is gone, and a missed row is recorded without ending the loop.
- The model bench's compression deck, started beside the others through a pipe opened for
  reading, stopped with "standard output was redirected", because its output goes to the log.
  The pipe is opened for writing, and closing it waits for the run and returns its status.

Low-gain state with mismatch
----------------------------

The low-gain match and isolation are sampled with 20 fixed seeds at the four locked corners and
the two cold skews (rows lowgain_match_mismatch and lowgain_isolation_mismatch, ``make check``
on fdc7b11). The worst Sdd11 moved by 0.04 dB at most against the nominal run (-9.05 dB at
skew_over_cold, seed 6), and the worst abs(Sdd12) was -43.45 dB (skew_under_cold, seed 11).

The sparam bench also prints the conversion from differential to common mode, Scd11 at the
input and Scd21 through the amplifier. Over the low-gain seeds it is -32.5 dB (Scd11) and
-31.5 dB (Scd21) at worst, at skew_over_cold. The switches' and branch resistors' mismatch
makes part of each shunt common-mode, but the pair's own mismatch does more: in the high-gain
state Scd21 reaches -18.3 dB at skew_over_cold. Conversion only injects a common-mode signal.
It does not change the common-mode loop's gain, which the cmloop bench takes with both ends of
each branch on one node, and the low-gain loop stays at -7.41 dB or below.

Crossings on the drawn branches
-------------------------------

``make crossings`` ran the short benches (sparam, function, cmloop, biasloop, gainstep) on the
extracted core and port branch at the two crossings of benches/crossings.toml. sparam and cmloop
ran in both states, because their low-gain rows carry lowgain = 1. The cap against HBT skews are
corners of remneut.toml, so the sign-off run above covers them.

.. list-table::
   :header-rows: 1

   * - Figure (row's limit)
     - fast_hot_low (ff, 1.14 V, 105 C)
     - slow_cold_high (ss, 1.26 V, -40 C)
   * - Sdd21 (at least 10 dB)
     - 14.32 dB
     - 14.35 dB
   * - abs(Sdd12) (at most -30 dB)
     - -43.88 dB
     - -44.79 dB
   * - Sdd11 (at most -8 dB)
     - -11.20 dB
     - -16.81 dB
   * - Least K (above 1)
     - 12.95
     - 16.14
   * - CM return ratio (below 0 dB)
     - -11.08 dB
     - -11.38 dB
   * - Transient gain (at least 10 dB)
     - 14.27 dB
     - 14.16 dB
   * - Power
     - 18.69 mW
     - 20.01 mW
   * - Bias-loop overshoot (at most 75 %)
     - 2.02 %
     - 0.14 %
   * - Gain step (10 to 16 dB)
     - 10.83 dB
     - 12.53 dB
   * - Low-gain Sdd11 (at most -8 dB)
     - -11.67 dB
     - -9.21 dB
   * - Low-gain abs(Sdd12) (at most -30 dB)
     - -54.78 dB
     - -57.32 dB
   * - Low-gain least K (above 1)
     - 120.6
     - 216.9
   * - Low-gain CM return ratio (below 0 dB)
     - -11.11 dB
     - -11.41 dB
   * - Low-gain NF less the step (at most 6 dB)
     - 0.89 dB
     - -0.68 dB

Every row holds at both crossings, and no block stopped working, so no case was added as a
corner.

Common-mode ring row and the ready count
----------------------------------------

On the drawn branches modechange reads the common-mode ring at ready's rise 17.9 dB (slow_cold
and skew_under_cold) to 22.2 dB (fast_cold) below its peak, and the output settles within
0.5 dB 11.0 to 16.0 ns after the gate edge. The row modechange_cm_ring holds the ring to -12 dB,
6 dB above the worst corner, so a ring twice as large still passes. READY_CYCLES stays at 8
(80 ns at 100 MHz), five times the slowest settling, which leaves 63.95 ns of margin or more.

The pair current now peaks 3.24 percent high at fast_cold (2.90 percent at skew_over_cold), so
``make cmloop-peak`` runs at 1.035 times the reference, where the function bench's pair current
is 3.34 percent up. The return ratio there is -7.30 dB at fast_cold and -7.43 dB at
skew_over_cold in the high-gain state, and -7.34 and -7.46 dB in the low-gain state, 0.07 dB
above the nominal current.

Solver time on the extracted branches
-------------------------------------

With both branches extracted, a 1 ps-step transient cost about twice as much a time point, and
the first full ``make check`` took 926 s for the table and 1,636 s for the faults, where the
replica fault reruns the model bench at eight corners one after another. Each switch is
extracted as one device a finger and each rppd segment as a device of its own, but these make
only a quarter of the time (a 40 ns compression run of 52 s took 39 s with them removed). The
rest was the default sparse solver: the same deck took 25 s under ``.option klu``, with the
output waveform equal to 5 nV in 83 mV. The transient decks now select KLU. A 2 ps step limit
would halve the time again, but it moved the P1dB by up to 0.7 dB (slow_hot), so the 1 ps limit
stays. The compression deck waited 30 ns at the operating point before its first step. 5 ns read
every step's gain the same to 0.001 dB at skew_over_cold and slow_hot in both states, so the
sweep now starts at 5 ns, which takes 18 percent off each compression run and off the model
bench. The model bench also runs its compression deck beside the other three. The replica
fault still reruns the model bench at eight corners one after another, and that alone is most
of the faults' time. The clean-clone CI run of 9bd33af took 22 minutes on 8 cores (the table
533 s, the faults 708 s), against 42 minutes for the first run on the drawn branches and a
target of 20.

LEF abstracts short of the implants
-----------------------------------

Magic's first abstract of the core was 136.2 by 96.03 um, 0.18 um short of the GDS at the bottom
edge, where the pSD and EXTBlock of the gate resistor reach past all metal and poly. Magic turns
pSD into device types of its own and keeps no extent of it, so its box stopped at the poly.
signoff's lef check passed that abstract, but a block abutted on that edge would have overlapped
the implant. Both layout scripts now draw a prBoundary (189/4) over the top cell's whole box,
and Magic takes it as the cell's fixed box, so the core's abstract is 136.2 by 96.21 um
(13,104 um2, the area that LVS gives). The port branch was already whole at 74.4 by 54.1 um.
DRC and LVS still pass, and the extracted wiring did not move (206.8 fF in the core, 98.7 fF in
the port branch).

We also tried ``lef write -hide``. The core's base and reference ports are labelled inside the
cell, and the hidden abstract cut them down to 0.2 um squares at the label points, closed in by
obstruction on every side. The abstracts therefore keep each port's whole net as its pin and
everything else as obstruction. Note that the pins then include the GatPoly heads of the rppd
segments on their nets, because Magic writes the masterslice layer too.

Model bench in both states
--------------------------

The model bench is now two benches on the same four cells, model (high gain) and model_low, and
the bench's argument sets the state of every deck and of the model. The replica fault's row is
on model, so the fault reruns the high-gain half alone (a fault with ``fails = "spec:ROW"``
simulates that row alone, as ``signoff help spec`` states). ``make iip3`` ran both halves at the
eight corners with two runs at a time. The low-gain model reads 1.04 dB (skew_under_hot) to 4.73
dB (skew_over_cold), within 0.15 to 0.22 dB of the transistors' transient gain, and its noise
figure is set from the noise deck in that state (10.41 to 12.81 dB). Each low-gain run took 82
to 108 s of wall time and about 105 to 130 s of CPU (134 s measured at typical), because its
short decks run beside the compression deck, so the half adds about 930 s of CPU to a CI run.

A low-gain IIP3 near +6 dBm puts the IM3 of a -35 dBm step more than 80 dB below the tones, under
the transient's own floor, so benches/twotone.spice starts its steps at -25 dBm in that state.
From -25 to -15 dBm it read +6.37 dBm with an IM3 slope of 3.005 at typical, beside +5.72 dBm from
the model, and -5.62 dBm (slope 2.995, -35 to -25 dBm) in the high-gain state beside -5.96 dBm.

The first ``make iip3`` stopped in model/iip3.tcl after both benches had run, with "no -5.9615
run for slow_cold". The bench's IIP3 was stored in the loop variable that names the bench, so
the second corner looked for a folder named after a number. The figure has its own variable,
and tests/model.test now runs the record on two corners in each state.

Gain control logic through the stock OpenROAD flow
--------------------------------------------------

The first run sized the core by utilisation (30 percent, about 51 um a side), and the stock
power grid stopped the floorplan with PDN-0185: its TopMetal1 straps (offset 13.6 um) and
rings did not fit. The core is now set at 80.64 by 79.38 um (168 sites by 21 rows), and the
cells fill 14 percent of it.

With 17 um between core and die, the outer ring ended 0.8 um from the die edge. The detailed
router met a Metal3 spacing between clk at its pin and a VDD via stack where a row's Metal1
rail joins the ring, and it ran past 60 stubborn-tile iterations of about 30 s each without
clearing it (2 violations). A margin of about 25 um leaves 8 um outside the ring, and the router
now ends with no violation after four iterations, in 5 s.

OpenROAD crashed with a segmentation fault in sta::max_fanout_violation_count in flow/timing.tcl,
whichever of Liberty and database was read first. The flow's own finish report calls the same
count without a crash, after report_check_types. flow/timing.tcl now runs report_check_types
first and keeps its list in the record part of its report.

The flow takes about 60 s of wall time and 70 s of CPU time with two threads. About 30 s of
that is OpenROAD, KLayout and Yosys; the rest is the flow's own make and Python steps around
each stage. The worst setup slack at either corner is the 2 ns bound on the asynchronous
inputs, and the worst hold slack the 73 ps between the two stages of the chirp synchroniser at
the fast corner, where HOLD_SLACK_MARGIN is 50 ps.

signoff runs the flow bench at every corner. The flow and logic benches say ``no_corners``, but
a scratch configuration with two corners and a no_corners command showed ``signoff run``
calling the command once for each corner. In remneut.toml the flow therefore runs eight times in
each sign-off, side by side with the transistor benches, so flow/run.tcl gives the stock flow
one thread a run. ``make -j 4 check`` first stopped in the flow with "No rule to make target
2_1_floorplan.sdc", because the stock flow's make inherited the calling make's jobs and ran its
stages out of order. flow/run.tcl clears MAKEFLAGS for the stock flow.

Records on the final design
---------------------------

The records outside CI were run again on 22acc73, whose circuits and drawn geometry are those
of this step (the step adds a prBoundary marker to both GDS files and changes no device or
wire):

- ``make crossings`` gave every figure of the crossings table above to the printed digits, and
  every row held at both crossings.
- ``make loopprobe`` gave the loop gain, unity-gain frequency and margin of the loop table above
  at every corner to the printed digits (97.6 to 136.3 degrees).
- ``make powerup`` reached the operating point at typical and at slow_cold with no stall. 30 to
  40 ns after the ramp the pair current per side was 7.84 and 7.68 times the delivered iref
  (0.902 and 0.836 mA), against 7.87 and 7.84 in the function bench. The same deck run to
  160 ns read 7.87 and 7.84 from 130 to 140 ns after the ramp, so the pair was still settling at
  slow_cold, where the bias loop is slowest. The power-up deck now reads that later window.

The noise figure over frequency comes from a deck of its own (benches/nfsweep.spice), the noise
bench's formula on 65 points from 20 to 28 GHz. At 24.125 GHz it printed the noise bench's
figure to five digits at typical and slow_cold in both states (3.1899 and 11.867 dB at typical),
so the plots and the rows come from the same calculation.

CI time with the flow and both model halves
-------------------------------------------

The first clean-clone CI run with the flow bench and model_low (2e0c837) ended in SIGNOFF PASS
on all three configurations, but took 1,696 s on 8 cores, over the 25 minutes that the step
allows. The table took 742 s (480 s before the step) and the faults 840 s. The faults' time is
the replica fault's rerun of the model bench, whose eight corners signoff runs one after
another, each waiting on the compression deck (95 to 110 s a corner).

The model bench now runs the compression deck with 2 dB steps over the same range (11 steps
from -30 dBm, or from -20 dBm in the low-gain state), and the compression bench keeps its 1 dB
steps for the P1dB rows. At typical and slow_hot (``signoff sim signoff/remneut.toml model
model_low --corner typical,slow_hot``) the model's gain, and so its gain error, did not move
(0.128 and 0.236 dB in the high-gain state, 0.184 and 0.225 dB in the low-gain state). The fit
moved the model's IIP3 from -5.96 to -5.64 dBm at typical, beside -5.62 dBm from the transistor
two-tone run, and from +5.72 to +6.08 dBm in the low-gain state, beside +6.37 dBm. The fit's rms
error rose from 0.010 to 0.026 dB at typical, because the top of the fit range now ends on a
coarser step.

The clean-clone CI run of 31197e5 with the 2 dB steps took 1,217 s (the table 652 s, the faults
458 s), but the replica fault was not caught. Under the fault the pair is starved, and at
skew_over_hot its gain dips by 0.03 dB to -20 dBm and then rises by 0.14 dB to -10 dBm. The free
fit of that sweep has no slope zero, so it went to the bounded fit, whose best k3 lay at the
small end of its search, and the model bench stopped with "no compressive fit with a peak".
signoff counts a row with a run that gave no value as an error, not as a caught fault. The 1 dB
sweep of the same corner had found a bounded fit with k3 of -0.41 per V^2, so the earlier
catch rested on a fit that only just existed. A sweep that never compresses now keeps its free
fit (k3 of +0.37 per V^2 there, 0.012 dB rms), with no peak, because the circuit expands over
the sweep and the model should too. The faulted model then reads 8.43 dB at skew_over_hot,
8.84 dB at fast_cold and 9.43 dB at slow_hot, below the model_gain row's 10 dB, in a scratch
copy with the fault's patch applied (``signoff sim signoff/remneut.toml model --corner
skew_over_hot,fast_cold,typical,slow_hot``). The fit of the unfaulted circuit is unchanged,
because every corner compresses and keeps its bounded or free fit as before.

The clean-clone CI run of f3547a2, with an empty HOME, took 1,117 s on 8 cores: 93 s for the
tests and the inputs built side by side, 570 s for the table, 434 s for the faults and about
20 s for the two analog configurations. Every configuration ended in SIGNOFF PASS, the five
faults were caught (the replica fault's model row at 8.43 dB at skew_over_hot), and every figure
of the table was the same as in the run of 31197e5.

Operating point of a few mismatch draws
---------------------------------------

``make mismatch`` on f3547a2 ran 200 seeds at typical and slow_cold. Two draws at typical
(seeds 150 and 156) found no operating point: dynamic and true gmin stepping, source stepping
and the transient operating point all failed, with a singular matrix on the Rm chain between
vbias and the replica's base and a NaN in the HBT's self-heating limiter. The rows had no value
there, so the record stopped. 145 of the 804 runs printed the same singular-matrix warning and
still converged. A nodeset of 0.93 V on the loop node (iref, one Vbe) in benches/amplifier.spice
lets seed 150 converge, to Sdd21 of 14.41 dB and abs(Sdd12) of -46.87 dB, and the rerun of the
record had all 200 seeds at each corner (table in the datasheet). The figures of the unfaulted
benches at typical and slow_hot did not move by a printed digit. The 20 seeds of the sign-off
run had never met such a draw.

The clean-clone CI run of 2565596, the final design with the operating-point guess, took
1,150 s on 8 cores (about 100 s for the inputs, 613 s for the table, 419 s for the faults).
Every configuration ended in SIGNOFF PASS and the five faults were caught. Its figures agree
with those of f3547a2 to the printed digits, the largest change being 0.0003 dB in a P1dB.

After a reading of the change, the logic bench takes the timescaled routed netlist that make
leaves for the mode-change image instead of writing a copy of its own, ``make check`` no longer
builds a Yosys netlist that nothing read, and the timing script requires the flow's SPEF rather
than falling back to an estimate. The clean-clone CI run of 2c679a5 then took 1,197 s on 8
cores (the table 669 s, the faults 402 s), ended in SIGNOFF PASS on all three configurations,
and gave every figure of 2565596 unchanged.
