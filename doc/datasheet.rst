remneut datasheet
=================

remneut is a 24 GHz differential receive amplifier for the first stage of an FMCW level radar,
on IHP SG13G2. A pseudo-differential pair of npn13G2 HBTs with grounded emitters is neutralized
by two cross-coupled cap_cmim capacitors, each from one collector to the opposite base, so the
stage is nearly unilateral at 24.125 GHz. Reverse isolation keeps the transmitter leakage and
the local oscillator away from the antenna. A diode-connected replica sets the pair current
from a reference current, an rppd base feed carries the bias to the bases, and lumped matching
networks with coils of Q 12 match both sides to 100 ohm differential. Common-mode dampers at the
bases and at the collectors hold the common-mode loop that the neutralizing capacitors make
regenerative.

For near targets a low-gain state lowers the gain by 10 to 13 dB and raises the input P1dB to
-4 dBm or more. Two shunt branches of cap_cmim, rppd and an sg13_lv_nmos switch, one across the
bases and one across the input port, load the differential mode only, so the input match,
isolation and both kinds of stability hold in both states. The gain control logic,
remneut_gain_ctrl, changes the state only between chirps and holds ready low while the
amplifier settles.

Every figure below names the run that made it and says whether it comes from an extracted
layout, the schematic or the model. Two cells are drawn and extracted in every transistor
figure: remneut_core (pair, Cn, feed, mirror and the base step branch) and remneut_step_port
(the port step branch). The matching networks hold the coil models, are never drawn and stay
schematic.

Ports
-----

===============  =========  ===========================================================
Port             Direction  Function
===============  =========  ===========================================================
rfinp, rfinn     in         differential RF input, 100 ohm, DC blocked
rfoutp, rfoutn   out        differential RF output, 100 ohm, DC blocked
iref             in         bias reference current into the replica mirror, 0.9375 mA
lowgain          in         gain state, high (vdd) for the low-gain state, into the gate rppd
vdd              supply     1.14 to 1.26 V, at the centre tap of the output coil
vss              supply     ground and substrate
===============  =========  ===========================================================

cells/remneut.sym places the amplifier in an xschem schematic, and spice/remneut.spice holds
the subcircuit with the ports in the order above.

Operating point
---------------

The IP expects a current of 0.9375 mA into iref from a source that stays in saturation with
vbias at its output, which is one Vbe of the replica plus the base-current drop of Rm (0.93 V
at typical, 0.98 V at slow_cold). The pair copies iref eight times a side, so each side draws
7.5 mA at the nominal reference. Power includes the reference branch.

The benches feed iref from a PMOS mirror of the kit (sg13_lv_pmos, 480 um by 1 um) on its own
supply at the corner's vdd. At 1.14 V its output device is left with less than 0.18 V of
drain-source voltage, so it delivers less than 0.9375 mA. The table gives what it delivers and
what the pair draws, from the function bench of the sign-off run named under Performance (the
transient window before the tone), on the extracted core.

==================  ========  ==========  ========  ======  ==========  =====
Corner              iref      Pair, a     Ratio     vbias   Reference   Power
                    (mA)      side (mA)             (V)     Vds (V)     (mW)
==================  ========  ==========  ========  ======  ==========  =====
typical             0.902     7.09        7.87      0.927   0.273       19.23
slow_cold           0.836     6.55        7.84      0.984   0.156       16.96
slow_hot            0.823     6.15        7.47      0.964   0.176       16.02
fast_cold           0.915     7.58        8.28      0.925   0.335       21.43
skew_under_cold     0.881     6.92        7.85      0.985   0.215       18.78
skew_under_hot      0.885     6.60        7.46      0.968   0.232       18.03
skew_over_cold      0.899     7.37        8.19      0.926   0.274       19.88
skew_over_hot       0.920     7.33        7.97      0.844   0.356       19.83
==================  ========  ==========  ========  ======  ==========  =====

The ratio is the pair current of one side over the delivered iref. It is about 7.5 at the hot
corners and above 8 at fast_cold and skew_over_cold, and the function bench fails any run whose
ratio lies more than 20 percent from 8. Power at typical is the power row of the specification
(at most 24 mW), with the reference branch included.

Performance
-----------

Each figure is the worst over the band where the row takes a band. Gain, isolation, match and
K are from the sparam bench, the noise figure from the noise bench, input P1dB from the
compression bench, the common-mode return ratio from the cmloop bench and IIP3 from the model
bench. The figures come from ``signoff run signoff/remneut.toml`` in the clean-clone CI run
of 2565596, which ran ``make -j 4 check`` and ended in SIGNOFF PASS. They are taken in
the high-gain state, with the step branches present and switched off. Scd21 is the conversion
from a differential input to a common-mode output, worst of the 20 mismatch seeds.

Locked corners, extracted core and port branch (IIP3 from the model):

=======================================  ============  =======  =========  ========  =========
Figure                                   Limit         typical  slow_cold  slow_hot  fast_cold
=======================================  ============  =======  =========  ========  =========
Sdd21 at 24.125 GHz (dB)                 at least 10   14.52    14.13      11.29     17.09
abs(Sdd12), 24.0 to 24.25 GHz (dB)       at most -30   -44.63   -43.95     -41.75    -47.82
abs(Sdd12), worst of 20 seeds (dB)       at most -30   -40.15   -39.70
Noise figure at 24.125 GHz (dB)          at most 5.5   3.19     2.95       4.35      2.27
Input P1dB (dBm)                         at least -23  -15.29   -14.93     -13.76    -16.44
IIP3, model (dBm)                        stretch -10   -5.64    -5.40      -4.19     -6.74
Least K, 1 to 60 GHz                     above 1       15.22    14.93      15.76     14.55
CM return ratio at 180 degrees (dB)      below 0       -11.38   -11.53     -15.99    -7.37
Sdd11, 24.0 to 24.25 GHz (dB)            at most -8    -16.09   -16.65     -13.63    -9.55
Transient gain, -40 dBm tone (dB)        at least 10   14.41    13.94      11.07     17.08
Scd21, worst of 20 seeds (dB)                          -23.71   -23.64
=======================================  ============  =======  =========  ========  =========

Lot-skew corners, extracted core and port branch (IIP3 from the model):

=======================================  ============  ===============  ==============  ==============  =============
Figure                                   Limit         skew_under_cold  skew_under_hot  skew_over_cold  skew_over_hot
=======================================  ============  ===============  ==============  ==============  =============
Sdd21 at 24.125 GHz (dB)                 at least 10   13.91            11.34           17.93           15.08
abs(Sdd12), 24.0 to 24.25 GHz (dB)       at most -30   -33.74           -33.74          -35.54          -37.01
abs(Sdd12), worst of 20 seeds (dB)       at most -30   -31.93                           -32.89
Noise figure at 24.125 GHz (dB)          at most 5.5   2.77             4.08            2.49            3.69
Input P1dB (dBm)                         at least -23  -14.85           -13.86          -17.03          -15.39
IIP3, model (dBm)                        stretch -10   -5.42            -4.39           -7.13           -5.48
Least K, 1 to 60 GHz                     above 1       4.23             5.83            3.54            5.89
CM return ratio at 180 degrees (dB)      below 0       -11.34           -15.81          -7.50           -11.13
Sdd11, 24.0 to 24.25 GHz (dB)            at most -8    -12.32           -15.46          -14.00          -18.43
Transient gain, -40 dBm tone (dB)        at least 10   13.82            11.24           17.85           14.94
Scd21, worst of 20 seeds (dB)                          -24.17                           -18.33
=======================================  ============  ===============  ==============  ==============  =============

The noise figure is referred to a 290 K source. The common-mode return ratio is the worst of
nine terminations (25 ohm, open and short at each side) at any crossing of an odd multiple of
180 degrees. Every binding row is met at every corner. The noise figure also meets the stretch
goal of 4.5 dB at every corner, and the model's IIP3 meets the stretch goal of -10 dBm at every
corner (the row is judged at typical). The tightest figure is isolation at the cold lot skews,
where the MIM and the HBT lots pull Cn and the collector-base capacitance apart.

Low-gain state
--------------

The same sparam, noise, compression and cmloop decks run with lowgain at vdd, in the same
sign-off run. The gainstep bench takes the step (Sdd21 in the high-gain state less Sdd21 in the
low-gain state, from one deck) and the low-gain noise figure. The compression sweep starts at
-20 dBm. These rows are the project's own, because the specification leaves the mode for later.

Locked corners, extracted core and port branch:

=======================================  ============  =======  =========  ========  =========
Figure                                   Limit         typical  slow_cold  slow_hot  fast_cold
=======================================  ============  =======  =========  ========  =========
Gain step (dB)                           10 to 16      11.84    11.75      10.27     12.42
Sdd21 (dB)                                             2.69     2.38       1.02      4.67
abs(Sdd12), 24.0 to 24.25 GHz (dB)       at most -30   -56.51   -55.69     -52.03    -60.33
abs(Sdd12), worst of 20 seeds (dB)       at most -30   -51.83   -51.20     -48.67    -54.13
Noise figure at 24.125 GHz (dB)          step + 6      11.87    11.32      12.81     10.41
Noise figure less the step (dB)          at most 6     0.03     -0.43      2.54      -2.01
Input P1dB (dBm)                         at least -8   -3.73    -3.29      -3.78     -4.00
Least K, 1 to 60 GHz                     above 1       167.3    172.9      133.9     173.0
CM return ratio at 180 degrees (dB)      below 0       -11.41   -11.56     -16.02    -7.41
Sdd11, 24.0 to 24.25 GHz (dB)            at most -8    -10.44   -9.33      -9.45     -11.38
Sdd11, worst of 20 seeds (dB)            at most -8    -10.39   -9.29      -9.41     -11.30
Scd11, worst of 20 seeds (dB)                          -33.67   -33.32     -34.36    -32.63
Scd21, worst of 20 seeds (dB)                          -35.40   -35.19     -38.46    -32.03
=======================================  ============  =======  =========  ========  =========

Lot-skew corners:

=======================================  ============  ===============  ==============  ==============  =============
Figure                                   Limit         skew_under_cold  skew_under_hot  skew_over_cold  skew_over_hot
=======================================  ============  ===============  ==============  ==============  =============
Gain step (dB)                           10 to 16      11.63            10.36           13.24           11.90
Sdd21 (dB)                                             2.27             0.99            4.69            3.18
abs(Sdd12), 24.0 to 24.25 GHz (dB)       at most -30   -45.41           -44.11          -48.82          -48.90
abs(Sdd12), worst of 20 seeds (dB)       at most -30   -43.45                           -46.27
Noise figure at 24.125 GHz (dB)          step + 6      10.91            12.48           11.04           12.59
Noise figure less the step (dB)          at most 6     -0.73            2.12            -2.20           0.69
Input P1dB (dBm)                         at least -8   -3.34            -3.79           -3.83           -3.70
Least K, 1 to 60 GHz                     above 1       39.0             42.9            49.9            65.8
CM return ratio at 180 degrees (dB)      below 0       -11.37           -15.84          -7.53           -11.16
Sdd11, 24.0 to 24.25 GHz (dB)            at most -8    -11.92           -12.09          -9.09           -9.23
Sdd11, worst of 20 seeds (dB)            at most -8    -11.84                           -9.05
Scd11, worst of 20 seeds (dB)                          -33.45                           -32.52
Scd21, worst of 20 seeds (dB)                          -35.69                           -31.47
=======================================  ============  ===============  ==============  ==============  =============

The noise figure in the low-gain state can lie below the step plus the high-gain noise figure,
and even below the step at the cold corners, because the port branch is a matched shunt load
across the port rather than an attenuator ahead of the pair. The input P1dB lies 10 to 14 dB
above the high-gain figure at every corner, so a near echo of up to -4.0 dBm keeps the gain
within 1 dB.

Match and isolation in the low-gain state are sampled with 20 fixed seeds at the four locked
corners and the two cold skews, where the switches, the branch resistors and the MIMs mismatch
with the pair. The switches' mismatch turns a little of each differential shunt into a
common-mode one. Scd11 and Scd21 give that conversion at the input and through the amplifier.
At -31.5 dB at worst it lies 13 dB below what the pair's own mismatch gives in the high-gain
state, and it only feeds the common-mode loop a signal without changing the loop's gain, which
cmloop takes with both ends of each branch on one node.

Gain control logic
------------------

remneut_gain_ctrl (rtl/remneut_gain_ctrl.sv) synchronises lowgain_req and chirp_active with two
flip-flops each. The state (the lowgain output, one flip-flop) takes the synchronised request
only while the synchronised chirp_active is low. ready falls on the clock edge at which the
synchronised request first differs from the state, one edge before the state can change, and
rises exactly READY_CYCLES (8) clk periods after the last change. Reset is asserted
asynchronously and released through a two-flop synchroniser, and it sets the low-gain state
with ready low, because a strong near echo cannot overload that state.

==============  =========  =============================================================
Port            Direction  Function
==============  =========  =============================================================
clk             in         the radar controller's clock, up to 100 MHz
rst_n           in         reset, active low, asynchronous assertion
lowgain_req     in         requested state from the controller's register, asynchronous
chirp_active    in         high while the sequencer runs a chirp, asynchronous
lowgain         out        gain state to the step branches' gate buffer, high for low gain
ready           out        high when the amplifier has settled in the current state
vddd, vssd      supply     the logic's own supply and ground
==============  =========  =============================================================

The sequencer must follow one interface rule. It raises chirp_active at least three clk periods
before a ramp starts, holds it high until the ramp ends, and starts a ramp only while ready is
high. A ramp that finds ready low is given up and chirp_active lowered, because a pending change
waits for chirp_active to fall. The latest state change after chirp_active rises comes on the
second clock edge after the first edge that samples it high, inside the three periods.

The block is placed and routed by the kit's stock OpenROAD flow (flow/, ``make flow``) with its
slow and fast Liberty corners, a 100 MHz clock and a 5 percent derate on every delay. The three
asynchronous inputs are held to 2 ns into their first stage with no hold check, lowgain to
5 ns, and ready must arrive 3 ns before the controller's next edge. Synthesised by Yosys at the
typical Liberty alone (the logic bench), the block is 34 cells (12 sg13g2_dfrbpq_1) and 798 um2.
The flow's own synthesis, the clock tree and the port buffers give 43 cells and 889 um2 in a die
of 130.56 by 132.30 um, which the stock power grid's rings set. The flow bench reads OpenROAD's
reports with one Liberty corner loaded at a time and the routed parasitics (the flow's SPEF of
the routed layout), in the sign-off run named under Performance:

==================================  ==========  ==========  ==========
Figure                              Limit       slow        fast
==================================  ==========  ==========  ==========
Worst setup slack (ns)              at least 0  1.631       1.849
Worst hold slack (ns)               at least 0  0.241       0.073
Routing and design-rule violations  0           0
==================================  ==========  ==========  ==========

The slow corner is 1.08 V and 125 C, the fast one 1.32 V and -40 C. The violations count the
detailed router's, the antenna checker's and the slew, capacitance and fanout violators at
both corners. The worst setup path is the 2 ns bound on rst_n, and the worst hold path the
second stage of the chirp_active synchroniser at the fast corner. The routed netlist
(6_final.v) runs the logic testbench and the reset test beside the RTL, and it is the netlist
that the modechange bench runs.

.. image:: figures/remneut_gain_ctrl.png

Mode change
-----------

The modechange bench runs the whole amplifier with the routed netlist in Icarus through
d_cosim and the kit's sg13g2_buf_4 in transistors at vddd driving lowgain. vddd and vssd each
return through 1 ohm and 1 nH, with 1 pF between them, and the controller's inputs come through
50 ohm onto 200 fF with 150 ps edges at 100 MHz. A -40 dBm tone runs around each change. Settle
is the time from the gate's edge (the buffer output at half of vddd) until the output stays
within 0.5 dB of its final amplitude, and the margin is ready's rise less that time, the worst
of the two changes. The ring is the 10 to 30 GHz common-mode content of the bases and the
collectors at ready's rise, against its peak after the edge and in uV. Ipair is the change of
the pair current from before the change to ready's rise (vbias moved by less than 0.00005
percent at every corner). From the sign-off run named under Performance, with the routed
netlist:

==================  =========  ========  =========  ===========  ===========  =========  =========  =========
Corner              High (dB)  Low (dB)  Step (dB)  Settle (ns)  Margin (ns)  Ring (dB)  Ring (uV)  Ipair (%)
==================  =========  ========  =========  ===========  ===========  =========  =========  =========
typical             14.43      2.55      11.88      13.2         66.7         -18.6      0.048      0.0003
slow_cold           13.98      2.22      11.76      15.9         64.0         -17.9      0.046      0.0004
slow_hot            11.11      0.86      10.25      15.2         64.7         -18.5      0.042      0.0001
fast_cold           17.09      4.55      12.54      11.0         69.0         -22.3      0.056      0.0006
skew_under_cold     13.84      2.15      11.69      13.3         66.6         -17.9      0.049      0.0002
skew_under_hot      11.26      0.88      10.38      12.8         67.1         -19.1      0.044      0.0001
skew_over_cold      17.90      4.55      13.35      13.8         66.1         -19.7      0.054      0.0012
skew_over_hot       14.98      3.03      11.95      13.4         66.5         -19.5      0.049      0.0002
==================  =========  ========  =========  ===========  ===========  =========  =========  =========

The gate rppd (159 kohm at the base branch, 128 kohm at the port branch) slows the gate edge to
about 10 ns at typical, so the common-mode ring stays below 1 uV at its peak and the output
settles within 11 to 16 ns. The 80 ns count leaves 63.99 ns of margin or more at every corner, and
the ring at ready's rise is 17.9 dB or more below its peak, against the modechange_cm_ring row's
-12 dB. After the edge of the change to low gain the pair current peaks 3.24 percent high at
fast_cold for a few nanoseconds, and the common-mode return ratio at that current is -7.30 dB
(``make cmloop-peak`` at 1.035 times the reference, after the run above), 0.07 dB above its
figure at the nominal current. The logic testbench (with the directed race cases) and the reset
test, on the RTL and on the routed netlist, made 58,007 checks from a fixed seed with 0 failures
and 0 unknown outputs in the same run.

Isolation with mismatch
-----------------------

The pair's sixteen units and both Cn mismatch independently. Twenty fixed seeds run in every
sign-off at typical and slow_cold and at the two cold lot skews, where the neutralization margin
is least. Two hundred seeds ran once with ``make mismatch`` (typical and slow_cold) and with
the same sparam bench at the two cold skews.

================  ==========  ======  ===============  ========  =====  ================
Corner            Seeds       Worst   Seed of worst    Mean      Sigma  Above -30 dB
                              (dB)                     (dB)      (dB)
================  ==========  ======  ===============  ========  =====  ================
typical           200         -38.05  185              -44.30    1.87   0
slow_cold         200         -37.61  185              -43.44    1.54   0
skew_under_cold   200         -31.11  185              -33.78    0.99   0
skew_over_cold    200         -32.29  117              -35.62    1.56   0
================  ==========  ======  ===============  ========  =====  ================

The 200-seed runs are records outside CI (``make mismatch JOBS=8`` for typical and slow_cold,
and ``signoff sim signoff/remneut.toml sparam --corner skew_under_cold,skew_over_cold --samples
200`` with benches/mismatch.tcl for the skews), on the extracted core and port branch with the
step branches present and off, on the design of this datasheet with the operating-point guess
of its benches. At the cold skews the worst of 200 seeds keeps 1.1 dB from the limit, and the
least K of those samples is 2.50 (skew_over_cold). In the low-gain state the same runs give
-42.48 dB at worst (skew_under_cold) and a worst Sdd11 of -9.03 dB (skew_over_cold). The 20
seeds of the sign-off run give -31.93 dB at skew_under_cold and -32.89 dB at skew_over_cold
(tables above).

Model
-----

model/remneut.sv is a real-number SystemVerilog model of the amplifier for system simulation.
At each rising edge of clk it takes the differential input x, adds input-referred noise and
drives vout = G (x + k3 x^3 + k5 x^5). Past the first input where the slope of the polynomial
reaches zero, the output holds its peak value, so it never turns back. The input is the incident
wave across a matched 100 ohm differential port (half the source emf) and the output is the
voltage across a 100 ohm differential load, so 20 log10(vout / vin) is Sdd21. The noise is a
seeded Gaussian of variance (F - 1) k 290 K x 100 ohm x fs / 2 per sample, the added noise that
the noise figure sets, spread over the Nyquist band.

==============  ==========  =======================================================
Port            Direction   Function
==============  ==========  =======================================================
clk             in          sample clock at SAMPLE_RATE
inp, inn        in, real    differential input in V, taken as inp - inn
lowgain         in          gain state, 1 for the low-gain parameter set
outp, outn      out, real   +vout/2 and -vout/2, 0.0 until the first clock edge
==============  ==========  =======================================================

===========  ========  ==========================================================
Parameter    Default   Function
===========  ========  ==========================================================
GAIN_DB      15.0      small-signal gain G, dB
NF_DB        3.0       noise figure, dB
K1           1.0       linear coefficient, 1 after normalisation
K3           0.0       third-order coefficient over the linear one, 1/V^2
K5           0.0       fifth-order coefficient over the linear one, 1/V^4
GAIN_DB_LOW  2.0       G in the low-gain state, dB
NF_DB_LOW    17.0      noise figure in the low-gain state, dB
K3_LOW       0.0       K3 in the low-gain state, 1/V^2
K5_LOW       0.0       K5 in the low-gain state, 1/V^4
SAMPLE_RATE  1e12      rate of clk in Hz, which sets the noise per sample
SEED         1         seed of the noise
NOISE_ON     1         0 turns the noise off
===========  ========  ==========================================================

The model bench (model/bench.tcl) sets the model from the transistors at each corner. It
derives four decks from the sparam, noise, function and compression benches, with the
amplifier include replaced by the corner's header, the extracted netlist, the top level and the
supplies, and runs the compression deck beside the other three. G is Sdd21 at 24.125 GHz and
F comes from the noise deck. The fit (model/fit.tcl) takes the describing function of y = a1 x + a3 x^3 + a5 x^5,

    A_out / A = a1 + (3/4) a3 A^2 + (5/8) a5 A^4,

by linear least squares over the compression steps, with A the incident amplitude of each step,
and gives k3 = a3 / a1 and k5 = a5 / a1. The model bench runs the compression deck with 2 dB
steps (from -30 to -10 dBm, or from -20 to 0 dBm in the low-gain state), and the range runs
from the first step to the first step 1.5 dB below it, or over the whole sweep where the gain
never falls that far. Where the free fit has no input at which the slope reaches zero, it is
redone with k5 on the bound 9 k3^2 / 20, where the slope just reaches zero. A sweep that never
compresses (no k3 on the bound fits better than the smallest) keeps the free fit, and the model
then has no peak and expands as the circuit did. Icarus then runs the model on the function
bench's tone (-40 dBm available at 24.125 GHz, noise on) and on two tones of -30 dBm each at
24.1 and 24.15 GHz (noise off, so the IM3 bins hold the polynomial's products alone).

The low-gain half (bench model_low, ``tclsh model/bench.tcl low``) runs the same decks with the
branches switched on, with the compression sweep from -20 dBm, and sets the low-gain parameter
set with the model held in the low-gain state. Its figures carry the same names.

Model against the extracted transistors in the high-gain state, from the model bench in the
same sign-off run. The
gain error is the magnitude of the model's gain less the transistors' transient gain on the
same -40 dBm tone (the specification allows 0.5 dB).

=================  ==========  ===========  ==========  ==========  ==========  ==========  ===========
Corner             Model gain  Transistors  Gain error  IIP3        k3          k5          Fit rms
                   (dB)        (dB)         (dB)        (dBm)       (1/V^2)     (1/V^4)     (dB)
=================  ==========  ===========  ==========  ==========  ==========  ==========  ===========
typical            14.53       14.41        0.13        -5.64       -24.4       267 (b)     0.026
slow_cold          14.14       13.94        0.20        -5.40       -23.1       240 (b)     0.016
slow_hot           11.31       11.07        0.24        -4.19       -17.5       138 (b)     0.019
fast_cold          17.10       17.08        0.02        -6.74       -31.4       443 (b)     0.036
skew_under_cold    13.91       13.82        0.09        -5.42       -23.2       241 (b)     0.013
skew_under_hot     11.36       11.24        0.12        -4.39       -18.2       98          0.004
skew_over_cold     17.94       17.85        0.09        -7.13       -34.4       531 (b)     0.051
skew_over_hot      15.09       14.94        0.15        -5.48       -23.5       248 (b)     0.041
=================  ==========  ===========  ==========  ==========  ==========  ==========  ===========

(b) marks a fit on the bound k5 = 9 k3^2 / 20. The model's gain is Sdd21, and most of the gain
error is the transient's own integration error at a 1 ps step (doc/design_notes.rst).

Model against the extracted transistors in the low-gain state, from the model_low bench in the
same sign-off run. The rows model_agreement_low (at most 0.5 dB) and model_gain_low (-6 to
8 dB) are the project's own.

=================  ==========  ===========  ==========  ==========  ==========  ==========  ==========
Corner             Model gain  Transistors  Gain error  NF set      IIP3        k3          k5
                   (dB)        (dB)         (dB)        (dB)        (dBm)       (1/V^2)     (1/V^4)
=================  ==========  ===========  ==========  ==========  ==========  ==========  ==========
typical            2.73        2.55         0.18        11.87       6.08        -1.65       1.22 (b)
slow_cold          2.42        2.21         0.21        11.32       6.37        -1.54       1.06 (b)
slow_hot           1.07        0.85         0.22        12.81       5.82        -1.75       1.37 (b)
fast_cold          4.71        4.56         0.15        10.41       6.22        -1.59       1.14 (b)
skew_under_cold    2.31        2.15         0.16        10.91       6.21        -1.59       1.14 (b)
skew_under_hot     1.04        0.87         0.17        12.48       5.71        -1.79       1.44 (b)
skew_over_cold     4.73        4.54         0.20        11.04       6.43        -1.52       1.03 (b)
skew_over_hot      3.23        3.02         0.21        12.59       6.37        -1.54       1.07 (b)
=================  ==========  ===========  ==========  ==========  ==========  ==========  ==========

``make iip3`` also sweeps the model's two-tone response from -50 to -5 dBm a tone at every
corner in each state (model/iip3.tcl), with a transistor run of benches/twotone.spice at typical
in each state beside it. It ran on 1d900ef, the design and model of this datasheet. Over the
linear steps the sweep gives fundamental slopes of 0.987 to 0.991 and IM3 slopes of 2.989 to
2.994 in the high-gain state, 0.993 to 0.994 and 2.994 to 2.995 in the low-gain state, and IIP3
within 0.01 dB of the bench's own figure at every corner. At typical the transistors give
-5.62 dBm (-35 to -25 dBm a tone, IM3 slope 2.995) in the high-gain state and +6.37 dBm (-25 to
-15 dBm a tone, IM3 slope 3.005) in the low-gain state, beside -5.64 and +6.08 dBm from the
model.

Dynamic range
-------------

We take a chirp of 250 MHz in 1 ms, so one range bin of the FMCW spectrum is about 1 kHz wide
and covers about 0.6 m, and an IF bandwidth of 100 kHz, which passes the beat of targets up to
about 60 m. The input-referred noise floor is -174 dBm/Hz + 10 log10(B) + NF, which is
-144 dBm + NF in one bin and -124 dBm + NF over the whole IF band. A target is detected against
the floor of its own bin, while the IF chain after the amplifier sees the whole band.

The tables set those floors against the input P1dB (the strongest single echo that keeps the
gain within 1 dB) and against the model's IIP3 (the strongest pair of equal echoes whose
third-order products stay at the band's floor, (floor + 2 IIP3) / 3). The spurious-free range
is 2/3 (IIP3 - floor), on the band's floor. NF and P1dB are those of the tables under
Performance and Low-gain state, and the IIP3 that of the Model section.

High-gain state:

=================  ======  ==========  ==========  =========  ==========  ==========  =============  ================
Corner             NF      Floor in    Floor in    P1dB       P1dB over   IIP3        Spurious-free  Largest echo
                   (dB)    1 kHz bin   100 kHz     (dBm)      bin floor   (dBm)       range (dB)     pair (dBm each)
                           (dBm)       (dBm)                  (dB)
=================  ======  ==========  ==========  =========  ==========  ==========  =============  ================
typical            3.19    -140.8      -120.8      -15.29     125.5       -5.64       76.8           -44.0
slow_cold          2.95    -141.1      -121.0      -14.93     126.1       -5.40       77.1           -43.9
slow_hot           4.35    -139.7      -119.7      -13.76     125.9       -4.19       77.0           -42.7
fast_cold          2.27    -141.7      -121.7      -16.44     125.3       -6.74       76.7           -45.1
skew_under_cold    2.77    -141.2      -121.2      -14.85     126.4       -5.42       77.2           -44.0
skew_under_hot     4.08    -139.9      -119.9      -13.86     126.1       -4.39       77.0           -42.9
skew_over_cold     2.49    -141.5      -121.5      -17.03     124.5       -7.13       76.3           -45.3
skew_over_hot      3.69    -140.3      -120.3      -15.39     124.9       -5.48       76.6           -43.8
=================  ======  ==========  ==========  =========  ==========  ==========  =============  ================

Low-gain state:

=================  ======  ==========  ==========  =========  ==========  ==========  =============  ================
Corner             NF      Floor in    Floor in    P1dB       P1dB over   IIP3        Spurious-free  Largest echo
                   (dB)    1 kHz bin   100 kHz     (dBm)      bin floor   (dBm)       range (dB)     pair (dBm each)
                           (dBm)       (dBm)                  (dB)
=================  ======  ==========  ==========  =========  ==========  ==========  =============  ================
typical            11.87   -132.1      -112.1      -3.73      128.4       6.08        78.8           -33.3
slow_cold          11.32   -132.7      -112.7      -3.29      129.4       6.37        79.4           -33.3
slow_hot           12.81   -131.2      -111.2      -3.78      127.4       5.82        78.0           -33.2
fast_cold          10.41   -133.6      -113.6      -4.00      129.6       6.22        79.9           -33.7
skew_under_cold    10.91   -133.1      -113.1      -3.34      129.8       6.21        79.5           -33.6
skew_under_hot     12.48   -131.5      -111.5      -3.79      127.7       5.71        78.2           -33.4
skew_over_cold     11.04   -133.0      -113.0      -3.83      129.1       6.43        79.6           -33.4
skew_over_hot      12.59   -131.4      -111.4      -3.70      127.7       6.37        78.5           -32.9
=================  ======  ==========  ==========  =========  ==========  ==========  =============  ================

The low-gain state gives up 8.1 to 8.9 dB of floor and gains 10.0 to 13.2 dB of P1dB and 10.0
to 13.6 dB of IIP3. Each state spans 124.5 to 129.8 dB from the bin's floor to P1dB, and the
low-gain span sits 10 to 13 dB higher. Two strong echoes (the wall and a fixture, say) at equal power
P give third-order products at 3 P - 2 IIP3. These fall at 2 f1 - f2 and 2 f2 - f1, which after
mixing are ghost targets at ranges 2 R1 - R2 and 2 R2 - R1, so the spurious-free range sets the
largest pair of echoes whose ghosts stay below the noise. A wider IF bandwidth raises the band's
floor by 10 dB a decade and narrows the spurious-free range by two thirds of that.

Near range and the switch between states
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The strongest echo comes from a flat reflector, such as the product surface or a metal wall
square to the beam. For the budget we take the 20 dBm EIRP that the 24.0 to 24.25 GHz band
allows, a receive antenna of 20 dBi, and a plane larger than the beam with a reflection
coefficient of 1. The plane returns the wave as an image source at twice the range R, so the
echo at the amplifier's input is

    Pr = EIRP + G + 20 log10(lambda / (4 pi 2 R)) = -20.1 dBm - 20 log10(2 R / 1 m),

with lambda = 12.4 mm. That is -26.1 dBm at 1 m, -46.1 dBm at 10 m and -61.7 dBm at 60 m. A
product of lower permittivity (oil, say) reflects 10 to 20 dB less, which moves each range below
by a factor of 3 to 10 toward the antenna.

=====================================================  ============  ==========
Echo                                                   Power (dBm)   Range (m)
=====================================================  ============  ==========
High-gain P1dB limit of the specification              -23.0         0.70
High-gain P1dB, worst corner (skew_over_cold)          -17.0         0.35
Low-gain P1dB row of the project                       -8.0          0.12
Low-gain P1dB, worst corner (fast_cold)                -4.0          0.08
=====================================================  ============  ==========

The controller should therefore switch to the low-gain state when the strongest echo of a chirp
exceeds -23 dBm at the input (a metal plane closer than about 0.7 m), and back to the high-gain
state when it falls below -26 dBm (about 1 m), so that a surface moving near the threshold does
not toggle the state from chirp to chirp. The high-gain state then keeps at least 6 dB from its
worst-corner P1dB, and the low-gain state holds a metal plane down to 8 cm from the antenna,
inside the antenna's own ringing zone. At 60 m the echo still lies about 70 dB above the
low-gain floor in its bin, so a switch made on a false near echo loses no far target.

Plots
-----

The plots show every corner of signoff/remneut.toml, the four locked corners as solid lines and
the lot skews dashed, with the band of 24.0 to 24.25 GHz shaded and each limit as a dashed line.
They are written by doc/figures/datasheet.tcl with doc/figures/datasheet.gp (``make plots``)
from the Touchstone files of ``make touchstone``, the nfsweep bench (the noise bench's formula
from 20 to 28 GHz) and the compression bench, each at every corner and in both gain states, on
the extracted core and port branch with the networks in schematic. They were made on 73beeb3,
whose circuits and drawn devices are those of this datasheet. In the band they agree with the
tables above (Sdd21, NF and P1dB to the printed digits at every corner).

High-gain state, with the step branches present and off:

.. image:: figures/sdd21.png
.. image:: figures/sdd11.png
.. image:: figures/sdd12.png
.. image:: figures/nf.png
.. image:: figures/compression.png

Low-gain state:

.. image:: figures/sdd21_low.png
.. image:: figures/sdd11_low.png
.. image:: figures/nf_low.png
.. image:: figures/compression_low.png

The drawn core with the base step branch below it, 13,104 um2, and the port step branch,
4,025 um2, as layout/plot.py draws them from their GDS:

.. image:: figures/remneut_core.png
.. image:: figures/remneut_step_port.png

The routed gain control logic is under Gain control logic.

Conditions
----------

==================  ========  =====  ====  =====  =====  =====
Corner              Process   vdd    temp  res    cap    hbt
==================  ========  =====  ====  =====  =====  =====
typical             tt        1.20   27    typ    typ    typ
slow_cold           ss        1.14   -40   wcs    wcs    wcs
slow_hot            ss        1.14   105   wcs    wcs    wcs
fast_cold           ff        1.26   -40   bcs    bcs    bcs
skew_under_cold     tt        1.20   -40   typ    bcs    wcs
skew_under_hot      tt        1.20   105   typ    bcs    wcs
skew_over_cold      tt        1.20   -40   typ    wcs    bcs
skew_over_hot       tt        1.20   105   typ    wcs    bcs
==================  ========  =====  ====  =====  =====  =====

Supply in volts and temperature in C. The lot skews take the MIM and the HBT to opposite corners,
which moves Cn against the collector-base capacitance by up to about 20 percent.
