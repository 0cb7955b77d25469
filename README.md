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

## Ports

| Port | Direction | Function |
|---|---|---|
| rfinp, rfinn | in | differential RF input, 100 ohm |
| rfoutp, rfoutn | out | differential RF output, 100 ohm |
| iref | in | bias reference, 0.625 mA into the replica mirror (node vbias) |
| vdd | supply | 1.14 to 1.26 V, at the output coil's centre tap |
| vss | supply | ground and substrate |

## Results

Worst value of each row over the four locked corners and the four lot-skew corners, from the
`signoff run signoff/remneut.toml` of the landing that carries this table. Every figure is from
the schematic, with estimated wire loads; nothing is drawn or extracted yet.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Sdd21 at 24.125 GHz | at least 10 dB | 12.39 dB | slow_hot |
| \|Sdd12\|, 24.0 to 24.25 GHz | at most -30 dB | -31.13 dB | skew_under_cold |
| \|Sdd12\|, 20 mismatch seeds | at most -30 dB | -39.09 dB | typical, seed 18 |
| Noise figure at 24.125 GHz | at most 5.5 dB | 3.95 dB | slow_hot |
| Input P1dB at 24.125 GHz | at least -23 dBm | -19.52 dBm | skew_over_cold |
| Least K, 1 to 60 GHz | above 1 | 1.86 | skew_over_cold |
| Common-mode return ratio at a 180 degree crossing | below 0 dB | -6.92 dB | fast_cold |
| Sdd11, 24.0 to 24.25 GHz | at most -8 dB | -9.59 dB | slow_hot |
| Power with the reference branch | at most 24 mW | 13.04 mW | typical |
| Transient gain, typical | at least 10 dB | 15.69 dB | typical |
| Transient gain, every corner | at least 10 dB | 12.14 dB | slow_hot |
| Model gain error | at most 0.5 dB | not measured | the model is not built yet |
| Noise figure, stretch | at most 4.5 dB | 3.95 dB | slow_hot |
| Model IIP3, stretch | at least -10 dBm | not measured | the model is not built yet |

At the four locked corners alone the worst isolation is -40.35 dB (slow_hot) and the least K is
8.95 (fast_cold). The lot-skew corners set those rows.

## Use

    make          # netlists, then the main benches at the typical corner and the results table
    make check    # unit tests, then signoff run on each configuration in signoff/
    make rules    # our own LU.b and wide-metal spacing checks on build/gds/remneut_core.gds

`make loopprobe` runs the double-injection probe of the bias loop at every corner and records
it in build/records, outside CI. The bias_loop row in remneut.toml judges the step bench that it
is set against.

`make powerup` ramps vdd and the reference from zero and records what it shows in
build/records; it stays outside CI, because npn13G2 self-heating can stall ngspice at zero
current.

## Tools

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
  signoff/pending.
- ngspice 45 with the kit's OSDI models, xschem 3.4, and the IHP SG13G2 kit under PDK_ROOT
  (/opt/pdk).
- The KLayout Python module (klayout.db) under PYTHON_EXE, for layout/rules.py and its tests.
- Tcl 8.6 with tcllib and tcltest, and GNU make. `.ci/run` installs the Debian packages and
  checks for the rest.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, the coil symbols, the script that types out the schematics, the netlisting script |
| spice/ | remneut_core.spice, remneut.spice, coil.spice |
| benches/ | ngspice decks, the bench reference, the Tcl post scripts |
| signoff/ | remneut.toml, the locked remneut.limits.toml, pending |
| tests/ | tcltest unit tests; cases/ holds their own inputs |
| doc/ | design_review.rst, design_notes.rst |
