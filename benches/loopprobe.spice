remneut bias loop probe: double injection at the base of QR
.include supplies.spice

* The probed copy of the core is no cell of the configuration, so its leaf netlists come in
* here, from make netlist.
.include ../build/netlist/remneut_pair.spice
.include ../build/netlist/remneut_feed.spice
.include ../build/netlist/remneut_step_base.spice

* MIRROR WITH THE PROBE BREAK
* A copy of remneut_mirror with Rm8 ending at rm instead of the base of QR. signoff replaces
* project cells with its own netlists, so the copy must keep another name. tests/loopprobe.test
* holds this copy and probe_core equal to the schematic and to remneut_core.
.subckt probe_mirror vbias rm base vss
XQR vbias base vss vss npn13G2 Nx=1
XCff vbias rm cap_cmim w=5e-6 l=5e-6
XRm1 vbias m1 vss rppd w=0.5e-6 l=10e-6 b=0
XRm2 m1 m2 vss rppd w=0.5e-6 l=10e-6 b=0
XRm3 m2 m3 vss rppd w=0.5e-6 l=10e-6 b=0
XRm4 m3 m4 vss rppd w=0.5e-6 l=10e-6 b=0
XRm5 m4 m5 vss rppd w=0.5e-6 l=10e-6 b=0
XRm6 m5 m6 vss rppd w=0.5e-6 l=10e-6 b=0
XRm7 m6 m7 vss rppd w=0.5e-6 l=10e-6 b=0
XRm8 m7 rm vss rppd w=0.5e-6 l=10e-6 b=0
.ends probe_mirror

* CORE AND TOP WITH THE PROBED MIRROR
.subckt probe_core bp bn cp cn iref lowgain rm base vss
Xpair bp bn cp cn vss remneut_pair
Xfeed iref bp bn vss remneut_feed
Xmirror iref rm base vss probe_mirror
Xstep_base bp bn lowgain vss remneut_step_base
.ends probe_core

.subckt probe_top rfinp rfinn rfoutp rfoutn iref lowgain vdd rm base vss
Xmatch_in rfinp rfinn bp bn vss remneut_match_in
Xcore bp bn cp cn iref lowgain rm base vss probe_core
Xmatch_out cp cn rfoutp rfoutn vdd vss remneut_match_out
Xstep_port rfinp rfinn lowgain vss remneut_step_port
Cwire_bp bp vss 2f
Cwire_bn bn vss 2f
Cwire_cp cp vss 2f
Cwire_cn cn vss 2f
.ends probe_top

* PROBED AMPLIFIER
Xdut rfinp rfinn rfoutp rfoutn iref lowgain vdd rm base 0 probe_top
Vlowgain lowgain 0 dc 0

* SOURCE AND LOAD
Rsourcep rfinp 0 50
Rsourcen rfinn 0 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* PROBE
* The first sweep drives Vprobe in series, the second drives Iprobe into the break.
Vprobe base rm dc 0 ac 1
Iprobe 0 rm dc 0 ac 0

.control
op
let iref_a = i(vref)
let vbias = v(iref)
let ipair = -i(vdd)/2
print iref_a
print vbias
echo "iref $&iref_a" > loopprobe.txt
echo "ipair $&ipair" >> loopprobe.txt

* VOLTAGE INJECTION
ac dec 40 1e5 2e10
let v_rm = v(rm)
let v_base = v(base)

* CURRENT INJECTION
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e5 2e10
let vrm_re = real(ac1.v_rm)
let vrm_im = imag(ac1.v_rm)
let vbase_re = real(ac1.v_base)
let vbase_im = imag(ac1.v_base)
let iprobe_re = real(i(vprobe))
let iprobe_im = imag(i(vprobe))
set wr_singlescale
set wr_vecnames
wrdata loopprobe.dat vrm_re vrm_im vbase_re vbase_im iprobe_re iprobe_im
.endc
.end
