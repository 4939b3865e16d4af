* One inversion in the loop (design-review R1): non-inverting pairs and the crossed return
* d4+ -> g0-, d4- -> g0+.
* cg0p and cg0n are the couplers' gate-side plates, tied to g0 by the parent, so a bench may
* break the loop there.
* Coils are pi models with series R for Q = 11 at 6.4 GHz. The tap sits 0.15 of a section from
* its start: the fine range grows with the length after it, and the 720-degree mode falls.

.subckt dvco_lines g0p g0n ga1p ga1n g1p g1n ga2p ga2n g2p g2n ga3p ga3n g3p g3n ga4p ga4n g4p g4n d0p d0n da1p da1n d1p d1n da2p da2n d2p d2n da3p da3n d3p d3n da4p da4n d4p d4n cg0p cg0n vdd vss
* gate line, side p
* g1ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 1, to the tap
Lg1ap g0p g1ap_m 0.142n
Rg1ap g1ap_m ga1p 0.518
Cg1apa g0p vss 5f
Cg1apb ga1p vss 5f
* g1bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 1, tap to node (l_t)
Lg1bp ga1p g1bp_m 0.803n
Rg1bp g1bp_m g1p 2.936
Cg1bpa ga1p vss 5f
Cg1bpb g1p vss 5f
* g2ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 2, to the tap
Lg2ap g1p g2ap_m 0.142n
Rg2ap g2ap_m ga2p 0.518
Cg2apa g1p vss 5f
Cg2apb ga2p vss 5f
* g2bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 2, tap to node (l_t)
Lg2bp ga2p g2bp_m 0.803n
Rg2bp g2bp_m g2p 2.936
Cg2bpa ga2p vss 5f
Cg2bpb g2p vss 5f
* g3ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 3, to the tap
Lg3ap g2p g3ap_m 0.142n
Rg3ap g3ap_m ga3p 0.518
Cg3apa g2p vss 5f
Cg3apb ga3p vss 5f
* g3bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 3, tap to node (l_t)
Lg3bp ga3p g3bp_m 0.803n
Rg3bp g3bp_m g3p 2.936
Cg3bpa ga3p vss 5f
Cg3bpb g3p vss 5f
* g4ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 4, to the tap
Lg4ap g3p g4ap_m 0.142n
Rg4ap g4ap_m ga4p 0.518
Cg4apa g3p vss 5f
Cg4apb ga4p vss 5f
* g4bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 4, tap to node (l_t)
Lg4bp ga4p g4bp_m 0.803n
Rg4bp g4bp_m g4p 2.936
Cg4bpa ga4p vss 5f
Cg4bpb g4p vss 5f
* gate line, side n
* g1an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 1, to the tap
Lg1an g0n g1an_m 0.142n
Rg1an g1an_m ga1n 0.518
Cg1ana g0n vss 5f
Cg1anb ga1n vss 5f
* g1bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 1, tap to node (l_t)
Lg1bn ga1n g1bn_m 0.803n
Rg1bn g1bn_m g1n 2.936
Cg1bna ga1n vss 5f
Cg1bnb g1n vss 5f
* g2an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 2, to the tap
Lg2an g1n g2an_m 0.142n
Rg2an g2an_m ga2n 0.518
Cg2ana g1n vss 5f
Cg2anb ga2n vss 5f
* g2bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 2, tap to node (l_t)
Lg2bn ga2n g2bn_m 0.803n
Rg2bn g2bn_m g2n 2.936
Cg2bna ga2n vss 5f
Cg2bnb g2n vss 5f
* g3an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 3, to the tap
Lg3an g2n g3an_m 0.142n
Rg3an g3an_m ga3n 0.518
Cg3ana g2n vss 5f
Cg3anb ga3n vss 5f
* g3bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 3, tap to node (l_t)
Lg3bn ga3n g3bn_m 0.803n
Rg3bn g3bn_m g3n 2.936
Cg3bna ga3n vss 5f
Cg3bnb g3n vss 5f
* g4an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 4, to the tap
Lg4an g3n g4an_m 0.142n
Rg4an g4an_m ga4n 0.518
Cg4ana g3n vss 5f
Cg4anb ga4n vss 5f
* g4bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 4, tap to node (l_t)
Lg4bn ga4n g4bn_m 0.803n
Rg4bn g4bn_m g4n 2.936
Cg4bna ga4n vss 5f
Cg4bnb g4n vss 5f
* drain line, side p
* d1ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 1, to the tap
Ld1ap d0p d1ap_m 0.142n
Rd1ap d1ap_m da1p 0.518
Cd1apa d0p vss 5f
Cd1apb da1p vss 5f
* d1bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 1, tap to node (l_t)
Ld1bp da1p d1bp_m 0.803n
Rd1bp d1bp_m d1p 2.936
Cd1bpa da1p vss 5f
Cd1bpb d1p vss 5f
* d2ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 2, to the tap
Ld2ap d1p d2ap_m 0.142n
Rd2ap d2ap_m da2p 0.518
Cd2apa d1p vss 5f
Cd2apb da2p vss 5f
* d2bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 2, tap to node (l_t)
Ld2bp da2p d2bp_m 0.803n
Rd2bp d2bp_m d2p 2.936
Cd2bpa da2p vss 5f
Cd2bpb d2p vss 5f
* d3ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 3, to the tap
Ld3ap d2p d3ap_m 0.142n
Rd3ap d3ap_m da3p 0.518
Cd3apa d2p vss 5f
Cd3apb da3p vss 5f
* d3bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 3, tap to node (l_t)
Ld3bp da3p d3bp_m 0.803n
Rd3bp d3bp_m d3p 2.936
Cd3bpa da3p vss 5f
Cd3bpb d3p vss 5f
* d4ap: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 4, to the tap
Ld4ap d3p d4ap_m 0.142n
Rd4ap d4ap_m da4p 0.518
Cd4apa d3p vss 5f
Cd4apb da4p vss 5f
* d4bp: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 4, tap to node (l_t)
Ld4bp da4p d4bp_m 0.803n
Rd4bp d4bp_m d4p 2.936
Cd4bpa da4p vss 5f
Cd4bpb d4p vss 5f
* drain line, side n
* d1an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 1, to the tap
Ld1an d0n d1an_m 0.142n
Rd1an d1an_m da1n 0.518
Cd1ana d0n vss 5f
Cd1anb da1n vss 5f
* d1bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 1, tap to node (l_t)
Ld1bn da1n d1bn_m 0.803n
Rd1bn d1bn_m d1n 2.936
Cd1bna da1n vss 5f
Cd1bnb d1n vss 5f
* d2an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 2, to the tap
Ld2an d1n d2an_m 0.142n
Rd2an d2an_m da2n 0.518
Cd2ana d1n vss 5f
Cd2anb da2n vss 5f
* d2bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 2, tap to node (l_t)
Ld2bn da2n d2bn_m 0.803n
Rd2bn d2bn_m d2n 2.936
Cd2bna da2n vss 5f
Cd2bnb d2n vss 5f
* d3an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 3, to the tap
Ld3an d2n d3an_m 0.142n
Rd3an d3an_m da3n 0.518
Cd3ana d2n vss 5f
Cd3anb da3n vss 5f
* d3bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 3, tap to node (l_t)
Ld3bn da3n d3bn_m 0.803n
Rd3bn d3bn_m d3n 2.936
Cd3bna da3n vss 5f
Cd3bnb d3n vss 5f
* d4an: 0.142 nH, Q 11 at 6.4 GHz -> 0.52 ohm; section 4, to the tap
Ld4an d3n d4an_m 0.142n
Rd4an d4an_m da4n 0.518
Cd4ana d3n vss 5f
Cd4anb da4n vss 5f
* d4bn: 0.803 nH, Q 11 at 6.4 GHz -> 2.94 ohm; section 4, tap to node (l_t)
Ld4bn da4n d4bn_m 0.803n
Rd4bn d4bn_m d4n 2.936
Cd4bna da4n vss 5f
Cd4bnb d4n vss 5f
* estimated wire loads (10 fF: about 100 um of 2 um wide top metal to each tap)
cw_g0p g0p vss 10f
cw_ga1p ga1p vss 10f
cw_g1p g1p vss 10f
cw_ga2p ga2p vss 10f
cw_g2p g2p vss 10f
cw_ga3p ga3p vss 10f
cw_g3p g3p vss 10f
cw_ga4p ga4p vss 10f
cw_g4p g4p vss 10f
cw_g0n g0n vss 10f
cw_ga1n ga1n vss 10f
cw_g1n g1n vss 10f
cw_ga2n ga2n vss 10f
cw_g2n g2n vss 10f
cw_ga3n ga3n vss 10f
cw_g3n g3n vss 10f
cw_ga4n ga4n vss 10f
cw_g4n g4n vss 10f
cw_d0p d0p vss 10f
cw_da1p da1p vss 10f
cw_d1p d1p vss 10f
cw_da2p da2p vss 10f
cw_d2p d2p vss 10f
cw_da3p da3p vss 10f
cw_d3p d3p vss 10f
cw_da4p da4p vss 10f
cw_d4p d4p vss 10f
cw_d0n d0n vss 10f
cw_da1n da1n vss 10f
cw_d1n d1n vss 10f
cw_da2n da2n vss 10f
cw_d2n d2n vss 10f
cw_da3n da3n vss 10f
cw_d3n d3n vss 10f
cw_da4n da4n vss 10f
cw_d4n d4n vss 10f
* line padding: cap_cmim to vss, sets the line's C per section with the devices and bank. The gate
* taps carry none: the 80u pair gates and the bank fill them.
xcp_g0p g0p vss cap_cmim w=5.16u l=5.16u  ; 40 fF padding
xcp_g1p g1p rq_g1p cap_cmim w=8.56u l=8.56u  ; 110 fF padding, lossy above f0
xrq_g1p rq_g1p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_g2p g2p rq_g2p cap_cmim w=8.56u l=8.56u  ; 110 fF padding, lossy above f0
xrq_g2p rq_g2p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_g3p g3p rq_g3p cap_cmim w=8.56u l=8.56u  ; 110 fF padding, lossy above f0
xrq_g3p rq_g3p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_g4p g4p rq_g4p cap_cmim w=5.16u l=5.16u  ; 40 fF padding, lossy above f0
xrq_g4p rq_g4p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_g0n g0n vss cap_cmim w=5.16u l=5.16u  ; 40 fF padding
xcp_g1n g1n rq_g1n cap_cmim w=8.56u l=8.56u  ; 110 fF padding, lossy above f0
xrq_g1n rq_g1n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_g2n g2n rq_g2n cap_cmim w=8.56u l=8.56u  ; 110 fF padding, lossy above f0
xrq_g2n rq_g2n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_g3n g3n rq_g3n cap_cmim w=8.56u l=8.56u  ; 110 fF padding, lossy above f0
xrq_g3n rq_g3n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_g4n g4n rq_g4n cap_cmim w=5.16u l=5.16u  ; 40 fF padding, lossy above f0
xrq_g4n rq_g4n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d0p d0p vss cap_cmim w=5.16u l=5.16u  ; 40 fF padding
xcp_da1p da1p vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_da2p da2p vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_da3p da3p vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_da4p da4p vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_d1p d1p rq_d1p cap_cmim w=9.31u l=9.31u  ; 130 fF padding, lossy above f0
xrq_d1p rq_d1p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d2p d2p rq_d2p cap_cmim w=9.31u l=9.31u  ; 130 fF padding, lossy above f0
xrq_d2p rq_d2p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d3p d3p rq_d3p cap_cmim w=9.31u l=9.31u  ; 130 fF padding, lossy above f0
xrq_d3p rq_d3p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d4p d4p rq_d4p cap_cmim w=5.16u l=5.16u  ; 40 fF padding, lossy above f0
xrq_d4p rq_d4p vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d0n d0n vss cap_cmim w=5.16u l=5.16u  ; 40 fF padding
xcp_da1n da1n vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_da2n da2n vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_da3n da3n vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_da4n da4n vss cap_cmim w=4.47u l=4.47u  ; 30 fF padding
xcp_d1n d1n rq_d1n cap_cmim w=9.31u l=9.31u  ; 130 fF padding, lossy above f0
xrq_d1n rq_d1n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d2n d2n rq_d2n cap_cmim w=9.31u l=9.31u  ; 130 fF padding, lossy above f0
xrq_d2n rq_d2n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d3n d3n rq_d3n cap_cmim w=9.31u l=9.31u  ; 130 fF padding, lossy above f0
xrq_d3n rq_d3n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
xcp_d4n d4n rq_d4n cap_cmim w=5.16u l=5.16u  ; 40 fF padding, lossy above f0
xrq_d4n rq_d4n vss vss rppd w=16u l=1.27u  ; 25 ohm: with the padding, loss rises as f^2 (damps the 720-degree mode)
* gate-line termination at g4: rppd 50 ohm (4u x 0.5u) to the gate bias vbg
xrtg_p g4p vbg vss rppd w=4u l=0.5u  ; 50 ohm matches the line
xrtg_n g4n vbg vss rppd w=4u l=0.5u  ; 50 ohm matches the line
* gate bias vbg = 0.79 vdd from an rppd divider (0.97 k / 3.64 k, 260 uA), bypassed. The pairs'
* headroom at a crest is about vdd - vbg - (drain + gate swings) + Vt, the tails' about vbg - Vgs -
* Vdsat; 0.79 vdd splits the slow corner's margin between them. The gate line's common mode is pulled
* down as the oscillation builds and returns through this divider (765 ohm Thevenin, 10 ns).
xrbg1 vdd vbg vss rppd w=5u l=18.6u  ; 0.97 kohm
xrbg2 vbg vss vss rppd w=5u l=70u  ; 3.64 kohm
xcbg vbg vss cap_cmim w=40u l=40u  ; 2.4 pF: vbg stays an AC ground for both terminations
* drain-line termination at d0: rppd 50 ohm through cap_cmim to vdd (AC only)
xrtd_p d0p tdp vss rppd w=4u l=0.5u  ; 50 ohm
xrtd_n d0n tdn vss rppd w=4u l=0.5u  ; 50 ohm
xctd_p tdp vdd cap_cmim w=36u l=36u  ; 2 pF: 12 ohm at 6.4 GHz, blocks DC
xctd_n tdn vdd cap_cmim w=36u l=36u  ; 2 pF: 12 ohm at 6.4 GHz, blocks DC
* drain DC through a choke at d0 (pi-model coil, Q 11), about 120 ohm at 6.4 GHz
* chp: 2 nH, Q 11 at 6.4 GHz -> 7.31 ohm; choke, side p
Lchp vdd chp_m 2n
Rchp chp_m d0p 7.311
Cchpa vdd vss 5f
Cchpb d0p vss 5f
* chn: 2 nH, Q 11 at 6.4 GHz -> 7.31 ohm; choke, side n
Lchn vdd chn_m 2n
Rchn chn_m d0n 7.311
Cchna vdd vss 5f
Cchnb d0n vss 5f
* crossed AC couplers: the loop's one inversion
xcc_p d4p cg0n cap_cmim w=36u l=36u  ; 1.9 pF: d4+ -> g0-
xcc_n d4n cg0p cap_cmim w=36u l=36u  ; 1.9 pF: d4- -> g0+
* dummy tap loads on g0, g2, g4: a copy of quad_buf's tap stage (its XM1/XM2, w 4u l 0.13u
* ng 4, common source, sources on vss, drains on 700 ohm rppd to vdd), so each gate-line tap sees the
* buffer's gate C with the same Miller share (Fortiq architecture, Oscillator: C per tap equal
* within 2%). Their drains stop at the resistors (the buffer's 250 fF couplers are left out).
xmdu0p du0n g0p vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u  ; copy of quad_buf XM1
xmdu0n du0p g0n vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u  ; copy of quad_buf XM2
xrdu0n vdd du0n vss rppd w=1u l=2.7u  ; 700 ohm, as quad_buf XR1
xrdu0p vdd du0p vss rppd w=1u l=2.7u  ; 700 ohm, as quad_buf XR2
xmdu2p du2n g2p vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u  ; copy of quad_buf XM1
xmdu2n du2p g2n vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u  ; copy of quad_buf XM2
xrdu2n vdd du2n vss rppd w=1u l=2.7u  ; 700 ohm, as quad_buf XR1
xrdu2p vdd du2p vss rppd w=1u l=2.7u  ; 700 ohm, as quad_buf XR2
xmdu4p du4n g4p vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u  ; copy of quad_buf XM1
xmdu4n du4p g4n vss vss sg13_lv_nmos w=4u l=0.13u ng=4 ad=0.6p as=0.9p pd=3.2u ps=4.8u  ; copy of quad_buf XM2
xrdu4n vdd du4n vss rppd w=1u l=2.7u  ; 700 ohm, as quad_buf XR1
xrdu4p vdd du4p vss rppd w=1u l=2.7u  ; 700 ohm, as quad_buf XR2
.ends dvco_lines
