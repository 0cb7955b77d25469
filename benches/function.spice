remneut transient function: power-up settling, then a -40 dBm tone at 24.125 GHz
.include amplifier.spice

* KLU solves the 1 ps steps on the extracted layouts in half the time of the default solver,
* with the same waveforms to a few nV.
.option klu

* The run starts from the operating point at the corner's vdd and reference. Ramping from zero
* stalls ngspice in npn13G2 self-heating at zero current, so the ramp is a separate target.

* SOURCE AND LOAD
* -40 dBm available from 100 ohm differential: emf_peak = sqrt(8 * 100 * 1e-7)
Vemf emf 0 dc 0 sin(0 8.944m 24.125e9 30n)
Esourcep emfp 0 emf 0 0.5
Esourcen emfn 0 emf 0 -0.5
Rsourcep emfp rfinp 50
Rsourcen emfn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50
Eout out 0 rfoutp rfoutn 1

.save v(emf) v(out) v(vdd) i(vdd) i(vddref) i(vref) v(iref) v(vddref)

.control
tran 0.5p 38n 0 1p

* IDLE, BEFORE THE TONE
meas tran idd_amp avg i(vdd) from=20n to=30n
meas tran idd_ref avg i(vddref) from=20n to=30n
meas tran iref_a avg i(vref) from=20n to=30n
meas tran vbias avg v(iref) from=20n to=30n
meas tran vsupply avg v(vdd) from=20n to=30n
let power_mw = -1000*vsupply*(idd_amp + idd_ref)
let ipair_a = -idd_amp/2
let vds_reference = vsupply - vbias
print power_mw
print ipair_a
print iref_a
print vbias
print vds_reference

* TONE
set wr_singlescale
set wr_vecnames
wrdata function.dat v(emf) v(out)
echo "f0 24.125e9" > function.txt
echo "t_start 32e-9" >> function.txt
echo "t_stop 38e-9" >> function.txt
echo "ipair $&ipair_a" >> function.txt
echo "iref $&iref_a" >> function.txt
.endc
.end
