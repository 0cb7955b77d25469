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

Every figure below names the run that made it and says whether it comes from the extracted
core, the schematic or the model. The core (pair, Cn, feed and mirror) is the extracted layout
in every transistor figure. The matching networks hold the coil models, are never drawn and stay
schematic.

Ports
-----

===============  =========  ===========================================================
Port             Direction  Function
===============  =========  ===========================================================
rfinp, rfinn     in         differential RF input, 100 ohm, DC blocked
rfoutp, rfoutn   out        differential RF output, 100 ohm, DC blocked
iref             in         bias reference current into the replica mirror, 0.9375 mA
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
bench. The figures come from ``signoff run signoff/remneut.toml``,
run by ``make check`` on the commit that adds this datasheet. The clean-clone CI run of that
commit wrote the same figures.

Locked corners, extracted core (IIP3 from the model):

=======================================  ============  =======  =========  ========  =========
Figure                                   Limit         typical  slow_cold  slow_hot  fast_cold
=======================================  ============  =======  =========  ========  =========
Sdd21 at 24.125 GHz (dB)                 at least 10   15.16    14.70      11.64     17.95
abs(Sdd12), 24.0 to 24.25 GHz (dB)       at most -30   -44.01   -43.37     -41.38    -46.98
abs(Sdd12), worst of 20 seeds (dB)       at most -30   -40.53   -40.13
Noise figure at 24.125 GHz (dB)          at most 5.5   3.06     2.87       4.26      2.13
Input P1dB (dBm)                         at least -23  -16.03   -15.64     -14.07    -17.57
IIP3, model (dBm)                        stretch -10   -6.81    -6.35      -4.60     -8.15
Least K, 1 to 60 GHz                     above 1       13.08    12.56      13.65     12.37
CM return ratio at 180 degrees (dB)      below 0       -10.63   -10.82     -15.37    -6.42
Sdd11, 24.0 to 24.25 GHz (dB)            at most -8    -15.60   -12.88     -10.12    -10.73
Transient gain, -40 dBm tone (dB)        at least 10   15.02    14.47      11.39     17.92
=======================================  ============  =======  =========  ========  =========

Lot-skew corners, extracted core (IIP3 from the model):

=======================================  ============  ===============  ==============  ==============  =============
Figure                                   Limit         skew_under_cold  skew_under_hot  skew_over_cold  skew_over_hot
=======================================  ============  ===============  ==============  ==============  =============
Sdd21 at 24.125 GHz (dB)                 at least 10   14.58            11.84           18.82           15.79
abs(Sdd12), 24.0 to 24.25 GHz (dB)       at most -30   -33.08           -33.26          -34.66          -36.31
abs(Sdd12), worst of 20 seeds (dB)       at most -30   -31.75                           -31.60
Noise figure at 24.125 GHz (dB)          at most 5.5   2.61             3.90            2.41            3.59
Input P1dB (dBm)                         at least -23  -15.64           -14.35          -18.25          -16.35
IIP3, model (dBm)                        stretch -10   -6.31            -4.87           -8.93           -7.01
Least K, 1 to 60 GHz                     above 1       3.72             5.30            3.00            5.11
CM return ratio at 180 degrees (dB)      below 0       -10.46           -15.05          -6.74           -10.43
Sdd11, 24.0 to 24.25 GHz (dB)            at most -8    -13.46           -14.09          -17.02          -16.92
Transient gain, -40 dBm tone (dB)        at least 10   14.47            11.70           18.73           15.63
=======================================  ============  ===============  ==============  ==============  =============

The noise figure is referred to a 290 K source. The common-mode return ratio is the worst of
nine terminations (25 ohm, open and short at each side) at any crossing of an odd multiple of
180 degrees. Every binding row is met at every corner. The noise figure also meets the stretch
goal of 4.5 dB at every corner, and the model's IIP3 meets the stretch goal of -10 dBm at every
corner (the row is judged at typical). The tightest figure is isolation at the cold lot skews,
where the MIM and the HBT lots pull Cn and the collector-base capacitance apart.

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
typical           200         -38.02  33               -43.76    1.71   0
slow_cold         200         -37.70  33               -42.95    1.39   0
skew_under_cold   200         -30.70  33               -33.16    0.91   0
skew_over_cold    200         -31.56  103              -34.66    1.47   0
================  ==========  ======  ===============  ========  =====  ================

The 200-seed runs are records outside CI (``make mismatch`` for typical and slow_cold, and
``signoff sim signoff/remneut.toml sparam --corner skew_under_cold,skew_over_cold --samples 200``
with benches/mismatch.tcl for the skews), on the extracted core. At the cold skews the worst
of 200 seeds keeps 0.7 dB from the limit.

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
SAMPLE_RATE  1e12      rate of clk in Hz, which sets the noise per sample
SEED         1         seed of the noise
NOISE_ON     1         0 turns the noise off
===========  ========  ==========================================================

The model bench (model/bench.tcl) sets the model from the transistors at each corner. It
derives four decks from the sparam, noise, function and compression benches, with the
amplifier include replaced by the corner's header, the extracted netlist, the top level and the
supplies, and runs them one after another. G is Sdd21 at 24.125 GHz and F comes from the noise
deck. The fit (model/fit.tcl) takes the describing function of y = a1 x + a3 x^3 + a5 x^5,

    A_out / A = a1 + (3/4) a3 A^2 + (5/8) a5 A^4,

by linear least squares over the compression steps, with A the incident amplitude of each step,
and gives k3 = a3 / a1 and k5 = a5 / a1. The range runs from -30 dBm to the first step 1.5 dB
below the first one, or over the whole sweep where the gain never falls that far. Where the
free fit has no input at which the slope reaches zero, it is redone with k5 on the bound
9 k3^2 / 20, where the slope just reaches zero. Icarus then runs the model on the function
bench's tone (-40 dBm available at 24.125 GHz, noise on) and on two tones of -30 dBm each at
24.1 and 24.15 GHz (noise off, so the IM3 bins hold the polynomial's products alone).

Model against the extracted transistors, from the model bench in the same sign-off run. The
gain error is the magnitude of the model's gain less the transistors' transient gain on the
same -40 dBm tone (the specification allows 0.5 dB).

=================  ==========  ===========  ==========  ==========  ==========  ==========  ===========
Corner             Model gain  Transistors  Gain error  IIP3        k3          k5          Fit rms
                   (dB)        (dB)         (dB)        (dBm)       (1/V^2)     (1/V^4)     (dB)
=================  ==========  ===========  ==========  ==========  ==========  ==========  ===========
typical            15.17       15.02        0.15        -6.81       -31.9       448         0.007
slow_cold          14.70       14.47        0.23        -6.35       -28.7       305         0.013
slow_hot           11.65       11.39        0.26        -4.60       -19.1       41          0.007
fast_cold          17.95       17.92        0.03        -8.15       -43.4       848 (b)     0.032
skew_under_cold    14.59       14.47        0.12        -6.31       -28.4       242         0.014
skew_under_hot     11.85       11.70        0.14        -4.87       -20.3       49          0.008
skew_over_cold     18.83       18.73        0.10        -8.93       -51.9       1212 (b)    0.028
skew_over_hot      15.80       15.63        0.17        -7.01       -33.4       503 (b)     0.017
=================  ==========  ===========  ==========  ==========  ==========  ==========  ===========

(b) marks a fit on the bound k5 = 9 k3^2 / 20. The model's gain is Sdd21, and most of the gain
error is the transient's own integration error at a 1 ps step (doc/design_notes.rst). A two-tone
run of the transistors at typical (``make iip3``, benches/twotone.spice, -35 to -25 dBm a tone)
gave an IIP3 of -6.78 dBm with an IM3 slope of 3.04, beside -6.81 dBm from the model. The
model's two-tone sweep in the same record gave fundamental slopes of 0.987 to 0.989 and IM3
slopes of 2.989 to 2.998 at every corner.

Dynamic range
-------------

We take the radar's IF bandwidth as 100 kHz, which passes the beat of a 250 MHz chirp of 1 ms
from targets up to about 60 m. The input-referred noise floor is then
-174 dBm/Hz + 10 log10(100 kHz) + NF, which is -124 dBm + NF.

The table sets that floor against the input P1dB (the strongest single echo that keeps the gain
within 1 dB) and against the IIP3 (the strongest pair of equal echoes whose third-order products
stay at the noise floor, (floor + 2 IIP3) / 3), from the figures above.

=================  ===========  =========  ===========  ==========  =============  ================
Corner             Noise floor  P1dB       Range to     IIP3        Spurious-free  Largest echo
                   (dBm)        (dBm)      P1dB (dB)    (dBm)       range (dB)     pair (dBm each)
=================  ===========  =========  ===========  ==========  =============  ================
typical            -120.9       -16.0      104.9        -6.8        76.1           -44.9
slow_cold          -121.1       -15.6      105.5        -6.3        76.5           -44.6
slow_hot           -119.7       -14.1      105.7        -4.6        76.8           -43.0
fast_cold          -121.9       -17.6      104.3        -8.2        75.8           -46.1
skew_under_cold    -121.4       -15.6      105.8        -6.3        76.7           -44.7
skew_under_hot     -120.1       -14.3      105.8        -4.9        76.8           -43.3
skew_over_cold     -121.6       -18.2      103.3        -8.9        75.1           -46.5
skew_over_hot      -120.4       -16.4      104.1        -7.0        75.6           -44.8
=================  ===========  =========  ===========  ==========  =============  ================

The spurious-free range is 2/3 (IIP3 - floor). Over every corner the amplifier takes a single
wall echo up to -18.2 dBm and two equal echoes up to -46.5 dBm each with their ghosts below the
noise. A wider IF bandwidth raises the floor by 10 dB a decade and narrows both ranges by as
much (the spurious-free range by two thirds of it).

A single echo from the tank wall may reach the input P1dB before the gain drops by 1 dB. Two
strong echoes (the wall and a fixture, say) at equal power P give third-order products at
3 P - 2 IIP3. These fall at 2 f1 - f2 and 2 f2 - f1, which after mixing are ghost targets at
ranges 2 R1 - R2 and 2 R2 - R1, so the spurious-free range sets the largest pair of echoes
whose ghosts stay below the noise floor.

Plots
-----

The plots show every corner of signoff/remneut.toml, the four locked corners as solid lines and
the lot skews dashed, with the band of 24.0 to 24.25 GHz shaded and each limit as a dashed line.
They are written by doc/figures/datasheet.tcl with doc/figures/datasheet.gp (``make plots``)
from the Touchstone files of ``make touchstone`` and the compression bench at every corner, on
the extracted core.

.. image:: figures/sdd21.png
.. image:: figures/sdd12.png
.. image:: figures/sdd11.png
.. image:: figures/compression.png

The drawn core, 7,560 um2, as layout/plot.py draws it from the GDS:

.. image:: figures/remneut_core.png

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
