* Lumped coil or line: series L with a DC resistance and a skin-effect branch,
* shunt C to ground at each end. The skin branch (rskin parallel lskin) has its
* corner at 60 GHz, so the series resistance there is exactly w0*l/q and falls
* towards rdc at low frequency, which keeps the low-band Q realistic (review R10).
.subckt coil a b l=100p q=15 cp=2f
.param w0 = '2*3.14159265*60e9'
.param r60 = 'w0*l/q'
.param rdc = 'r60/4'
.param rskin = '2*(r60 - rdc)'
.param lskin = 'rskin/w0'

* series path
Lmain a m1 'l - lskin/2'
Rdc m1 m2 'rdc'
Rskin m2 b 'rskin'
Lskin m2 b 'lskin'

* end capacitance
Ca a 0 'cp'
Cb b 0 'cp'
.ends coil
