opamp_ol
* ---------------------------------------------------------------------------
* opamp_ol.sp  pga_opamp open loop, loaded as stage 1
* ---------------------------------------------------------------------------
* DC bias through 1 G from each output to the opposite input; the inputs take
* the signal through 1 F (bench only). Load: 1.05 k per side to a floating
* centre, 100 fF per side to ground. Prints a0_db, gbw_mhz (|A| x f at
* 10 MHz), ugf_ol_mhz (unity crossing), hd3ol_dbc (0.3 Vpk differential
* output, 1 MHz, DFT of the last 3 periods), idd_ma.

vdd  VDD 0 {vdd}
vvcm VCM 0 {vdd/3}
iib  IB  0 10u

* signal sources, antiphase, ac 1 differential
vsp  sp 0 dc 0 ac 0.5  sin(0 0 1meg)
vsn  sn 0 dc 0 ac -0.5 sin(0 0 1meg 0 0 180)
cinp sp INP 1
cinn sn INN 1
* DC feedback, bench only
rfp  OUTN INP 1g
rfn  OUTP INN 1g

xdut VDD 0 INP INN OUTP OUTN VCM IB pga_opamp

* load
rlp  OUTP ctr 1.05k
rln  OUTN ctr 1.05k
clp  OUTP 0 100f
cln  OUTN 0 100f

.control
op
let idd_ma = -i(vdd)*1e3
let vocm_v = (v(OUTP)+v(OUTN))/2
let vicm_v = (v(INP)+v(INN))/2
let vx_v = v(xdut.xp)
let vts_v = v(xdut.ts)
let vf_v = v(xdut.fp)
print idd_ma vocm_v vicm_v vx_v vts_v vf_v
set idd_s = "$&idd_ma"
if abs(vocm_v - v(VCM)) > 0.05
  echo "ERROR: output CM off VCM"
  quit 1
end

ac dec 40 10 10g
let adiff = v(OUTP)-v(OUTN)
let adb = db(adiff)
let aph = 180/pi*cph(adiff)
let a0_db = -1
let ugf_hz = 0
let a10m = -100
let a1m = -100
meas ac a0_db find adb at=10
meas ac ugf_hz when adb=0 cross=1
meas ac a1m find adb at=1meg
meas ac a10m find adb at=10meg
meas ac ph_ugf find aph at=ugf_hz
if (a0_db < 0) or (ugf_hz < 1e6) or (a10m < 0) or (a1m < 0)
  echo "ERROR: ac measures failed"
  quit 1
end
* GBW from the single-pole region (Rz makes a high-frequency shelf)
let gbw_mhz = 10*10^(a10m/20)
let ugf_ol_mhz = ugf_hz/1e6
let a1m_mag = 10^(a1m/20)
let vin_pk = 0.15/a1m_mag
print a0_db gbw_mhz ugf_ol_mhz ph_ugf vin_pk
set a0_s = "$&a0_db"
set gbw_s = "$&gbw_mhz"
set ugf_s = "$&ugf_ol_mhz"

* transient at 0.3 Vpk differential output
alter @vsp[sin] = [ 0 $&vin_pk 1meg ]
alter @vsn[sin] = [ 0 $&vin_pk 1meg 0 0 180 ]
tran 1n 7u 4u
linearize v(OUTP) v(OUTN)
let vd = v(OUTP)-v(OUTN)
let npt = length(vd) - 1
let vdw = vd[0,npt-1]
let tw = time[0,npt-1]
let ph1 = 2*pi*1e6*tw
let c1 = 2*mean(vdw*cos(ph1))
let s1 = 2*mean(vdw*sin(ph1))
let c3 = 2*mean(vdw*cos(3*ph1))
let s3 = 2*mean(vdw*sin(3*ph1))
let vo_pk = sqrt(c1^2+s1^2)
let hd3ol_dbc = 20*log10(sqrt(c3^2+s3^2)/vo_pk)
print vo_pk
if (vo_pk < 0.2) or (vo_pk > 0.45)
  echo "ERROR: output amplitude off"
  quit 1
end
echo "a0_db = $a0_s"
echo "gbw_mhz = $gbw_s"
echo "ugf_ol_mhz = $ugf_s"
echo "hd3ol_dbc = $&hd3ol_dbc"
echo "idd_ma = $idd_s"
.endc
.end
