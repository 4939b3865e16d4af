* bias_en gates only the nine load mirrors, never the core, its start-up or vref.
* gm of MN1 is 1/RS, so blocks biased from ib_* track 1/R of the loop filter's rppd.
* vref is vdd/2: it tracks the supply, not process or temperature.

.subckt bias_gen bias_en ib_osc ib_ss ib_fll ib_div ib_qi ib_qq ib_cmp ib_lf ib_c2c vref vdd vss

* core
* MN1: W/L = 1 with L = 2u: long for matching and low lambda; Vov about 0.25 V at 25 uA
XMN1 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
* MN2: K = 4 copies of MN1's finger (ratio exact by construction), source on RS
XMN2 pb nb ns vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.2p as=1.8p pd=5.2u ps=7.8u
* RS: rppd about 7 kohm, w = 1u for matching; l set on benches/bias_gen.sp for 25 uA at typical
XRS ns vss vss rppd w=1u l=26.8u b=0
* MP1 (diode) / MP2: W/L = 8 at L = 1u so Vsg stays near 0.6 V (headroom at 1.14 V)
XMP1 pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u
XMP2 nb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ad=1.2p as=2.4p pd=4.6u ps=9.2u
* CP: holds pb (supply-coupled: pb follows vdd) and damps the core's feedback loop; 0.5 pF
XCP vdd pb cap_cmim w=18u l=18u

* start-up
* MS2: weak pull-up, long L so it gives < 1 uA at any corner
XMS2 su vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
* MS3: copy of MN1, sinks about 25 uA once the core runs and keeps su near vss
XMS3 su nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=2.6u ps=2.6u
* MS1: kick device, pulls pb down while su is high; small, since only the kick matters
XMS1 pb su vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u

* enable of the load mirrors
* MIN/MIP: bias_en inverter (minimum-size logic, loads only the TG's PMOS gate)
XMIN enb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.1u ps=1.1u
XMIP enb bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
* MT1/MT2: TG pb-pm; carries only gate charge, so small; L = 0.13u keeps it fast
XMT1 pm bias_en pb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
XMT2 pm enb pb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u
* MPU: ties pm to vdd while bias_en = 0, turning all outputs off
XMPU pm bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=1.6u ps=1.6u

* outputs: 2x MP1 each (four of MP1's 4u fingers) = 50 uA; drain sits near the load's
* diode Vgs (about 0.6 V), close to MP1's own Vsd, so the copy error stays small
XMO1 ib_osc pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XMO2 ib_ss  pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XMO3 ib_fll pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XMO4 ib_div pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XMO5 ib_qi  pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XMO6 ib_qq  pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XMO7 ib_cmp pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
XMO8 ib_lf  pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
* MO9: cml2cmos has its own diode, so it needs its own 50 uA (sharing ib_div would halve both)
XMO9 ib_c2c pm vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.4p as=3.6p pd=9.2u ps=13.8u
* cwpm: pm route to nine outputs spread over the floorplan, about 100 um of M2: 20 fF
cwpm pm vss 20f

* vref = vdd/2
* RV1/RV2: equal rppd, about 8 kohm each (75 uA at 1.2 V); equal geometry, so the ratio is exact
XRV1 vdd vref vss rppd w=1u l=30u b=0
XRV2 vref vss vss rppd w=1u l=30u b=0
* CV: 2 pF to vss holds vref against the steering pair's gate kicks and the precharge switch
XCV vref vss cap_cmim w=36.5u l=36.5u
.ends bias_gen
