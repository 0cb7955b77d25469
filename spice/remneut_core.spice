* remneut core: pair, base feed and replica mirror, the drawn part
.subckt remneut_core bp bn cp cn iref vss
Xpair bp bn cp cn vss remneut_pair
Xfeed iref bp bn vss remneut_feed
Xmirror iref vss remneut_mirror

* WIRE LOAD ESTIMATES
* Estimates for the undrawn core, to be removed cell by cell as each cell is extracted.
Cwire_bp bp vss 3f
Cwire_bn bn vss 3f
Cwire_cp cp vss 3f
Cwire_cn cn vss 3f
Cwire_cbp cp bp 0.5f
Cwire_cbn cn bn 0.5f
.ends remneut_core
