* Kedrin operating point, shared by every deck and Python bench

* control common mode and window (vd = vcnt - vcntb)
.param vcm=0.9
.param vwin=0.25
.param vlock=0.20

* reference
.param fref=250e6
.param fref_min=200e6
.param fref_max=300e6
.param tedge=60p
.param rsource=50

* loads
.param cadc=100f
