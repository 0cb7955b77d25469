remneut input 1 dB compression from transient power steps at 24.125 GHz
.include amplifier.spice

* KLU solves the 1 ps steps on the extracted layouts in half the time of the default solver,
* with the same waveforms to a few nV.
.option klu

* POWER STEPS
* 1 dB steps from -30 dBm available at t_settle, or from -20 dBm in the low-gain state, whose
* P1dB lies about 13 dB higher. emf peak = sqrt(8 * 100 ohm * P)
* The run starts from the operating point. A settle of 30 ns in place of 5 ns read every step's
* gain the same to 0.001 dB, at skew_over_cold and slow_hot in both states.
.param step=5n
.param count=21
.param p_step=1
.param p_first={lowgain > 0.5 ? -20 : -30}
.param emf_first={sqrt(0.8 * pow(10, p_first/10))}
.param t_settle=5n
.param t_stop={t_settle + count*step}
.csparam step={step}
.csparam count={count}
.csparam p_step={p_step}
.csparam p_first={p_first}
.csparam t_settle={t_settle}
Bemf emf 0 V = u(time - {t_settle}) * {emf_first} * pow(10, {p_step}*floor((time - {t_settle})/{step})/20) * sin(2*pi*24.125e9*(time - {t_settle}))
Esourcep emfp 0 emf 0 0.5
Esourcen emfn 0 emf 0 -0.5
Rsourcep emfp rfinp 50
Rsourcen emfn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50
Eout out 0 rfoutp rfoutn 1
Ecoll coll 0 xdut.cp xdut.cn 1

.save v(emf) v(out) v(coll)
.tran 0.5p {t_stop} 0 1p

.control
run
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(emf) v(out) v(coll)
echo "f0 24.125e9" > compression.txt
echo "t0 $&t_settle" >> compression.txt
echo "step $&step" >> compression.txt
echo "settle 0.5" >> compression.txt
echo "p_first $&p_first" >> compression.txt
echo "p_step $&p_step" >> compression.txt
echo "count $&count" >> compression.txt
.endc
.end
