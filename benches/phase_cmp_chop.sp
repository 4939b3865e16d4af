* phase_cmp_chop: the chop drive's m and mb in the whole cell, both values of inv (benches/run_corners.sh phase_cmp_chop)
* The XOR's inputs sit at the buffers' level without signal: the steering gates load m and mb the same way.

.include corner.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include circuits/phase_cmp.sp
.param vinv=0
vdd vdd 0 {vdd}
vcm cm 0 {vdd-0.25}
iib vdd ib 50u
vd4 dac4 0 {vdd}
* clk as ref_div2 gives it: its output inverter and 30 fF of wire, from a source with 50 ps edges
vs clks 0 pulse({vdd} 0 2n 50p 50p 4.95n 10n)
xdp clk clks vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 ad=0.3p as=0.6p pd=1.6u ps=3.2u
xdn clk clks 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
cwc clk 0 30f
* inv from a kit inverter, as from the logic's flop
vinvs invs 0 {(1-vinv)*vdd}
xiv inv invs vdd 0 sg13g2_inv_1
xpc cm cm cm cm inv clk ib 0 0 0 0 dac4 pe vdd 0 phase_cmp

.control
set num_threads=1
option method=trap
foreach iv 0 1
  alterparam vinv=$iv
  reset
  tran 1p 24n 0 2p
  let vh = v(vdd)[0] * 0.5
  let vlo = v(vdd)[0] * 0.1
  let vhi = v(vdd)[0] * 0.9
  let dmm = v(xpc.m) - v(xpc.mb)
  * clk rising near 12 ns (plates float), falling near 17 ns (decision)
  foreach k 0 1
    if $k eq 0
      set e = rise
      let td = 11e-9
    else
      set e = fall
      let td = 16e-9
    end
    meas tran tc when v(clk)=$&vh cross=1 td=$&td
    meas tran tf when v(xpc.rstb)=$&vh cross=1 td=$&td
    meas tran tx when dmm=0 cross=1 td=$&td
    meas tran tm when v(xpc.m)=$&vh cross=1 td=$&td
    meas tran tmb when v(xpc.mb)=$&vh cross=1 td=$&td
    meas tran vx find v(xpc.m) at=$&tx
    let delay_ps = (tx - tc) * 1e12
    let after_rstb_ps = (tx - tf) * 1e12
    let skew_ps = (tm - tmb) * 1e12
    echo clk_{$e}_inv{$iv}_delay_ps = $&delay_ps
    echo clk_{$e}_inv{$iv}_after_rstb_ps = $&after_rstb_ps
    echo clk_{$e}_inv{$iv}_skew_ps = $&skew_ps
    echo clk_{$e}_inv{$iv}_cross_v = $&vx
  end
  meas tran mr trig v(xpc.m) val=$&vlo rise=1 td=11n targ v(xpc.m) val=$&vhi rise=1 td=11n
  meas tran mf trig v(xpc.m) val=$&vhi fall=1 td=11n targ v(xpc.m) val=$&vlo fall=1 td=11n
  meas tran nr trig v(xpc.mb) val=$&vlo rise=1 td=11n targ v(xpc.mb) val=$&vhi rise=1 td=11n
  meas tran nf trig v(xpc.mb) val=$&vhi fall=1 td=11n targ v(xpc.mb) val=$&vlo fall=1 td=11n
  let mr = mr * 1e12
  let mf = mf * 1e12
  let nr = nr * 1e12
  let nf = nf * 1e12
  echo m_rise_inv{$iv}_ps = $&mr
  echo m_fall_inv{$iv}_ps = $&mf
  echo mb_rise_inv{$iv}_ps = $&nr
  echo mb_fall_inv{$iv}_ps = $&nf
end
rusage all
.endc
.end
