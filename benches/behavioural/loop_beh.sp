* Fortiq sub-sampling loop of behavioural stand-ins, from a preset vctl with a phase error.
* Not a signed-off run: it closes the loop of the Fortiq architecture's figures (Kvco 0.64 GHz/V,
* Gm 5 uS, R 4.8 kohm, C1 52 pF, C2 1.1 pF) to check the loop's sign and settling time.
.include dvco.sp
.include ss_sampler.sp
.include ss_pump.sp
.include loop_filter.sp
.param vdd=1.2 tstep=25p gms=-5u
vdd vdd 0 {vdd}
vref vref 0 0.6
* reference through 50 ohm with 50 ps edges; its rising edge sits tstep after a rising zero
* crossing of d4 (x = cos(wt) rises through 0 at 0.75 of a period)
vr refs 0 pulse(0 {vdd} {0.75*156.25p + 3*156.25p + tstep - 25p} 50p 50p 2.45n 5n)
rr refs ref 50
cr ref 0 5f
vrb refbs 0 pulse({vdd} 0 {0.75*156.25p + 3*156.25p + tstep - 25p} 50p 50p 2.45n 5n)
rrb refbs refb 50
crb refb 0 5f
xosc g1p g1n g3p g3n d4p d4n vctl vref 0 0 0 vdd ibo vdd 0 dvco
rib ibo 0 10k
xs d4p d4n refb ref hp hn vdd 0 ss_sampler
xd d4p d4n ref refb dp dn vdd 0 ss_sampler
xp hp hn ref 0 vctl vdd 0 ss_pump gms={gms}
xf vctl vref 0 0 hi lo vdd 0 loop_filter
.ic v(vctl)=0.6 v(xf.c1)=0.6
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 400n 0 1p uic
wrdata loop_beh.wrdata v(d4p) v(d4n) v(ref) v(vctl)
.endc
.end
