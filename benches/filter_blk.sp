filter_blk
* ---------------------------------------------------------------------------
* filter_blk.sp  pga_dcoc_filter R3, C0, corners, glide and hold leakage
* ---------------------------------------------------------------------------
* xs/xf: LPP/LPN held at VCM, VOP/VON at VCM +-10 mV: R3 from the currents
* (slow: FAST=0, fast: FAST=1). xc: C0 from an ac drive of LPP/LPN.
* xas/xaf: VOP-VON ac drive, LPP-LPN free: RC corner, slow and fast.
* xg: FAST falls at 1 us, path currents over time give the onset (FAST
* fall to 90 % of the R3f conductance) and the glide (90 % to 10 %).
* xl1/xl2/xl3: HOLD=1 (xl3 with FAST=1), LPP/LPN held at VCM +-50 mV,
* VOP/VON 0.15 V beyond or inside: the DC currents into the held nodes are
* the C0 leakage. The VCM pin of every instance is the bench's VDD/3.
.option gmin=1e-15

vdd VDD 0 {vdd}
vcm VCM 0 {vdd/3}
vhi HI  0 {vdd}

* R3 by DC currents
vsop SOP 0 {vdd/3+0.01}
vson SON 0 {vdd/3-0.01}
vslp SLP 0 {vdd/3}
vsln SLN 0 {vdd/3}
xs VDD 0 SOP SON SLP SLN VCM 0 0 pga_dcoc_filter
vfop FOP 0 {vdd/3+0.01}
vfon FON 0 {vdd/3-0.01}
vflp FLP 0 {vdd/3}
vfln FLN 0 {vdd/3}
xf VDD 0 FOP FON FLP FLN VCM HI 0 pga_dcoc_filter

* C0
vclp CLP VCM dc 0 ac 0.5
vcln CLN VCM dc 0 ac 0.5 180
xc VDD 0 VCM VCM CLP CLN VCM 0 0 pga_dcoc_filter

* RC corners
vasp ASP VCM dc 0 ac 0.5
vasn ASN VCM dc 0 ac 0.5 180
xas VDD 0 ASP ASN ASLP ASLN VCM 0 0 pga_dcoc_filter
xaf VDD 0 ASP ASN AFLP AFLN VCM HI 0 pga_dcoc_filter

* glide
vgop GOP 0 {vdd/3+0.01}
vgon GON 0 {vdd/3-0.01}
vglp GLP 0 {vdd/3}
vgln GLN 0 {vdd/3}
vgf GF 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
xg VDD 0 GOP GON GLP GLN VCM GF 0 pga_dcoc_filter

* hold leakage
vl1op L1OP 0 {vdd/3+0.2}
vl1on L1ON 0 {vdd/3-0.2}
vl1lp L1LP 0 {vdd/3+0.05}
vl1ln L1LN 0 {vdd/3-0.05}
xl1 VDD 0 L1OP L1ON L1LP L1LN VCM 0 HI pga_dcoc_filter
vl2op L2OP 0 {vdd/3-0.1}
vl2on L2ON 0 {vdd/3+0.1}
vl2lp L2LP 0 {vdd/3+0.05}
vl2ln L2LN 0 {vdd/3-0.05}
xl2 VDD 0 L2OP L2ON L2LP L2LN VCM 0 HI pga_dcoc_filter
vl3op L3OP 0 {vdd/3+0.2}
vl3on L3ON 0 {vdd/3-0.2}
vl3lp L3LP 0 {vdd/3+0.05}
vl3ln L3LN 0 {vdd/3-0.05}
xl3 VDD 0 L3OP L3ON L3LP L3LN VCM HI HI pga_dcoc_filter

.control
op
* slow: currents out of the VOP/VON sources
let is = (-i(vsop) + i(vson))/2
let r3s_mohm = 0.01/is/1e6
let ifa = (-i(vfop) + i(vfon))/2
let r3par = 0.01/ifa
let r3f_kohm = 1/(1/r3par - 1/(r3s_mohm*1e6))/1e3
* leakage: current the held LPP/LPN sources must supply (= into C0 if floating)
let lk1 = abs(i(vl1lp))
let lk2 = abs(i(vl1ln))
let lk3 = abs(i(vl2lp))
let lk4 = abs(i(vl2ln))
let lk5 = abs(i(vl3lp))
let lk6 = abs(i(vl3ln))
set lkw = $&lk1
if lk2 > $lkw
  set lkw = $&lk2
end
if lk3 > $lkw
  set lkw = $&lk3
end
if lk4 > $lkw
  set lkw = $&lk4
end
if lk5 > $lkw
  set lkw = $&lk5
end
if lk6 > $lkw
  set lkw = $&lk6
end
let leak_pa = $lkw*1e12
let leak_diff_pa = abs(i(vl1lp) - i(vl1ln))/2*1e12
let hold_ms = 2e-15/($lkw)/1e-3
let idd_ua = -i(vdd)/7*1e6
let vg_on = v(xf.g)
print r3s_mohm r3f_kohm leak_pa leak_diff_pa hold_ms idd_ua vg_on
set r3sv = $&r3s_mohm
set r3fv = $&r3f_kohm
set leakv = $&leak_pa
if (r3s_mohm < 1) or (r3f_kohm < 10) or (leak_pa <= 0)
  echo "ERROR: filter DC figures invalid"
  quit 1
end

ac dec 50 10 100meg
* a failed meas keeps the value it replaces, so start each one invalid
let c0 = -1
let fc_slow_hz = -1
let fc_fast_hz = -1
let c0i = imag(-i(vclp))/(2*pi*frequency)
meas ac c0 find c0i at=100k
let hs = db(abs(v(ASLP)-v(ASLN)))
let hf = db(abs(v(AFLP)-v(AFLN)))
meas ac fc_slow_hz when hs=-3.0103 fall=1
meas ac fc_fast_hz when hf=-3.0103 fall=1
let c0_pf = c0*1e12
let fcs_calc_hz = 1/(2*pi*2*$r3sv*1e6*c0)
let r3pv = 1/(1/($r3sv*1e6) + 1/($r3fv*1e3))
let fcf_calc_hz = 1/(2*pi*2*r3pv*c0)
print c0_pf fc_slow_hz fc_fast_hz fcs_calc_hz fcf_calc_hz
if (c0_pf < 1) or (fc_slow_hz < 1) or (fc_fast_hz < 1)
  echo "ERROR: filter ac figures invalid"
  quit 1
end

tran 10n 40u
let gf0 = -1
let t90 = -1
let t10 = -1
let gfend = -1
let vg90 = -1
let vg10 = -1
let rate_pk = -1
let ig = (-i(vgop) + i(vgon))/2
let gf = ig/0.01 - 1/($r3sv*1e6)
meas tran gf0 avg gf from=0.5u to=0.95u
let gfn = gf/gf0
meas tran t90 when gfn=0.9 fall=1
meas tran t10 when gfn=0.1 fall=1
meas tran gfend find gfn at=39u
meas tran vg90 find v(xg.g) at=t90
meas tran vg10 find v(xg.g) at=t10
let glide_us = (t10 - t90)*1e6
let onset_us = (t90 - 1u)*1e6
* smoothness: peak over mean fall rate of gfn, 90 % to 10 %
let dgfn = -deriv(gfn)
meas tran rate_pk max dgfn from=t90 to=t10
let rate_ratio = rate_pk*(t10 - t90)/0.8
print onset_us glide_us gfend vg90 vg10 rate_ratio
if (glide_us < 0.01) or (t90 < 1u) or (vg10 < 0) or (rate_pk < 0)
  echo "ERROR: glide invalid"
  quit 1
end
.endc
.end
