remneut bias loop: a fast step of the reference current, read at v(iref)
.include amplifier.spice

* KLU solves the 1 ps steps on the extracted layouts in half the time of the default solver,
* with the same waveforms to a few nV.
.option klu

* The run starts from the operating point at the corner's vdd and reference, and the step comes
* after 32 ns, six self-heating time constants of npn13G2.

* The run stopped with a time step too small on its very last point at some corners and
* print steps, with the Newton iteration failing in the Rm chain. A 1 Tohm shunt on every node
* cleared each case that was tried, and its 1 pA is far below any current read here.
.option rshunt=1e12

* SOURCE AND LOAD
Rsourcep rfinp 0 50
Rsourcen rfinn 0 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* CURRENT STEP
* The step enters beside the PMOS reference, not through it. A 4 percent step of Iset with a
* 50 ps edge reached the PMOS drain (held at 0.887 V, typical) with a 10-90 rise of 1.8 ns,
* slower than the ring of the loop. Bstep adds 4 percent of the current in Vref, so the step
* scales with the reference as delivered and no value of iref is written here.
Vedge edge 0 dc 0 pwl(0 0 32n 0 32.05n 1)
Bstep 0 iref i = 0.04 * i(Vref) * v(edge)

.save v(iref) i(vref)

.control
* Self-heating settles for about 60 ns after the step at fast_cold, and the post takes the
* final value from the last 10 ns, so the run goes on for 100 ns past the step.
tran 20p 132n 0 20p

* IDLE, BEFORE THE STEP
meas tran iref_a avg i(vref) from=22n to=32n
meas tran vbias avg v(iref) from=22n to=32n
print iref_a
print vbias

* RECORD
echo "t_step 32e-9" > biasloop.txt
set wr_singlescale
set wr_vecnames
wrdata biasloop.dat v(iref)
.endc
.end
