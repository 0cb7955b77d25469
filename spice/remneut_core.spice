* remneut core: pair, base feed, replica mirror and base step branch, the drawn part
.subckt remneut_core bp bn cp cn iref lowgain vss
Xpair bp bn cp cn vss remneut_pair
Xfeed iref bp bn vss remneut_feed
Xmirror iref vss remneut_mirror
Xstep_base bp bn lowgain vss remneut_step_base
.ends remneut_core
