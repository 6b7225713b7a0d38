opamp_loop
* ---------------------------------------------------------------------------
* opamp_loop.sp  pga_opamp loop gain in the 0 dB network, loaded as stage 2
* ---------------------------------------------------------------------------
* 10 k rppd in and 10 k rppd back per side, 1 k sources, 2 k per side to a
* floating centre and 100 fF per side. DM loop: Middlebrook double injection
* at both outputs in antiphase, T = (Tv*Ti - 1)/(Tv + Ti + 2). CM loop (the
* CMFB lies inside the cell): ac on VCM, H = v(sns)/v(VCM), T = H/(1 - H).
* Prints pm_deg, ugf_mhz, pm_cm_deg, ugf_cm_mhz.

vdd  VDD 0 {vdd}
vvcm VCM 0 dc {vdd/3} ac 0
iib  IB  0 10u

* sources at VCM, 1 k each
vsp  sp 0 {vdd/3}
vsn  sn 0 {vdd/3}
rsp  sp ip1 1k
rsn  sn in1 1k

* 0 dB network, rppd 10 k
xr1p ip1 INP 0 rppd w=1u l=38.64u b=0
xr2p bn  INP 0 rppd w=1u l=38.64u b=0
xr1n in1 INN 0 rppd w=1u l=38.64u b=0
xr2n bp  INN 0 rppd w=1u l=38.64u b=0

xdut VDD 0 INP INN OUTP OUTN VCM IB pga_opamp

* loop break at the outputs: series voltage, shunt current, current probes
vzp  mp OUTP dc 0 ac 0
vzn  mn OUTN dc 0 ac 0
izp  0 mp dc 0 ac 0
izn  0 mn dc 0 ac 0
vpbp mp bp 0
vpbn mn bn 0

* stage-2 load
rlp  bp ctr 2k
rln  bn ctr 2k
clp  bp 0 100f
cln  bn 0 100f

.control
op
let vocm_v = (v(OUTP)+v(OUTN))/2
print vocm_v
if abs(vocm_v - v(VCM)) > 0.05
  echo "ERROR: output CM off VCM"
  quit 1
end

* DM voltage injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = -1
ac dec 40 1k 20g
set pv = $curplot
let tv = -(v(OUTP)-v(OUTN))/(v(mp)-v(mn))

* DM current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = -1
ac dec 40 1k 20g
let ti = (i(vzp)-i(vzn))/(i(vpbp)-i(vpbn))
let tvc = {$pv}.tv
let tdm = (tvc*ti - 1)/(tvc + ti + 2)
let tdb = db(tdm)
let tph = 180/pi*cph(tdm)
let t0re = real(tdm[0])
print t0re
if t0re <= 0
  echo "ERROR: DM loop gain not positive at low frequency"
  quit 1
end
let ugf_hz = 0
meas ac ugf_hz when tdb=0 fall=1
if ugf_hz <= 0
  echo "ERROR: no DM unity crossing"
  quit 1
end
let phu = 999
meas ac phu find tph at=ugf_hz
if phu > 900
  echo "ERROR: DM phase measure failed"
  quit 1
end
let pm_deg = 180 + phu
let ugf_mhz = ugf_hz/1e6
let tdc_db = tdb[0]
set pm_s = "$&pm_deg"
set ugf_s = "$&ugf_mhz"
set tdc_s = "$&tdc_db"

* CM loop through the CMFB, ac on VCM
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vvcm[acmag] = 1
ac dec 40 1k 20g
let hcm = v(xdut.sns)/v(VCM)
let tcm = hcm/(1 - hcm)
let tcdb = db(tcm)
let tcph = 180/pi*cph(tcm)
let tc0re = real(tcm[0])
if tc0re <= 0
  echo "ERROR: CM loop gain not positive at low frequency"
  quit 1
end
let ugf_cm_hz = 0
meas ac ugf_cm_hz when tcdb=0 fall=1
if ugf_cm_hz <= 0
  echo "ERROR: no CM unity crossing"
  quit 1
end
let phcu = 999
meas ac phcu find tcph at=ugf_cm_hz
if phcu > 900
  echo "ERROR: CM phase measure failed"
  quit 1
end
let pm_cm_deg = 180 + phcu
let ugf_cm_mhz = ugf_cm_hz/1e6
let tcdc_db = tcdb[0]

echo "pm_deg = $pm_s"
echo "ugf_mhz = $ugf_s"
echo "tdc_db = $tdc_s"
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "tcmdc_db = $&tcdc_db"
.endc
.end
