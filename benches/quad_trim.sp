* quad_trim: quad_buf's skew trim alone, every code, from a 25 ohm 6.4 GHz tap source into 110 fF a side
* (run with benches/run_corners.sh quad_trim). delay_ps is the mean of the rising and falling crossings' shift from code 0.

.include corner.inc
.include circuits/quad_buf.sp
.param b0=0 b1=0 b2=0 b3=0
vdd vdd 0 {vdd}
vin1 sp 0 dc 0.7 sin(0.7 0.25 6.4e9 0 0 0)
vin2 sn 0 dc 0.7 sin(0.7 0.25 6.4e9 0 0 180)
rs1 sp inp 25
rs2 sn inn 25
iib vdd ib 50u
vt0 trim0 0 {b0*vdd}
vt1 trim1 0 {b1*vdd}
vt2 trim2 0 {b2*vdd}
vt3 trim3 0 {b3*vdd}
x1 inp inn ib 0 trim0 trim1 trim2 trim3 outp outn vdd 0 quad_buf
cl1 outp 0 110f
cl2 outn 0 110f
.control
set num_threads=1
option method=trap
let c = 0
let r0 = 0
let f0 = 0
while c < 16
  let b0 = c % 2
  let b1 = floor(c / 2) % 2
  let b2 = floor(c / 4) % 2
  let b3 = floor(c / 8) % 2
  alterparam b0=$&b0
  alterparam b1=$&b1
  alterparam b2=$&b2
  alterparam b3=$&b3
  reset
  tran 1p 4n 0 3p
  let vd = v(outp)-v(outn)
  meas tran r1 when vd=0 rise=20
  meas tran f1 when vd=0 fall=20
  meas tran pp pp vd from=3n to=3.9n
  if c = 0
    let r0 = r1
    let f0 = f1
  end
  let dr = (r1 - r0 + f1 - f0) * 0.5e12
  let df = (f1 - f0) * 1e12
  echo trim code $&c delay_ps $&dr fall_ps $&df pp_v $&pp
  let c = c + 1
end
.endc
.end
