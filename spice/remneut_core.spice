* remneut core: pair, base feed and replica mirror, the drawn part
.subckt remneut_core bp bn cp cn iref vss
Xpair bp bn cp cn vss remneut_pair
Xfeed iref bp bn vss remneut_feed
Xmirror iref vss remneut_mirror

.ends remneut_core
