* ---------------------------------------------------------------------------
* pga_dcoc_filter.spice  offset-loop low-pass, R3 slow/fast, C0 and hold
* ---------------------------------------------------------------------------
.subckt pga_dcoc_filter VDD VSS VOP VON LPP LPN VCM FAST HOLD

* control buffers
* L 0.13: logic inverter, FAST to fb
xif_n fb   FAST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xif_p fb   FAST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.13: logic inverter, HOLD to hb
xih_n hb   HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xih_p hb   HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.13: logic inverter, hb to h
xih2_n h   hb   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xih2_p h   hb   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* glide reference: rppd into an NMOS diode, ~1.2 uA
xrr1 VDD   rr1  VSS rppd w=0.5u l=370u b=0
xrr2 rr1   rr2  VSS rppd w=0.5u l=370u b=0
xrr3 rr2   rr3  VSS rppd w=0.5u l=370u b=0
xrr4 rr3   nb   VSS rppd w=0.5u l=370u b=0
* L 8: glide reference diode, 8 units of 1u
xnb  nb    nb   VSS VSS sg13_lv_nmos w=8u l=8u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* knee reference: PMOS diode into rhigh, tracks R3f
* L 2: knee reference diode, 8 units of 2u
xpd  pd    pd   VDD VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* rhigh 750k: knee current, ~1.1 uA
xrk  pd    VSS  VSS rhigh w=0.5u l=231u b=0
* L 2: copy into the NMOS sink master
xpn  nk    pd   VDD VDD sg13_lv_pmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* L 8: NMOS sink master, 8 units of 1u
xnk0 nk    nk   VSS VSS sg13_lv_nmos w=8u l=8u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* VR near VDD/3: rhigh divider 600k/300k
xrv1 VDD   rv1  VSS rhigh w=0.5u l=92.5u b=0
xrv2 rv1   vr   VSS rhigh w=0.5u l=92.5u b=0
xrv3 vr    VSS  VSS rhigh w=0.5u l=92.5u b=0
* knee K = VR + Vgs of a switch replica
* L 2: PMOS source into K, 9 units
xpk  kn    pd   VDD VDD sg13_lv_pmos w=18u l=2u ng=9 as=6.12p ad=6.12p ps=36.68u pd=36.68u
* L 0.13: switch replica, diode on VR
xnk  kn    kn   vr  VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* L 8: sink from VR, equal to the replica current
xnv  vr    nk   VSS VSS sg13_lv_nmos w=7.6u l=8u ng=8 as=2.58p ad=2.58p ps=15.88u pd=15.88u
* follower gate X = K - Vsg of a follower replica
* L 0.5: follower replica, PMOS diode from K
xpx  x     x    kn  VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* L 8: follower replica sink, 1 unit
xnx  x     nk   VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* R3f gate g: fast rise, two-slope fall, hard off in HOLD
* When FAST falls, the PMOS follower pulls g within about 50 ns to the knee
* K, where the R3f switch starts to turn off. A small constant current then
* glides g through subthreshold, so R3 rises without a step.
* L 0.13: pull-up, FAST
xgu1 gu    fb   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.13: pull-up, not HOLD
xgu2 g     h    gu  VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.5: fast path, PMOS follower from g to the knee
xgf  gf    x    g   VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* L 0.13: fast path enable
xgf1 gf    fb   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.13: starved pull-down enable
xgd1 gd    fb   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* L 8 x5: glide current, stack of 5 units, 1/40
xgd2 g     nb   gd2 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgd3 gd2   nb   gd3 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgd4 gd3   nb   gd4 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgd5 gd4   nb   gd5 VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgd6 gd5   nb   gd  VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.13: hard pull-down in HOLD
xgdh g     h    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* glide capacitor, 1 pF
xcg  g     VSS  cap_cmim w=25.8u l=25.8u

* R3s, 8.6 Mohm per side: 8 rhigh strips of 1.075 Mohm
xrsp1 VOP  sp1  VSS rhigh w=0.5u l=331.9u b=0
xrsp2 sp1  sp2  VSS rhigh w=0.5u l=331.9u b=0
xrsp3 sp2  sp3  VSS rhigh w=0.5u l=331.9u b=0
xrsp4 sp3  sp4  VSS rhigh w=0.5u l=331.9u b=0
xrsp5 sp4  sp5  VSS rhigh w=0.5u l=331.9u b=0
xrsp6 sp5  sp6  VSS rhigh w=0.5u l=331.9u b=0
xrsp7 sp6  sp7  VSS rhigh w=0.5u l=331.9u b=0
xrsp8 sp7  spe  VSS rhigh w=0.5u l=331.9u b=0
xrsn1 VON  sn1  VSS rhigh w=0.5u l=331.9u b=0
xrsn2 sn1  sn2  VSS rhigh w=0.5u l=331.9u b=0
xrsn3 sn2  sn3  VSS rhigh w=0.5u l=331.9u b=0
xrsn4 sn3  sn4  VSS rhigh w=0.5u l=331.9u b=0
xrsn5 sn4  sn5  VSS rhigh w=0.5u l=331.9u b=0
xrsn6 sn5  sn6  VSS rhigh w=0.5u l=331.9u b=0
xrsn7 sn6  sn7  VSS rhigh w=0.5u l=331.9u b=0
xrsn8 sn7  sne  VSS rhigh w=0.5u l=331.9u b=0
* L 0.5: R3s outer switches, closed unless HOLD, low leakage
xssp spe   hb   mp  VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xssn sne   hb   mn  VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* R3f, 76.5 kohm rhigh plus two switches per side
xrfp VOP   fpe  VSS rhigh w=0.5u l=23.53u b=0
xrfn VON   fne  VSS rhigh w=0.5u l=23.53u b=0
* L 0.13: R3f outer switches, gliding gate
xsfp fpe   g    mp  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsfn fne   g    mn  VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* T-switch to C0
* Both R3 paths meet at mp/mn, which a shunt ties to VCM in HOLD. The inner
* switch then sees only the held node's distance from VCM, and whatever the
* displaced outputs push through the open outer switches goes into VCM.
* L 0.25, W 1: inner switch, closed unless HOLD, 2.1 kohm. Its gate-overlap
* tunnelling is most of the hold leakage when fast and hot, so W stays small.
* With L 0.13 the static decks lost their operating point at slow_cold.
xsip mp    hb   LPP VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsin mn    hb   LPN VSS sg13_lv_nmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* L 0.13: shunt to VCM in HOLD
xshp mp    h    VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xshn mn    h    VCM VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* C0, 20 pF differential, four 5 pF units within the cmim model's range
* Each half is two units with its plates swapped against the other half.
* Place them 2 x 2 as a1 b1 over b2 a2, so both halves share one centroid.
xc0a1 LPP  LPN  cap_cmim w=57.68u l=57.68u
xc0a2 LPP  LPN  cap_cmim w=57.68u l=57.68u
xc0b1 LPN  LPP  cap_cmim w=57.68u l=57.68u
xc0b2 LPN  LPP  cap_cmim w=57.68u l=57.68u

* wire loads
cw_fb  fb  VSS 1f
cw_hb  hb  VSS 2f
cw_h   h   VSS 1f
cw_nb  nb  VSS 2f
cw_rr1 rr1 VSS 1f
cw_rr2 rr2 VSS 1f
cw_rr3 rr3 VSS 1f
cw_pd  pd  VSS 2f
cw_nk  nk  VSS 2f
cw_gd2 gd2 VSS 0.5f
cw_gd3 gd3 VSS 0.5f
cw_gd4 gd4 VSS 0.5f
cw_gd5 gd5 VSS 0.5f
cw_rv1 rv1 VSS 0.5f
cw_vr  vr  VSS 1f
cw_kn  kn  VSS 1f
cw_x   x   VSS 1f
cw_gf  gf  VSS 0.5f
cw_gu  gu  VSS 0.5f
cw_gd  gd  VSS 0.5f
cw_g   g   VSS 2f
cw_sp1 sp1 VSS 0.5f
cw_sn1 sn1 VSS 0.5f
cw_sp2 sp2 VSS 0.5f
cw_sn2 sn2 VSS 0.5f
cw_sp3 sp3 VSS 0.5f
cw_sn3 sn3 VSS 0.5f
cw_sp4 sp4 VSS 0.5f
cw_sn4 sn4 VSS 0.5f
cw_sp5 sp5 VSS 0.5f
cw_sn5 sn5 VSS 0.5f
cw_sp6 sp6 VSS 0.5f
cw_sn6 sn6 VSS 0.5f
cw_sp7 sp7 VSS 0.5f
cw_sn7 sn7 VSS 0.5f
cw_spe spe VSS 1f
cw_sne sne VSS 1f
cw_fpe fpe VSS 1f
cw_fne fne VSS 1f
cw_mp  mp  VSS 1f
cw_mn  mn  VSS 1f
.ends pga_dcoc_filter
