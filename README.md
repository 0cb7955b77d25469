# remneut

remneut is a 24 GHz differential receive amplifier for an FMCW level radar, on IHP SG13G2. It is
a pseudo-differential common-emitter pair of npn13G2 HBTs with grounded emitters. Two
cross-coupled cap_cmim capacitors, each from one collector to the opposite base, cancel the
collector-base capacitance, so the stage is nearly unilateral at 24.125 GHz and keeps the
transmitter leakage away from the antenna. A diode-connected replica sets the pair current from
a reference current, an rppd base feed carries the bias to the bases, and lumped matching
networks with coils of Q 12 sit outside the core. Common-mode dampers at the bases and at the
collectors hold the common-mode loop, which the neutralizing capacitors make regenerative.

For near targets (the product surface in a nearly full tank, nozzles, the wall near the
antenna) a low-gain state lowers the gain by about 13 dB and raises the input P1dB by as much.
Two shunt branches of cap_cmim, rppd and an sg13_lv_nmos switch, one across the bases and one
across the input port, load the differential mode only, so the match and the common-mode loop
hold in both states. The gain control logic, remneut_gain_ctrl, synchronises the controller's
request and changes the state only between chirps, and holds ready low while the amplifier
settles.

```
            remneut (spice/remneut.spice)
 rfinp ─┐  ┌──────────────┐   ┌───────────────────────────────┐   ┌────────────────┐ ┌─ rfoutp
        ├──┤ match_in     ├─bp┤ pair: 2 x 8 npn13G2 units      ├cp─┤ match_out      ├─┤
 rfinn ─┘  │ shunt C,     ├─bn┤ Cn1 outp→inn, Cn2 outn→inp     ├cn─┤ centre-tapped  │ └─ rfoutn
      │    │ DC block,    │ │ └───────────────────────────────┘   │ coil, load,    │
      │    │ coil         │ │   ▲ bp, bn                           │ CM damper,     │
      │    └──────────────┘ │ ┌─┴──────────────────┐  ┌────────┐  │ DC blocks      │
      │                     │ │ feed: Rf, Cdec,    ├──┤ mirror ├──┘────────┬───────┘
      │                     │ │ CM damper          │vb│ QR, Rm │── iref    vdd (centre tap)
      │                     │ └────────────────────┘  └────────┘
      │                     └─ step_base (across bp, bn)
      │                   core (spice/remneut_core.spice, drawn): pair + feed + mirror + step_base
      │
 ┌────┴────────┐
 │ step_port   │ drawn cell of its own, across rfinp, rfinn
 └──────▲──────┘
        └───────────── lowgain (to step_port and to the core's step_base)
                          ▲
             ┌────────────┴───────────┐
             │ remneut_gain_ctrl (SV) │ ◄── clk, rst_n, lowgain_req, chirp_active
             │ own vddd, vssd         │ ──► ready
             └────────────────────────┘
```

Two cells are drawn. layout/remneut_core.py draws the core as one cell (13,104 um2). The pair
sits at the input edge with the base ports under it and the collectors leaving at the top, Cn1
and Cn2 beside the ends of the lower row, the feed resistors below their own base ports and Cdec
to the right. The base step branch is mirrored about the pair's axis under the base dampers, with
its switch on the axis and its gate resistor hanging below. layout/remneut_step_port.py draws
the port step branch (4,025 um2), its two 1.5 pF MIMs side by side above the switch.

![remneut_core layout](doc/figures/remneut_core.png)

![remneut_step_port layout](doc/figures/remneut_step_port.png)

## Ports

| Port | Direction | Function |
|---|---|---|
| rfinp, rfinn | in | differential RF input, 100 ohm |
| rfoutp, rfoutn | out | differential RF output, 100 ohm |
| iref | in | bias reference, 0.9375 mA into the replica mirror (node vbias) |
| lowgain | in | gain state, high (vdd) for the low-gain state; drives the step switches' gate resistors |
| vdd | supply | 1.14 to 1.26 V, at the output coil's centre tap |
| vss | supply | ground and substrate |

remneut_gain_ctrl (rtl/remneut_gain_ctrl.sv) drives lowgain:

| Port | Direction | Function |
|---|---|---|
| clk | in | the controller's clock, up to 100 MHz |
| rst_n | in | asynchronous reset, low active, released through a two-flop synchroniser; sets the low-gain state with ready low |
| lowgain_req | in | requested state from the controller's register, asynchronous, high for low gain |
| chirp_active | in | high while a chirp is under way, from the chirp sequencer, asynchronous |
| lowgain | out | gain state, to remneut's lowgain through the kit's buffer |
| ready | out | low from the clock edge that sees a change pending until READY_CYCLES (8) clk periods after the change |
| vddd, vssd | supply | the logic's own supply and ground |

The sequencer must obey one rule. It raises chirp_active at least three clk periods before a
ramp starts and holds it high until the ramp ends, and it starts a ramp only while ready is
high. A request that arrives during a chirp waits until chirp_active falls, with ready already
low, so a sequencer that finds ready low when a ramp is due lowers chirp_active and tries again
once ready is high.

## Results

Worst value of each row over the four locked corners and the four lot-skew corners, from
`signoff run signoff/remneut.toml` in the clean-clone CI run of 2565596 (`.ci/run` with an
empty HOME, `make -j 4 check`), which ended in SIGNOFF PASS on all three configurations. Every
transistor row simulates the extracted remneut_core (pair, Cn, feed, mirror and the base step
branch) and the extracted remneut_step_port, with the matching networks in schematic, because
they hold the coil models and are never drawn. signoff labels every row of this models
configuration "met on the schematic" all the same. 2 fF of estimated wire load sits on each
core port. The model rows come from the two halves of the model bench in the same run, which
set the real-number model from those transistors at each corner. The specification's rows hold
in the high-gain state with the step branches present and off. The low-gain rows are the
project's own, on the same decks with the branches switched on.

| Row | High-gain state: limit | Worst | Corner | Low-gain state: limit | Worst | Corner |
|---|---|---|---|---|---|---|
| Sdd21 at 24.125 GHz | at least 10 dB | 11.29 dB | slow_hot | | | |
| Gain step, high-gain minus low-gain Sdd21 | | | | 10 to 16 dB | 10.27 and 13.24 dB | slow_hot, skew_over_cold |
| \|Sdd12\|, 24.0 to 24.25 GHz | at most -30 dB | -33.74 dB | skew_under_hot | at most -30 dB | -44.11 dB | skew_under_hot |
| \|Sdd12\|, 20 mismatch seeds, typical and slow_cold | at most -30 dB | -39.70 dB | slow_cold, seed 11 | | | |
| \|Sdd12\|, 20 mismatch seeds, cold lot skews | at most -30 dB | -31.93 dB | skew_under_cold, seed 11 | | | |
| \|Sdd12\|, 20 mismatch seeds, locked corners and cold skews | | | | at most -30 dB | -43.45 dB | skew_under_cold, seed 11 |
| Noise figure at 24.125 GHz | at most 5.5 dB | 4.35 dB | slow_hot | at most the step plus 6 dB | the step plus 2.54 dB | slow_hot |
| Input P1dB at 24.125 GHz | at least -23 dBm | -17.03 dBm | skew_over_cold | at least -8 dBm | -4.00 dBm | fast_cold |
| Least K, 1 to 60 GHz | above 1 | 3.54 | skew_over_cold | above 1 | 39.0 | skew_under_cold |
| Common-mode return ratio at a 180 degree crossing | below 0 dB | -7.37 dB | fast_cold | below 0 dB | -7.41 dB | fast_cold |
| Sdd11, 24.0 to 24.25 GHz | at most -8 dB | -9.55 dB | fast_cold | at most -8 dB | -9.09 dB | skew_over_cold |
| Sdd11, 20 mismatch seeds, locked corners and cold skews | | | | at most -8 dB | -9.05 dB | skew_over_cold, seed 6 |
| Power with the reference branch | at most 24 mW | 19.23 mW | typical | | | |
| Transient gain, typical | at least 10 dB | 14.41 dB | typical | | | |
| Transient gain, every corner | at least 10 dB | 11.07 dB | slow_hot | | | |
| Bias-loop overshoot after a 4 % reference step | at most 75 % | 9.23 % | fast_cold | | | |
| Model gain error against the transistors | at most 0.5 dB | 0.24 dB | slow_hot | at most 0.5 dB | 0.22 dB | slow_hot |
| Model gain | at least 10 dB | 11.31 dB | slow_hot | -6 to 8 dB | 1.04 and 4.73 dB | skew_under_hot, skew_over_cold |
| Noise figure, stretch | at most 4.5 dB | 4.35 dB | slow_hot | | | |
| Model IIP3, stretch | at least -10 dBm | -5.64 dBm | typical | | | |

The mode change runs the whole circuit with the gain control logic acting (the modechange
bench, same run), and the logic's own benches run in Icarus:

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Gain step of the mode change, typical | 10 to 16 dB | 11.88 dB | typical |
| Gain step of the mode change, every corner | 10 to 16 dB | 10.25 and 13.35 dB | slow_hot, skew_over_cold |
| ready's rise after the output settles within 0.5 dB, typical | at least 0 ns | 66.71 ns | typical |
| ready's rise after the output settles within 0.5 dB, every corner | at least 0 ns | 63.99 ns | slow_cold |
| Common-mode ring at ready's rise against its peak | at most -12 dB | -17.90 dB | skew_under_cold |
| Failed checks of the logic testbench and reset test, RTL and routed netlist | 0 | 0 | |
| Logic outputs unknown after reset, RTL and routed netlist | 0 | 0 | |
| Routing and design-rule violations after the stock OpenROAD flow | 0 | 0 | |
| Worst setup slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 1.631 and 1.849 ns | |
| Worst hold slack, slow and fast Liberty corners, 5 % derate | at least 0 ns | 0.241 and 0.073 ns | |

Every row is met, in both states and at every corner, and signoff/pending holds only a 'tool:'
row. The datasheet, doc/datasheet.rst, gives every figure at every corner in both states from
the same run: the operating point with what the bench reference delivers, the mismatch
conversion, the gain control logic's ports, interface rule and timing, the mode change, the
model in both states with its IIP3 record, the dynamic-range budget of each state with the near
range where the controller should switch, and the plots of each state.

`signoff run signoff/remneut_core.toml` judges the core alone: zero DRC errors, an LVS match,
its extraction, and its differential reverse transfer between 50 ohm ports at the bases and
collectors (core_isolation, at most -30 dB; from -45.78 dB at fast_cold to -39.65 dB at
slow_hot on the extracted core). The extraction holds 206.8 fF of wiring capacitance, against
119.3 fF before the base branch was drawn. The collector-to-base couplings did not move (0.40 fF
from each collector to its own base and 0.90 to 0.93 fF to the opposite base, beside Cn of
13.4 fF), so Cn was not re-centred.

`signoff run signoff/remneut_step_port.toml` judges the port branch alone: zero DRC errors, an
LVS match, 98.7 fF of extracted wiring, and its own bench between differential ports at
24.125 GHz. The on-resistance (port_ron, 72 to 173 ohm) reads 93.0 ohm at fast_cold to
112.7 ohm at slow_hot, and the off capacitance (port_coff, at most 30 fF) 20.8 to 21.2 fF.

Each of the two configurations also judges the cell's LEF abstract, which Magic writes from the
GDS (`make lef`, layout/lef.tcl):

| Cell | Size | Pins |
|---|---|---|
| remneut_core | 136.2 by 96.21 um | bp, bn (input), cp, cn (output), iref (input, analog), lowgain (input), vss (ground) |
| remneut_step_port | 74.4 by 54.1 um | a, b (inout), lowgain (input), vss (ground) |

Every other shape is an obstruction, and the class is BLOCK. Both configurations end in
SIGNOFF PASS.

## Real-number model

model/remneut.sv is a real-number SystemVerilog model with a differential real input and
output and a sample clock. Its gain and noise figure are set from the sparam and noise benches
at each corner, and its compression is a fifth-order odd polynomial fitted to the compression
bench's power sweep. The model bench (model/bench.tcl) runs those transistor decks and the
function deck on the extracted core through signoff's header and netlist, fits, and runs the
model in Icarus on the function bench's -40 dBm tone and on two tones at 24.1 and 24.15 GHz.
It prints gain_db, gain_error_db and iip3_dbm. The datasheet gives its ports, parameters and
fit. `tclsh model/fit.tcl RUN_FOLDER` prints the fit of one compression run alone.

The model has a lowgain input and a second parameter set for the low-gain state. The model
bench is split by state into two benches on the same four cells: model (`tclsh model/bench.tcl
high`) and model_low (`tclsh model/bench.tcl low`). The argument sets the state of every deck
and of the model, and a run whose SIGNOFF_LOWGAIN disagrees with it fails. model_low prints the
same figures, and its rows are the project's own:

| Row | Figure | Limit |
|---|---|---|
| model_agreement_low | model_low.gain_error_db | at most 0.5 dB |
| model_gain_low | model_low.gain_db | -6 to 8 dB |

The replica fault's model row (model_gain) is on the high-gain half, so the fault reruns that
half alone.

## Low-gain mode and mode change

Each step branch is a string of cap_cmim, rppd, an sg13_lv_nmos switch, rppd and cap_cmim
across a differential pair of nodes. Rppd of 19.7 kohm hold the switch's channel at vss, so the
gate sees the whole supply as overdrive, and a gate rppd of 159 kohm (base branch) or 128 kohm
(port branch) slows the gate edge to about 10 ns at typical, so the channel charge moves the
bases' common mode by 2.4 mV at most (fast_cold, a scratch run of the branch at each edge). The base branch (236 fF, 10 ohm and a 10 um switch a side) detunes the input
resonance, and the port branch (1.5 pF, 36 ohm and a 20 um switch) loads the port with about
53 ohm a side, so the step is matched. Both are drawn, the base branch inside remneut_core and
the port branch as a cell of its own. Off, and with their extracted wiring, they cost 1.26 dB of
gain at slow_hot before the input network was retuned on their extraction (Lin 490 pH, 24 um DC
blocks, 180 fF shunts) and the load rppd lengthened to 0.63 um. doc/design_notes.rst gives the
attempts and the figures.

The gainstep bench takes the step and the low-gain noise figure in one deck. The sparam, noise,
compression and cmloop decks run again with `at = {lowgain = 1}`. The low-gain compression
sweep starts at -20 dBm and reaches 0 dBm.

The modechange bench runs the routed netlist of remneut_gain_ctrl in Icarus through
ngspice's d_cosim, with the kit's sg13g2_buf_4 in transistors at vddd driving lowgain. vddd and
vssd each return to vdd and ground through 1 ohm and 1 nH, and clk (100 MHz), rst_n,
lowgain_req and chirp_active each come through 50 ohm onto a 200 fF pad with 150 ps edges. After
reset the logic goes to the high-gain state, two chirps follow the interface rule, and a
request for the low-gain state and one back arrive inside the chirps, so each change waits for
the chirp to end. A -40 dBm tone runs from 7 ns before each change to 30 ns after it. The post
prints the gain in each state and the step, the settling time within 0.5 dB after the gate edge,
ready's margin over it, the 10 to 30 GHz common-mode ring of bases and collectors at ready's rise
against its peak, the pair current and vbias after the change against before, and the peak of
the pair current after the gate edge.

The kit's stock OpenROAD flow places and routes remneut_gain_ctrl from its RTL (flow/run.tcl,
with ORFS's own Yosys synthesis through read_slang). It repairs at the slow and the fast
Liberty corner, and the SDC holds the 5 percent derate. After the flow, flow/timing.tcl loads
one corner at a time with the flow's SPEF and reports OpenROAD's worst slacks and design-rule
violators. The flow bench prints them with the detailed router's final count. signoff runs the
bench once for each corner of remneut.toml, although no corner bears on it, and the eight runs
of the CI run of 2565596 gave the same figures, each in 52 to 55 s of CPU:

| Figure | Value |
|---|---|
| Violations (router, antenna, slew, capacitance, fanout) | 0 |
| Setup slack, slow and fast | 1.631 and 1.849 ns |
| Hold slack, slow and fast | 0.241 and 0.073 ns |
| Cells, fill aside | 43 (12 sg13g2_dfrbpq_1) |
| Cell area | 889 um2, in a 130.56 by 132.30 um die |

The flow's routed netlist replaces Yosys's in the modechange image, and the logic bench runs
its testbench and reset test on it beside the RTL. modechange at typical gave the same figures
with either netlist.

## Use

    make          # netlists, then the main benches side by side at the typical corner and the results table
    make check    # unit tests, then signoff run on each configuration in signoff/
    make gds      # build/gds/remneut_core.gds and remneut_step_port.gds from their layout scripts
    make lef      # build/lef/remneut_core.lef and remneut_step_port.lef, Magic's abstracts of those GDS files
    make synth    # build/rtl/remneut_gain_ctrl.v, the gate-level netlist of the logic (Yosys, read_slang)
    make flow     # build/flow, the logic placed and routed by the kit's stock OpenROAD flow
    make cosim    # build/rtl/remneut_gain_ctrl_cosim.vvp, the routed netlist compiled for d_cosim in modechange
    make rules    # our own LU.b and wide-metal spacing checks on both GDS files
    make figures  # the layout pictures of both drawn cells and of the routed logic, then make plots

The test command is `make -j 4 check`, which `.ci/run` calls after it has installed and checked
what the project uses. The tests, the netlists, the layouts, the abstracts and the flow build
side by side, and signoff then runs on each configuration. `make` runs every bench in BENCHES
through one `signoff sim` call, as many at a time as there are benches. `make TYPICAL_JOBS=2`
holds it to two simulations at once.

The feed, the mirror, the two matching networks and the two step branches are drawn and edited
in xschem. The pair is
typed out by cells/draw_schematics.tcl (`make schematics`), since its sixteen units are regular.
cells/remneut.sym places the whole amplifier in a receiver schematic, with its ports in the
order of spice/remneut.spice.

`make loopprobe` runs the double-injection probe of the bias loop at every corner and records
it in build/records, outside CI. The bias_loop row in remneut.toml judges the step bench that it
is set against.

`make crossings` runs sparam, function, cmloop, biasloop and gainstep on the extracted layouts at
the two supply and temperature crossings that the configuration has no corner for (fast and hot
at 1.14 V, slow and cold at 1.26 V), outside CI. sparam and cmloop take both gain states there.
doc/design_notes.rst holds the last record.

`make iip3` runs both halves of the model bench at every corner, JOBS runs at a time, and
model/iip3.tcl sweeps the model's two-tone response from -50 to -5 dBm a tone in each state from
the parameters that each run leaves. The IM3 and fundamental slopes and the extrapolated IIP3 are
taken over the steps whose gain lies within 0.5 dB of the lowest step's. One transistor run of
benches/twotone.spice at typical in each state stands beside it (-35 to -15 dBm a tone in the
high-gain state, -25 to -5 dBm in the low-gain state). The record is build/records/iip3.txt,
outside CI, because it takes about 15 minutes with JOBS=4.

`make compression-record` runs the compression bench with its 5 ns power steps and again with
40 ns steps, in the high-gain state at typical and skew_over_cold and in the low-gain state at
skew_over_cold and fast_cold, and benches/compression_record.tcl prints the
difference step by step up to the P1dB into build/records/compression_steps.txt, outside CI.

`make cmloop-peak` runs cmloop at fast_cold and skew_over_cold in both states with the
reference raised by PEAK_SCALE (1.035), which brings the pair current to the peak that the
modechange bench reads after the gate edge (ipair_peak_pct), and records it in
build/records/cmloop_peak.txt, outside CI.

`make powerup` ramps vdd and the reference from zero and records what it shows in
build/records; it stays outside CI, because npn13G2 self-heating can stall ngspice at zero
current.

`make touchstone` writes build/touchstone/remneut_CORNER.s4p (high-gain state) and
remneut_CORNER_lowgain.s4p (low-gain state, lowgain at vdd) for every corner of remneut.toml,
outside CI. Each is a Touchstone 1.1 file of the four 50 ohm ports rfinp, rfinn, rfoutp and
rfoutn (ports 1 to 4), from 1 to 60 GHz in steps of 125 MHz, in GHz and real and imaginary
parts, and its comment lines name the corner and the gain state. The lowgain pin of
cells/remneut.sym selects the state, so a receiver schematic takes the file of the state that
its lowgain net holds. The touchstone bench reads each file back and prints Sdd21, Sdd12 and
Sdd11, which must equal the figures of the sparam bench at the same corner and state.

`make mismatch` writes build/records/mismatch.txt, the spread of |Sdd12| over 200 samples
(worst with its seed, mean, sigma and the count above -30 dB), with the run's wall time.
signoff's own output of the run goes to build/records/mismatch_sim.txt.

`make plots` runs the touchstone and nfsweep benches in both gain states and the compression
bench as its rows ask (both states) at every corner, about 25 minutes at the default JOBS=2,
and then doc/figures/datasheet.tcl, which computes the mixed-mode curves from the Touchstone
files, reads the noise figure from 20 to 28 GHz from each nfsweep run and the compression
steps from each compression run's post.log, and calls gnuplot (Debian's gnuplot-nox) with
doc/figures/datasheet.gp. The nfsweep bench (`make nfsweep`) is the noise bench's formula on
65 points. The data for gnuplot stays in build/plots, and the plots of the low-gain state end
in _low.

## Planted faults

| Fault | Configuration | Patch | Must fail |
|---|---|---|---|
| cn_own_base | remneut.toml | Cn1 to the base of its own side, in the pair's script and sheet and in the layout script | isolation |
| replica_size | remneut.toml | the replica QR as eight units, in the mirror sheet and the layout script | gain |
| replica_size_model | remneut.toml | the same patch | the model's own gain (model_gain) |
| cn_layout_size | remneut_core.toml | Cn1 drawn at another size in the layout script alone | LVS |
| gain_during_chirp | remneut.toml | the gain state follows the request without waiting for chirp_active to fall, in the RTL | the logic testbench (logic_bench) |
| step_hold | remneut.toml | the base branch's hold resistors tied to vdd in place of vss, in the branch's sheet, the core and top levels and the layout script | the gain step (lowgain_step) |

Each circuit fault rebuilds the netlists and the GDS, so the extracted netlist that the rows
simulate carries it. `signoff run` plants each in a copy and requires it to be caught.

## Open items

signoff/pending holds:

- kit_drc_spacing, which starts with 'tool:'. The kit's KLayout DRC deck misses the wide-line
  spacing rules where both lines are wide, and its LU.b flags an N+ shape only when all of it
  lies beyond 20 um. layout/rules.py measures both rules as the specification words them, and
  `make check` runs it on both drawn cells.

Every part of the plan is built, so no other row stands there. The gain step at slow_hot is
10.27 dB against the row's 10 dB, and the mode change reads 10.25 dB there. doc/design_notes.rst says why the drawn branches took that margin.

Not simulated: the wiring's resistance and inductance (the extraction is capacitance only, and
no EM run was made), oscillation beyond K, the common-mode return ratio and the transient
benches, and the logic's own switching noise on vdd beyond the modechange bench's supply
network.

## Tools

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in
  signoff/pending.
- ngspice 45 with the kit's OSDI models, xschem 3.4, KLayout 0.30 with the kit's PCells, and
  the IHP SG13G2 kit under PDK_ROOT (/opt/pdk).
- The KLayout Python module (klayout.db) under PYTHON_EXE, for layout/rules.py and its tests.
- Icarus Verilog 13 (iverilog, vvp) for the model bench, the model's tests, the logic
  testbenches and, through ngspice's d_cosim, the mode-change bench.
- Yosys 0.69 with read_slang built in, for the synthesis of the gain control logic to the kit's
  standard cells.
- OpenROAD and the stock OpenROAD flow (ORFS) under FLOW_HOME (/opt/orfs/flow), which places and
  routes the logic, with KLayout for its GDS.
- Magic, for the LEF abstracts of the drawn cells.
- Tcl 8.6 with tcllib and tcltest, GNU make and GNU time (which times the flow). `.ci/run`
  installs the Debian packages and checks for the rest.
- gnuplot with the pngcairo terminal (Debian's gnuplot-nox) for `make plots` only, which CI
  does not run.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells, the coil symbols, the symbol of remneut, the script that types out the pair, the netlisting script |
| spice/ | remneut_core.spice, remneut.spice, coil.spice |
| layout/ | remneut_core.py (the core's layout), remneut_step_port.py (the port branch's layout), drawing.py (the drawing helpers both share), plot.py (their pictures), rules.py (LU.b and wide-metal spacing), lef.tcl (the Magic script that writes their LEF abstracts) |
| benches/ | ngspice decks, the bench reference, the Tcl post scripts and their library (post_*.tcl, one file a family of measurements) |
| model/ | remneut.sv (the real-number model in two states), its testbench, the fit, the model bench, the IIP3 sweep |
| rtl/ | remneut_gain_ctrl.sv, its self-checking and reset testbenches, the logic bench, the synthesis script |
| flow/ | the ORFS configuration of the logic, its SDC and hooks, the script that runs the flow, the timing script for one corner, the flow bench |
| signoff/ | remneut.toml, the locked remneut.limits.toml, remneut_core.toml, remneut_step_port.toml, pending |
| tests/ | tcltest unit tests, the rule-check tests; cases/ holds their own inputs, faults/ the planted faults |
| doc/ | datasheet.rst, design_review.rst, design_notes.rst, figures/ with the script that writes the plots |
