remneut mode change: the gain control netlist in Icarus switches the low-gain branches under a -40 dBm tone
.include ../spice/remneut_core.spice
.include ../spice/remneut.spice
.include supplies.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* KLU solves the 1 ps steps on the extracted layouts in half the time of the default solver,
* with the same waveforms to a few nV.
.option klu

* Vamp reads the amplifier's current alone, without the logic's supply return.
Vamp vdd vdd_amp dc 0
Xdut rfinp rfinn rfoutp rfoutn iref lowgain vdd_amp 0 remneut

* SCHEDULE
* clk rises at 5 ns and every 10 ns after. Reset holds the low-gain state, and with lowgain_req
* low the logic changes to high gain at 45 ns, with ready at 125 ns. Each request below arrives
* inside a chirp, so the change waits for the chirp's end: to low gain at 195 ns (ready at
* 275 ns) and back to high gain at 345 ns (ready at 425 ns). Each chirp rises 2 ns after ready
* and lasts 40 ns: the three clock periods that the interface asks before the ramp, and a 10 ns ramp.
* The tone runs from 7 ns before each change to 30 ns after it, with 1 ns raised-cosine ramps.
* It is off at ready's rise, where the bias and the common-mode ring are read.
.param t_record=185n
.param t_stop=426n
.param tone_ramp=1n
.param tone_on_1=188n
.param tone_off_1=225n
.param tone_on_2=338n
.param tone_off_2=375n
.csparam t_record={t_record}
.csparam t_stop={t_stop}
.csparam tone_ramp={tone_ramp}
.csparam tone_on_1={tone_on_1}
.csparam tone_off_1={tone_off_1}
.csparam tone_on_2={tone_on_2}
.csparam tone_off_2={tone_off_2}
.csparam supply={vdd}

* LOGIC SUPPLY
* vddd and vssd each return through 1 ohm and 1 nH (a bond wire with its pad) to vdd and to
* ground. 1 pF between them stands for the logic's own cell and wiring capacitance.
Rddd vdd vddd_bond 1
Lddd vddd_bond vddd 1n
Rssd vssd vssd_bond 1
Lssd vssd_bond 0 1n
Clogic vddd vssd 1p

* CONTROLLER INPUTS
* Each input comes from the controller through 50 ohm onto a pad of 200 fF, with 150 ps edges
* at the source.
Vclk clk_source 0 dc 0 pulse(0 {vdd} 4.925n 0.15n 0.15n 4.85n 10n)
Vrst rst_source 0 dc 0 pwl(0 0 1.925n 0 2.075n {vdd})
Vreq req_source 0 dc 0 pwl(0 0 149.925n 0 150.075n {vdd} 299.925n {vdd} 300.075n 0)
Vchirp chirp_source 0 dc 0 pwl(0 0 126.925n 0 127.075n {vdd} 166.925n {vdd} 167.075n 0
+ 276.925n 0 277.075n {vdd} 316.925n {vdd} 317.075n 0)
Rclk clk_source clk 50
Rrst rst_source rst_n 50
Rreq req_source lowgain_req 50
Rchirp chirp_source chirp_active 50
Cclk clk vssd 200f
Crst rst_n vssd 200f
Creq lowgain_req vssd 200f
Cchirp chirp_active vssd 200f

* GAIN CONTROL LOGIC
* The image holds the netlist that the kit's OpenROAD flow routed (make cosim), with the kit's
* cell models at zero delay. The bridges switch at vdd/2 with no unknown band: a clock passing
* through x would clock the kit's flip-flop models twice. Every bridge delay is set, because
* XSPICE defaults to 1 ns.
Ainputs [clk rst_n lowgain_req chirp_active] [dclk drst dreq dchirp] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
Alogic [dclk drst dreq dchirp] [dlowgain dready] gain_ctrl
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/remneut_gain_ctrl_cosim.vvp"] delay=1p
Aoutputs [dlowgain dready] [lowgain_drive ready] output_bridge
.model output_bridge dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p
Rready ready 0 1meg

* OUTPUT CELL
* A dac_bridge swings between fixed levels, while the flip-flop behind the buffer swings between
* vddd and vssd, which move on their bond wires. Bdrive scales the bridge's output onto those
* rails. It is the one behavioural source at the boundary between the logic and the transistors,
* and no other net of the logic or the amplifier is driven by one.
Bdrive buffer_in vssd V = v(lowgain_drive) * (v(vddd) - v(vssd))
Xbuffer lowgain buffer_in vddd vssd sg13g2_buf_4

* SOURCE AND LOAD
* -40 dBm available from 100 ohm differential: emf_peak = sqrt(8 * 100 * 1e-7)
.func ramp(x) {x <= 0 ? 0 : (x >= 1 ? 1 : sin(pi/2*x)^2)}
.func window(t, on, off) {ramp((t - on)/tone_ramp) - ramp((t - off)/tone_ramp)}
Bemf emf 0 V = 8.944m * sin(2*pi*24.125e9*time)
+ * (window(time, tone_on_1, tone_off_1) + window(time, tone_on_2, tone_off_2))
Esourcep emfp 0 emf 0 0.5
Esourcen emfn 0 emf 0 -0.5
Rsourcep emfp rfinp 50
Rsourcen emfn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50
Eout out 0 rfoutp rfoutn 1

.save v(emf) v(out) v(lowgain) v(vddd) v(vssd) v(ready) v(chirp_active) v(iref) i(vamp)
.save v(xdut.bp) v(xdut.bn) v(xdut.cp) v(xdut.cn)

* While the tone runs, truncation error holds the steps near 0.8 ps, and the high-gain figure
* came within 0.03 dB of the function bench (1 ps steps) at typical. tmax keeps the record fine
* enough for the 30 GHz edge of the common-mode band where the tone is off.
.tran 1p {t_stop} {t_record} 4p

.control
run

* RECORD
let edge = v(lowgain) - 0.5*(v(vddd) + v(vssd))
let cm_base = 0.5*(v(xdut.bp) + v(xdut.bn))
let cm_coll = 0.5*(v(xdut.cp) + v(xdut.cn))
let iamp = i(vamp)
set wr_singlescale
set wr_vecnames
wrdata modechange.dat v(emf) v(out) edge v(ready) v(chirp_active) cm_base cm_coll iamp v(iref)
echo "f0 24.125e9" > modechange.txt
echo "t_record $&t_record" >> modechange.txt
echo "t_stop $&t_stop" >> modechange.txt
echo "vdd $&supply" >> modechange.txt
echo "tone_ramp $&tone_ramp" >> modechange.txt
echo "tone_on_1 $&tone_on_1" >> modechange.txt
echo "tone_off_1 $&tone_off_1" >> modechange.txt
echo "tone_on_2 $&tone_on_2" >> modechange.txt
echo "tone_off_2 $&tone_off_2" >> modechange.txt
echo "changes 2" >> modechange.txt
.endc
.end
