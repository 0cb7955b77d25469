* remneut top level
.subckt remneut rfinp rfinn rfoutp rfoutn iref vdd vss
Xmatch_in rfinp rfinn bp bn vss remneut_match_in
Xcore bp bn cp cn iref vss remneut_core
Xmatch_out cp cn rfoutp rfoutn vdd vss remneut_match_out
.ends remneut
