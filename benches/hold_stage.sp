hold_stage
* ---------------------------------------------------------------------------
* hold_stage.sp  stage-1 C0 hold in test mode, filter and transconductor
* ---------------------------------------------------------------------------
* Each case holds C0 at vhold from an operating point with HOLD low, asserts
* HOLD at 2 us and moves VOP/VON by vmove at tmove: apart (x1, x3 with
* FAST high) or together (x2). The pga_gm outputs sit on 0 V sources at
* VCM, as on the virtual grounds. hold_ms is the time from tmove until the
* differential output current has moved by Gm*2fC/C0, with Gm and C0 read
* in the same run. A case that never gets there counts the whole transient,
* so hold_ms is then a lower bound.
.option gmin=1e-15

.param  vhold=0.05  vmove=0.15  tmove=5u  tstop=5m
.csparam vhold={vhold}
.csparam tmove={tmove}
.csparam tstop={tstop}

* supply, common mode, control
vdd   VDD   0 {vdd}
vcm   VCM   0 {vdd/3}
vhi   HI    0 {vdd}
vhold HOLD  0 pwl(0 0 2u 0 2.0001u {vdd})

* case 1: outputs move apart
v1ph  A1P   VCM dc {vhold/2}  ac 0.5
v1pm  OP1   A1P pwl(0 0 {tmove} 0 {tmove+0.1u} {vmove})
v1nh  A1N   VCM dc {-vhold/2} ac 0.5 180
v1nm  ON1   A1N pwl(0 0 {tmove} 0 {tmove+0.1u} {-vmove})
xf1   VDD 0 OP1 ON1 LP1 LN1 VCM 0 HOLD pga_dcoc_filter
xg1   VDD 0 LP1 LN1 GP1 GN1 IB1 VCM pga_gm gm=0.69m
v1gp  GP1   VCM 0
v1gn  GN1   VCM 0
i1b   IB1   0 10u
cw1p  LP1   0 4f
cw1n  LN1   0 4f

* case 2: outputs move together
v2ph  A2P   VCM dc {vhold/2}  ac 0.5
v2pm  OP2   A2P pwl(0 0 {tmove} 0 {tmove+0.1u} {-vmove})
v2nh  A2N   VCM dc {-vhold/2} ac 0.5 180
v2nm  ON2   A2N pwl(0 0 {tmove} 0 {tmove+0.1u} {vmove})
xf2   VDD 0 OP2 ON2 LP2 LN2 VCM 0 HOLD pga_dcoc_filter
xg2   VDD 0 LP2 LN2 GP2 GN2 IB2 VCM pga_gm gm=0.69m
v2gp  GP2   VCM 0
v2gn  GN2   VCM 0
i2b   IB2   0 10u
cw2p  LP2   0 4f
cw2n  LN2   0 4f

* case 3: outputs move apart, FAST high
v3ph  A3P   VCM dc {vhold/2}  ac 0.5
v3pm  OP3   A3P pwl(0 0 {tmove} 0 {tmove+0.1u} {vmove})
v3nh  A3N   VCM dc {-vhold/2} ac 0.5 180
v3nm  ON3   A3N pwl(0 0 {tmove} 0 {tmove+0.1u} {-vmove})
xf3   VDD 0 OP3 ON3 LP3 LN3 VCM HI HOLD pga_dcoc_filter
xg3   VDD 0 LP3 LN3 GP3 GN3 IB3 VCM pga_gm gm=0.69m
v3gp  GP3   VCM 0
v3gn  GN3   VCM 0
i3b   IB3   0 10u
cw3p  LP3   0 4f
cw3n  LN3   0 4f

.control
* ---------------------------------------------------------------------------
* Gm from two operating points 5 mV apart, HOLD low
* ---------------------------------------------------------------------------
let dstep = 2.5m
alter @v1ph[dc] = vhold/2 + dstep
alter @v1nh[dc] = -vhold/2 - dstep
alter @v2ph[dc] = vhold/2 + dstep
alter @v2nh[dc] = -vhold/2 - dstep
alter @v3ph[dc] = vhold/2 + dstep
alter @v3nh[dc] = -vhold/2 - dstep
op
let ia1 = i(v1gn) - i(v1gp)
let ia2 = i(v2gn) - i(v2gp)
let ia3 = i(v3gn) - i(v3gp)
let va1 = v(LP1) - v(LN1)
let va2 = v(LP2) - v(LN2)
let va3 = v(LP3) - v(LN3)
alter @v1ph[dc] = vhold/2 - dstep
alter @v1nh[dc] = -vhold/2 + dstep
alter @v2ph[dc] = vhold/2 - dstep
alter @v2nh[dc] = -vhold/2 + dstep
alter @v3ph[dc] = vhold/2 - dstep
alter @v3nh[dc] = -vhold/2 + dstep
op
let gm1 = (op1.ia1 - (i(v1gn) - i(v1gp)))/(op1.va1 - (v(LP1) - v(LN1)))
let gm2 = (op1.ia2 - (i(v2gn) - i(v2gp)))/(op1.va2 - (v(LP2) - v(LN2)))
let gm3 = (op1.ia3 - (i(v3gn) - i(v3gp)))/(op1.va3 - (v(LP3) - v(LN3)))
set gm1v = $&gm1
set gm2v = $&gm2
set gm3v = $&gm3
alter @v1ph[dc] = vhold/2
alter @v1nh[dc] = -vhold/2
alter @v2ph[dc] = vhold/2
alter @v2nh[dc] = -vhold/2
alter @v3ph[dc] = vhold/2
alter @v3nh[dc] = -vhold/2

* ---------------------------------------------------------------------------
* held level and C0 from the drive impedance at 1 kHz
* ---------------------------------------------------------------------------
* R3 is real at 1 kHz, so the imaginary part of VOP-VON over the drive
* current is C0 with whatever the transconductor's inputs add to it.
op
let vheld_mv = (v(LP1) - v(LN1))*1e3
let vcm_held = (v(LP1) + v(LN1))/2
set vheldv = $&vheld_mv
ac lin 1 1k 1k
let c01 = -1/(2*pi*1k*imag(1/(-i(v1pm))))
let c02 = -1/(2*pi*1k*imag(1/(-i(v2pm))))
let c03 = -1/(2*pi*1k*imag(1/(-i(v3pm))))
let gm1_ms = $gm1v*1e3
let gm2_ms = $gm2v*1e3
let gm3_ms = $gm3v*1e3
let c01_pf = real(c01)*1e12
let c02_pf = real(c02)*1e12
let c03_pf = real(c03)*1e12
let thr1 = $gm1v*2e-15/real(c01)
let thr2 = $gm2v*2e-15/real(c02)
let thr3 = $gm3v*2e-15/real(c03)
set c01v = $&c01_pf
set c02v = $&c02_pf
set c03v = $&c03_pf
set thr1v = $&thr1
set thr2v = $&thr2
set thr3v = $&thr3
let vheld_mv = $vheldv
let ithr_na = thr1*1e9
print vheld_mv gm1_ms gm2_ms gm3_ms c01_pf c02_pf c03_pf ithr_na
if (abs(vheld_mv - vhold*1e3) > 0.2*vhold*1e3) or (gm1_ms < 0.1) or (gm2_ms < 0.1) or (gm3_ms < 0.1)
  echo "ERROR: held level or Gm invalid"
  quit 1
end
if (c01_pf < 5) or (c02_pf < 5) or (c03_pf < 5) or (c01_pf > 50) or (c02_pf > 50) or (c03_pf > 50)
  echo "ERROR: C0 invalid"
  quit 1
end

* ---------------------------------------------------------------------------
* hold transient
* ---------------------------------------------------------------------------
save v(LP1) v(LN1) v(LP2) v(LN2) v(LP3) v(LN3)
+ i(v1gp) i(v1gn) i(v2gp) i(v2gn) i(v3gp) i(v3gn)
tran 1u $&tstop 0 5u
let id1 = i(v1gn) - i(v1gp)
let id2 = i(v2gn) - i(v2gp)
let id3 = i(v3gn) - i(v3gp)
let vd1 = v(LP1) - v(LN1)
let vd2 = v(LP2) - v(LN2)
let vd3 = v(LP3) - v(LN3)
let vc1 = (v(LP1) + v(LN1))/2
let vc2 = (v(LP2) + v(LN2))/2
let vc3 = (v(LP3) + v(LN3))/2

* a failed meas keeps the value it replaces, so start each one invalid
let id10 = 1
let id20 = 1
let id30 = 1
let vd10 = -1
let vd20 = -1
let vd30 = -1
let vc10 = -1
let vc20 = -1
let vc30 = -1
let vd1w = -1
let vd2w = -1
let vd3w = -1
let vc1w = -1
let vc2w = -1
let vc3w = -1
meas tran id10 find id1 at=tmove
meas tran id20 find id2 at=tmove
meas tran id30 find id3 at=tmove
meas tran vd10 find vd1 at=tmove
meas tran vd20 find vd2 at=tmove
meas tran vd30 find vd3 at=tmove
meas tran vc10 find vc1 at=tmove
meas tran vc20 find vc2 at=tmove
meas tran vc30 find vc3 at=tmove
let twin = tmove + 1m
meas tran vd1w find vd1 at=twin
meas tran vd2w find vd2 at=twin
meas tran vd3w find vd3 at=twin
meas tran vc1w find vc1 at=twin
meas tran vc2w find vc2 at=twin
meas tran vc3w find vc3 at=twin
if (abs(id10) > 0.9) or (abs(id20) > 0.9) or (abs(id30) > 0.9) or (vd10 < 0) or (vd20 < 0) or (vd30 < 0)
  echo "ERROR: transient start values invalid"
  quit 1
end
if (vc10 < 0) or (vc20 < 0) or (vc30 < 0) or (vc1w < 0) or (vc2w < 0) or (vc3w < 0)
  echo "ERROR: transient drift values invalid"
  quit 1
end

* time to a 2 fC equivalent step; the whole run where it is not reached
let di1 = abs(id1 - id10)
let di2 = abs(id2 - id20)
let di3 = abs(id3 - id30)
let th1 = -1
let th2 = -1
let th3 = -1
meas tran th1 when di1=$thr1v rise=1 from=$&tmove
meas tran th2 when di2=$thr2v rise=1 from=$&tmove
meas tran th3 when di3=$thr3v rise=1 from=$&tmove
let nend = length(di1) - 1
let lower_bound = 0
if th1 < 0
  if di1[nend] >= $thr1v
    echo "ERROR: case 1 crossing not measured"
    quit 1
  end
  let th1 = tstop
  let lower_bound = 1
end
if th2 < 0
  if di2[nend] >= $thr2v
    echo "ERROR: case 2 crossing not measured"
    quit 1
  end
  let th2 = tstop
  let lower_bound = 1
end
if th3 < 0
  if di3[nend] >= $thr3v
    echo "ERROR: case 3 crossing not measured"
    quit 1
  end
  let th3 = tstop
  let lower_bound = 1
end
let hold1_ms = (th1 - tmove)*1e3
let hold2_ms = (th2 - tmove)*1e3
let hold3_ms = (th3 - tmove)*1e3
let hold_ms = hold1_ms
if hold2_ms < hold_ms
  let hold_ms = hold2_ms
end
if hold3_ms < hold_ms
  let hold_ms = hold3_ms
end

* drift over the first millisecond after the move, worst case
let cm1 = abs(vc1w - vc10)*1e3
let cm2 = abs(vc2w - vc20)*1e3
let cm3 = abs(vc3w - vc30)*1e3
let cm_drift_mv_ms = cm1
if cm2 > cm_drift_mv_ms
  let cm_drift_mv_ms = cm2
end
if cm3 > cm_drift_mv_ms
  let cm_drift_mv_ms = cm3
end
let q1 = abs(vd1w - vd10)*$c01v*1e3
let q2 = abs(vd2w - vd20)*$c02v*1e3
let q3 = abs(vd3w - vd30)*$c03v*1e3
let c0_drift_fc_ms = q1
if q2 > c0_drift_fc_ms
  let c0_drift_fc_ms = q2
end
if q3 > c0_drift_fc_ms
  let c0_drift_fc_ms = q3
end
let tran_ms = (tstop - tmove)*1e3
print hold1_ms hold2_ms hold3_ms hold_ms lower_bound tran_ms
print cm_drift_mv_ms c0_drift_fc_ms
.endc
.end
