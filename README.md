# remneut

remneut is a 24 GHz differential receive amplifier for an FMCW level radar, on IHP SG13G2. It is
a pseudo-differential common-emitter pair of npn13G2 HBTs with grounded emitters. Two
cross-coupled cap_cmim capacitors, each from one collector to the opposite base, cancel the
collector-base capacitance, so the stage is nearly unilateral at 24.125 GHz and keeps the
transmitter leakage away from the antenna. A diode-connected replica sets the pair current from
a reference current, an rppd base feed carries the bias to the bases, and lumped matching
networks with coils of Q 12 sit outside the core. Common-mode dampers at the bases and at the
collectors hold the common-mode loop, which the neutralizing capacitors make regenerative.

```
            remneut (spice/remneut.spice)
 rfinp ─┐  ┌──────────────┐   ┌───────────────────────────────┐   ┌────────────────┐ ┌─ rfoutp
        ├──┤ match_in     ├─bp┤ pair: 2 x 8 npn13G2 units      ├cp─┤ match_out      ├─┤
 rfinn ─┘  │ shunt C,     ├─bn┤ Cn1 outp→inn, Cn2 outn→inp     ├cn─┤ centre-tapped  │ └─ rfoutn
           │ DC block,    │   └───────────────────────────────┘   │ coil, load,    │
           │ coil         │     ▲ bp, bn                           │ CM damper,     │
           └──────────────┘   ┌─┴──────────────────┐  ┌────────┐  │ DC blocks      │
                              │ feed: Rf, Cdec,    ├──┤ mirror ├──┘────────┬───────┘
                              │ CM damper          │vb│ QR, Rm │── iref    vdd (centre tap)
                              └────────────────────┘  └────────┘
                              core (spice/remneut_core.spice): pair + feed + mirror
```

The core is drawn as one cell by layout/remneut_core.py (7,560 um2). The pair sits at the input
edge with the base ports under it and the collectors leaving at the top, Cn1 and Cn2 beside the
ends of the lower row, the feed resistors below their own base ports, and Cdec to the right.

![remneut_core layout](doc/figures/remneut_core.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| rfinp, rfinn | in | differential RF input, 100 ohm |
| rfoutp, rfoutn | out | differential RF output, 100 ohm |
| iref | in | bias reference, 0.9375 mA into the replica mirror (node vbias) |
| vdd | supply | 1.14 to 1.26 V, at the output coil's centre tap |
| vss | supply | ground and substrate |

## Real-number model

model/remneut.sv is a real-number SystemVerilog model of the amplifier for system simulation.
At each rising edge of clk it takes the differential input x, adds input-referred noise and
drives

    vout = G (x + k3 x^3 + k5 x^5)

Past the first input where the slope of the polynomial reaches zero, the output holds its peak
value, so it never turns back. The input is the incident wave across a matched 100 ohm
differential port (half the source emf) and the output is the voltage across a 100 ohm
differential load, so 20 log10(vout / vin) is Sdd21. The noise is a seeded Gaussian
(`$dist_normal`) of variance (F - 1) k 290 K x 100 ohm x fs / 2 per sample, which is the added
noise that the noise figure sets, spread over the Nyquist band. Icarus 13 compiles it with
`iverilog -g2012`.

| Port | Direction | Function |
|---|---|---|
| clk | in | sample clock at SAMPLE_RATE |
| inp, inn | in, real | differential input in V, taken as inp - inn |
| outp, outn | out, real | +vout/2 and -vout/2, 0.0 until the first clock edge |

| Parameter | Default | Function |
|---|---|---|
| GAIN_DB | 15.0 | small-signal gain G, dB |
| NF_DB | 3.0 | noise figure, dB |
| K1 | 1.0 | linear coefficient, 1 after normalisation |
| K3 | 0.0 | third-order coefficient over the linear one, 1/V^2 |
| K5 | 0.0 | fifth-order coefficient over the linear one, 1/V^4 |
| SAMPLE_RATE | 1e12 | rate of clk in Hz, which sets the noise per sample |
| SEED | 1 | seed of the noise |
| NOISE_ON | 1 | 0 turns the noise off |

The model bench (model/bench.tcl, the `model` command bench of remneut.toml) sets the model
from the transistors at each corner. It derives four decks from benches/sparam.spice,
noise.spice, function.spice and compression.spice, with the amplifier include replaced by the
corner's header, the extracted netlist, spice/remneut.spice and benches/supplies.spice, and runs
them one at a time. G is Sdd21 at 24.125 GHz, F comes from the noise deck, and k3 and k5 come from
the fit below. Icarus then runs model/remneut_tb.sv twice: the function bench's tone (-40 dBm
available at 24.125 GHz, 1544 whole cycles, noise on) and two tones of -30 dBm each at 24.1 and
24.15 GHz with the noise off.

| Figure | Meaning |
|---|---|
| gain_db | the model's gain on the tone |
| gain_error_db | magnitude of gain_db less the transistors' transient gain on the same tone (function deck, DFT of benches/function.tcl) |
| iip3_dbm | two-tone IIP3 of the model, Pin + (P_fund - P_IM3) / 2 on the weaker side |
| transistor_gain_db, sdd21_set_db, nf_set_db | the transient gain, and the gain and noise figure given to the model |
| k3_per_v2, k5_per_v4 | fitted coefficients |
| fit_rms_db, fit_max_db | rms and largest gain residual of the fit over its range |
| fit_bounded | 1 where the fit was redone on the bound k5 = 9 k3^2 / 20 |

The fit (model/fit.tcl) takes the describing function of y = a1 x + a3 x^3 + a5 x^5,
A_out / A = a1 + (3/4) a3 A^2 + (5/8) a5 A^4, by linear least squares, and gives k3 = a3 / a1
and k5 = a5 / a1. A is the incident amplitude of each compression step. The range runs from
-30 dBm to the first step whose gain is 1.5 dB below the first step's, so it holds P1dB with
half a dB to spare. Where the free fit has no input at which the slope reaches zero, its gain
would rise again past the sweep, so the fit is redone with k5 on the bound 9 k3^2 / 20, where
the slope just reaches zero. `tclsh model/fit.tcl RUN_FOLDER` (a folder with compression.dat and
compression.txt) or `tclsh model/fit.tcl POST_LOG` (the compression post's output) prints the
fit alone.

## Results

Worst value of each row over the four locked corners and the four lot-skew corners, from
`signoff run signoff/remneut.toml` on the commit that adds this table, run in the development
session. The core (pair, feed and mirror) is the extracted layout. The matching networks hold
the coil models and are never drawn, so they stay schematic, and signoff labels every row
"met on the schematic" for that reason. 2 fF of estimated wire load sits on each core port.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Sdd21 at 24.125 GHz | at least 10 dB | 11.64 dB | slow_hot |
| \|Sdd12\|, 24.0 to 24.25 GHz | at most -30 dB | -33.08 dB | skew_under_cold |
| \|Sdd12\|, 20 mismatch seeds, typical and slow_cold | at most -30 dB | -40.13 dB | slow_cold, seed 9 |
| \|Sdd12\|, 20 mismatch seeds, cold lot skews | at most -30 dB | -31.60 dB | skew_over_cold, seed 17 |
| Noise figure at 24.125 GHz | at most 5.5 dB | 4.26 dB | slow_hot |
| Input P1dB at 24.125 GHz | at least -23 dBm | -18.25 dBm | skew_over_cold |
| Least K, 1 to 60 GHz | above 1 | 3.00 | skew_over_cold |
| Common-mode return ratio at a 180 degree crossing | below 0 dB | -6.42 dB | fast_cold |
| Sdd11, 24.0 to 24.25 GHz | at most -8 dB | -10.12 dB | slow_hot |
| Power with the reference branch | at most 24 mW | 19.23 mW | typical |
| Transient gain, typical | at least 10 dB | 15.02 dB | typical |
| Transient gain, every corner | at least 10 dB | 11.39 dB | slow_hot |
| Bias-loop overshoot after a 4 % reference step | at most 75 % | 9.40 % | fast_cold |
| Model gain error | at most 0.5 dB | 0.26 dB | slow_hot |
| Model gain | at least 10 dB | 11.65 dB | slow_hot |
| Noise figure, stretch | at most 4.5 dB | 4.26 dB | slow_hot |
| Model IIP3, stretch | at least -10 dBm | -6.81 dBm | typical |

The three model rows come from `make iip3` (the model bench through `signoff sim` at every
corner) in the model's own development session, not from the run above.

At the four locked corners alone the worst isolation is -41.38 dB (slow_hot) and the least K is
12.37 (fast_cold).

`signoff run signoff/remneut_core.toml` judges the core alone: zero DRC errors, an LVS match,
its extraction, and its differential reverse transfer between 50 ohm ports at the bases and
collectors (core_isolation, at most -30 dB; from -45.02 dB at fast_cold to -38.91 dB at
slow_hot on the extracted core, in the same session's run). The extraction holds 119.3 fF of
wiring capacitance in all. It puts 16.2 fF on each base and 23.9 fF on each collector,
0.40 fF from each collector to its own base and 0.90 to 0.93 fF to the opposite base, beside
Cn of 13.4 fF.

### Mismatch spread

`make mismatch` takes 200 fixed seeds in place of the row's 20 at the two corners of
isolation_mismatch, on the extracted core. In the development session it gave the figures
below in 87 s of wall time at -j 2. No sample came near the limit.

| Corner | Worst \|Sdd12\| | Seed | Mean | Sigma | Samples above -30 dB |
|---|---|---|---|---|---|
| typical | -38.02 dB | 33 | -43.76 dB | 1.71 dB | 0 of 200 |
| slow_cold | -37.70 dB | 33 | -42.95 dB | 1.39 dB | 0 of 200 |

### Plots

The plots show every corner of remneut.toml, the four locked corners as solid lines and the lot
skews dashed, with the band of 24.0 to 24.25 GHz shaded and each limit as a black dashed line.
The S-parameters come from the Touchstone files of `make touchstone` (extracted core), and the
gain from the compression bench, with each corner's input P1dB circled.

![Sdd21](doc/figures/sdd21.png)
![Sdd12](doc/figures/sdd12.png)
![Sdd11](doc/figures/sdd11.png)
![Gain compression](doc/figures/compression.png)

## Use

    make          # netlists, then the main benches side by side at the typical corner and the results table
    make check    # unit tests, then signoff run on each configuration in signoff/
    make gds      # build/gds/remneut_core.gds from layout/remneut_core.py
    make rules    # our own LU.b and wide-metal spacing checks on build/gds/remneut_core.gds
    make figures  # doc/figures/remneut_core.png from the GDS, then make plots

`make` runs every bench in BENCHES through one `signoff sim` call, as many at a time as there
are benches. `make TYPICAL_JOBS=2` holds it to two simulations at once.

The feed, the mirror and the two matching networks are drawn and edited in xschem. The pair is
typed out by cells/draw_schematics.tcl (`make schematics`), since its sixteen units are regular.
cells/remneut.sym places the whole amplifier in a receiver schematic, with its ports in the
order of spice/remneut.spice.

`make loopprobe` runs the double-injection probe of the bias loop at every corner and records
it in build/records, outside CI. The bias_loop row in remneut.toml judges the step bench that it
is set against.

`make crossings` runs sparam, function, cmloop and biasloop on the extracted core at the two
supply and temperature crossings that the configuration has no corner for (fast and hot at
1.14 V, slow and cold at 1.26 V), outside CI.

`make iip3` runs the model bench at every corner, two at a time, and sweeps the model's
two-tone response from -50 to -5 dBm a tone with model/iip3.tcl. The IM3 and fundamental slopes
and the extrapolated IIP3 are taken over the steps whose gain lies within 0.5 dB of the lowest
step's. One transistor run of benches/twotone.spice at typical (-35 to -15 dBm a tone) stands
beside it. The record is build/records/iip3.txt, outside CI, because the corners take about
13 minutes on two cores.

`make powerup` ramps vdd and the reference from zero and records what it shows in
build/records; it stays outside CI, because npn13G2 self-heating can stall ngspice at zero
current.

`make touchstone` writes build/touchstone/remneut_CORNER.s4p for every corner of remneut.toml,
outside CI. Each is a Touchstone 1.1 file of the four 50 ohm ports rfinp, rfinn, rfoutp and
rfoutn (ports 1 to 4), from 1 to 60 GHz in steps of 125 MHz, in GHz and real and imaginary
parts. The touchstone bench reads each file back and prints Sdd21, Sdd12 and Sdd11, which must
equal the figures of the sparam bench at the same corner.

`make mismatch` writes build/records/mismatch.txt, the spread of |Sdd12| over 200 samples
(worst with its seed, mean, sigma and the count above -30 dB), with the run's wall time.
signoff's own output of the run goes to build/records/mismatch_sim.txt.

`make plots` runs the touchstone bench and the compression bench at every corner (about 10
minutes at the default JOBS=2) and then doc/figures/datasheet.tcl, which computes the
mixed-mode curves from the Touchstone files, reads the compression steps from each run's
post.log and calls gnuplot (Debian's gnuplot-nox) with doc/figures/datasheet.gp. The data for
gnuplot stays in build/plots.

## Open items

signoff/pending lists what is not built yet: the datasheet and the planted replica fault that
goes with the model. Every other row of remneut.toml and remneut_core.toml is met.

## Tools

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
  signoff/pending.
- ngspice 45 with the kit's OSDI models, xschem 3.4, KLayout 0.30 with the kit's PCells, and
  the IHP SG13G2 kit under PDK_ROOT (/opt/pdk).
- The KLayout Python module (klayout.db) under PYTHON_EXE, for layout/rules.py and its tests.
- Tcl 8.6 with tcllib and tcltest, and GNU make. `.ci/run` installs the Debian packages and
  checks for the rest.
- gnuplot with the pngcairo terminal (Debian's gnuplot-nox) for `make plots` only, which CI
  does not run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, the coil symbols, the symbol of remneut, the script that types out the pair, the netlisting script |
| spice/ | remneut_core.spice, remneut.spice, coil.spice |
| layout/ | remneut_core.py (the core's layout), plot.py (its picture), rules.py (LU.b and wide-metal spacing) |
| benches/ | ngspice decks, the bench reference, the Tcl post scripts |
| model/ | remneut.sv (the real-number model), its testbench, the fit, the model bench, the IIP3 sweep |
| signoff/ | remneut.toml, the locked remneut.limits.toml, remneut_core.toml, pending |
| tests/ | tcltest unit tests, the rule-check tests; cases/ holds their own inputs, faults/ the planted faults |
| doc/ | design_review.rst, design_notes.rst, figures/ |
