remneut input 1 dB compression from transient power steps at 24.125 GHz
.include amplifier.spice

* POWER STEPS
* 1 dB steps of 10 ns from -30 dBm available at 30 ns; emf peak = sqrt(8 * 100 ohm * P)
Bemf emf 0 V = u(time - 30n) * 28.28m * pow(10, floor((time - 30n)/10n)/20) * sin(2*pi*24.125e9*(time - 30n))
Esourcep emfp 0 emf 0 0.5
Esourcen emfn 0 emf 0 -0.5
Rsourcep emfp rfinp 50
Rsourcen emfn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50
Eout out 0 rfoutp rfoutn 1
Ecoll coll 0 xdut.cp xdut.cn 1

.save v(emf) v(out) v(coll)

.control
tran 0.5p 240n 0 1p
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(emf) v(out) v(coll)
echo "f0 24.125e9" > compression.txt
echo "t0 30e-9" >> compression.txt
echo "step 10e-9" >> compression.txt
echo "settle 0.5" >> compression.txt
echo "p_first -30" >> compression.txt
echo "p_step 1" >> compression.txt
echo "count 21" >> compression.txt
.endc
.end
