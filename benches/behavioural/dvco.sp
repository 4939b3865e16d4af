* Behavioural stand-in for dvco (not a product cell): two integrators x, y in quadrature,
* dx/dt = -w y + a x (1 - r^2), dy/dt = w x + a y (1 - r^2), r^2 = x^2 + y^2, w = 2 pi f.
* f = f0 + kv (vctl - vref); the sign of kv follows the transistor oscillator's.
.subckt dvco g1p g1n g3p g3n d4p d4n vctl vref band0 band1 band2 osc_en ib_osc vdd vss
+ f0=6.4e9 kv=0.64e9 amp=0.25 vcm_d=1.1 vcm_g=0.7
cx x vss 1p ic=1
cy y vss 1p ic=0
bx vss x i = 1e-12*(-2*pi*({f0}+{kv}*(v(vctl)-v(vref)))*v(y) + 2e9*v(x)*(1-v(x)*v(x)-v(y)*v(y)))
by vss y i = 1e-12*( 2*pi*({f0}+{kv}*(v(vctl)-v(vref)))*v(x) + 2e9*v(y)*(1-v(x)*v(x)-v(y)*v(y)))
* d4 is the drain line's end: taken as the reference phase x
bd4p d4p vss v = {vcm_d} + {amp}*v(x)
bd4n d4n vss v = {vcm_d} - {amp}*v(x)
* g1 lags d4 by 3 sections less a half period: place I on x advanced by 45 deg, Q 90 deg after
bg1p g1p vss v = {vcm_g} + {amp}*0.7071*(v(x)+v(y))
bg1n g1n vss v = {vcm_g} - {amp}*0.7071*(v(x)+v(y))
bg3p g3p vss v = {vcm_g} + {amp}*0.7071*(v(x)-v(y))
bg3n g3n vss v = {vcm_g} - {amp}*0.7071*(v(x)-v(y))
.ends dvco
