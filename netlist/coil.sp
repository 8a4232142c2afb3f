.subckt coil a b l=100p q=15 cp=2f
.param w0 = '2*3.14159265*60e9'
.param r60 = 'w0*l/q'          $ series resistance that gives Q at 60 GHz
.param rdc = 'r60/4'           $ DC resistance, a quarter of r60
.param rskin = '2*(r60 - rdc)' $ skin branch, corner at 60 GHz
.param lskin = 'rskin/w0'

* SERIES PATH
Lmain a m1 'l - lskin/2'
Rdc m1 m2 'rdc'
Rskin m2 b 'rskin'
Lskin m2 b 'lskin'

* END CAPACITANCE
Ca a 0 'cp'
Cb b 0 'cp'
.ends coil
