remneut two-tone intermodulation at 24.1 and 24.15 GHz from transient power steps
.include amplifier.spice

* KLU solves the 1 ps steps on the extracted layouts in half the time of the default solver,
* with the same waveforms to a few nV.
.option klu

* POWER STEPS
* Equal tones in 5 dB steps of 30 ns from -35 dBm each at 30 ns. Each tone's emf peak is
* sqrt(8 * 100 ohm * P). A step holds 10 ns of settling and one 20 ns period of the 50 MHz spacing.
* The steps start at -35 dBm because the transient's own IM3 floor lies about 60 dB below the
* tones, which a -40 dBm step reaches. The low-gain state's IIP3 lies about 12 dB higher, so its
* steps start 10 dB higher to keep the IM3 above that floor.
.param p_first={lowgain > 0.5 ? -25 : -35}
.param emf_first={sqrt(0.8 * pow(10, p_first/10))}
.csparam p_first={p_first}
Bemf emf 0 V = u(time - 30n) * {emf_first} * pow(10, floor((time - 30n)/30n)*5/20) * (sin(2*pi*24.1e9*(time - 30n)) + sin(2*pi*24.15e9*(time - 30n)))
Esourcep emfp 0 emf 0 0.5
Esourcen emfn 0 emf 0 -0.5
Rsourcep emfp rfinp 50
Rsourcen emfn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50
Eout out 0 rfoutp rfoutn 1

.save v(emf) v(out)

.control
tran 0.5p 180n 0 1p
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(emf) v(out)
echo "f_low 24.1e9" > twotone.txt
echo "f_high 24.15e9" >> twotone.txt
echo "t0 30e-9" >> twotone.txt
echo "step 30e-9" >> twotone.txt
echo "window 20e-9" >> twotone.txt
echo "p_first $&p_first" >> twotone.txt
echo "p_step 5" >> twotone.txt
echo "count 5" >> twotone.txt
.endc
.end
