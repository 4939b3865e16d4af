* ref_buf unit bench: crossing of ref and refb, duty, delay, edges and supply current
* one copy from a sine and one from a square, each loaded by its next stages

.include corner.inc
.include circuits/ref_buf.sp
.include circuits/ref_div2.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

vvdd vdd 0 {vdd}
vds vdds 0 {vdd}
vdq vddq 0 {vdd}
* sine through 50 ohm
vsin sgen 0 dc 0 sin(0 0.4 200meg)
rsin sgen sin 50
* square through 50 ohm, 100 ps edges, same phase as the sine's zero crossings
vsq qgen 0 dc 0 pulse(-0.4 0.4 -50p 100p 100p 2.4n 5n)
rsq qgen sq 50

xs sin refs refbs vdds 0 ref_buf
xq sq refq refbq vddq 0 ref_buf

* loads of the sine copy
xdivs refs clks vdd 0 ref_div2
xcks ckls clks vdd 0 sg13g2_buf_4
xpfds pq1 pqn1 refs 0 vdd vdd 0 sg13g2_dfrbp_1
xsa1 sl1 refs vdd 0 sg13g2_inv_4
xsa2 sl2 refs vdd 0 sg13g2_inv_4
xsb1 sl3 refbs vdd 0 sg13g2_inv_4
xsb2 sl4 refbs vdd 0 sg13g2_inv_4
cwrs refs 0 20f
cwrbs refbs 0 20f
* loads of the square copy
xdivq refq clkq vdd 0 ref_div2
xckq cklq clkq vdd 0 sg13g2_buf_4
xpfdq pq2 pqn2 refq 0 vdd vdd 0 sg13g2_dfrbp_1
xqa1 ql1 refq vdd 0 sg13g2_inv_4
xqa2 ql2 refq vdd 0 sg13g2_inv_4
xqb1 ql3 refbq vdd 0 sg13g2_inv_4
xqb2 ql4 refbq vdd 0 sg13g2_inv_4
cwrq refq 0 20f
cwrbq refbq 0 20f

.options method=trap
.control
set num_threads=1
option seed=1
tran 1p 30n 0 2p
let vh = v(vdd)[0]/2
set vh = "$&vh"
meas tran s_rr when v(refs)=$vh rise=1 td=20n
meas tran s_bf when v(refbs)=$vh fall=1 td=20n
meas tran s_rf when v(refs)=$vh fall=1 td=20n
meas tran s_br when v(refbs)=$vh rise=1 td=20n
meas tran s_in when v(sin)=0 rise=1 td=20n
meas tran s_rr2 when v(refs)=$vh rise=2 td=20n
meas tran q_rr when v(refq)=$vh rise=1 td=20n
meas tran q_bf when v(refbq)=$vh fall=1 td=20n
meas tran q_rf when v(refq)=$vh fall=1 td=20n
meas tran q_br when v(refbq)=$vh rise=1 td=20n
meas tran q_in when v(sq)=0 rise=1 td=20n
let v20 = v(vdd)[0]*0.2
let v80 = v(vdd)[0]*0.8
set v20 = "$&v20"
set v80 = "$&v80"
meas tran s_r20 when v(refs)=$v20 rise=1 td=20n
meas tran s_r80 when v(refs)=$v80 rise=1 td=20n
meas tran idd_s avg i(vds) from=20n to=30n
meas tran idd_q avg i(vdq) from=20n to=30n
let sine_skew_rise_ps = (s_rr - s_bf)*1e12
let sine_skew_fall_ps = (s_br - s_rf)*1e12
let sine_duty_pct = ((s_rf gt s_rr) ? (s_rf - s_rr) : (s_rf - s_rr + 5e-9))/5e-9*100
let sine_delay_ps = ((s_rr gt s_in) ? (s_rr - s_in) : (s_rr2 - s_in))*1e12
let sine_rise_ps = (s_r80 - s_r20)*1e12
let sq_skew_rise_ps = (q_rr - q_bf)*1e12
let sq_skew_fall_ps = (q_br - q_rf)*1e12
let sq_duty_pct = ((q_rf gt q_rr) ? (q_rf - q_rr) : (q_rf - q_rr + 5e-9))/5e-9*100
let sine_idd_ua = -idd_s*1e6
let sq_idd_ua = -idd_q*1e6
print sine_skew_rise_ps sine_skew_fall_ps sine_duty_pct sine_delay_ps sine_rise_ps sine_idd_ua
print sq_skew_rise_ps sq_skew_fall_ps sq_duty_pct sq_idd_ua
.endc
.end
