* remneut top level
.subckt remneut rfinp rfinn rfoutp rfoutn iref lowgain vdd vss
Xmatch_in rfinp rfinn bp bn vss remneut_match_in
Xcore bp bn cp cn iref lowgain vss remneut_core
Xmatch_out cp cn rfoutp rfoutn vdd vss remneut_match_out

* LOW-GAIN STEP, PORT BRANCH
Xstep_port rfinp rfinn lowgain vss remneut_step_port

* PORT WIRE ESTIMATES
* The core's extraction stops at its ports. About 20 um of upper metal to the undrawn coils and
* DC blocks is left, at roughly 0.1 fF/um.
Cwire_bp bp vss 2f
Cwire_bn bn vss 2f
Cwire_cp cp vss 2f
Cwire_cn cn vss 2f
.ends remneut
