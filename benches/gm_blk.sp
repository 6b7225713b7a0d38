gm_blk
* ---------------------------------------------------------------------------
* gm_blk.sp  pga_gm transconductance, linearity, CM current, noise, sign
* ---------------------------------------------------------------------------
* Outputs held at VCM by 0 V sources; input CM at VCM, INN mirrors INP.
* Current into an output pin = -i(source). xa gm=0.69m, xh gm=0.345m,
* xn gm=0.69m with 100 ohm noiseless loads for .noise. in_pa is xn's
* differential output noise current at 1 MHz, V(ONP,ONN) over 100 ohm.

vdda VDDA 0 {vdd}
vddh VDDH 0 {vdd}
vddn VDDN 0 {vdd}
vcm VCM 0 {vdd/3}
iiba IBA 0 10u
iibh IBH 0 10u
iibn IBN 0 10u

vinp INP VCM dc 0 ac 0.5
einn INN VCM INP VCM -1

vopa OPA VCM 0
vona ONA VCM 0
xa VDDA 0 INP INN OPA ONA IBA VCM pga_gm gm=0.69m
voph OPH VCM 0
vonh ONH VCM 0
xh VDDH 0 INP INN OPH ONH IBH VCM pga_gm gm=0.345m
rnp ONP VCM 100 noisy=0
rnn ONN VCM 100 noisy=0
xn VDDN 0 INP INN ONP ONN IBN VCM pga_gm gm=0.69m

.control
op
let idd_ma = -i(vdda)*1e3
let icm_ua = abs(-i(vopa) - i(vona))/2*1e6
let icmh_ua = abs(-i(voph) - i(vonh))/2*1e6
print idd_ma icm_ua icmh_ua
dc vinp -0.06 0.06 0.001
* Vd = 2*v(INP,VCM); sinking currents into the outputs
let vd = 2*(v(INP)-v(VCM))
let isp = -i(vopa)
let isn = -i(vona)
let gmv = (isp - isn)/vd
meas dc ip60 find isp at=0.03
meas dc in60 find isn at=0.03
meas dc ipm60 find isp at=-0.03
meas dc inm60 find isn at=-0.03
meas dc ip1 find isp at=0.001
meas dc in1 find isn at=0.001
meas dc ipm1 find isp at=-0.001
meas dc inm1 find isn at=-0.001
let gss = ((ip1-in1) - (ipm1-inm1))/0.004
let g60 = ((ip60-in60) - (ipm60-inm60))/0.12
let gm_ms = gss*1e3
let t_dc = gss*18.81e3
let lin_err_pct = (1 - g60/gss)*100
let ihp = -i(voph)
let ihn = -i(vonh)
meas dc hp1 find ihp at=0.001
meas dc hn1 find ihn at=0.001
meas dc hpm1 find ihp at=-0.001
meas dc hnm1 find ihn at=-0.001
let gmh_ms = ((hp1-hn1) - (hpm1-hnm1))/0.004*1e3
let gm_ratio = gmh_ms/gm_ms
print gm_ms t_dc lin_err_pct gmh_ms gm_ratio
print ip60 in60
if (ip60 <= 0) or (in60 >= 0)
  echo "ERROR: Gm sign wrong (OUTP must sink for V(INP) > V(INN))"
  quit 1
end
let sign_ok = 1
print sign_ok
if (gm_ms < 0.01) or (gmh_ms < 0.01)
  echo "ERROR: Gm figures invalid"
  quit 1
end
noise v(ONP,ONN) vinp dec 10 10k 10meg
setplot noise1
let fr = frequency
let kk = 0
let vin1m = 0
let von1m = 0
repeat 31
  if fr[kk] > 0.999e6
    if vin1m = 0
      let vin1m = inoise_spectrum[kk]
      let von1m = onoise_spectrum[kk]
    end
  end
  let kk = kk + 1
end
let vn_nv = 2*vin1m*1e9
let in_pa = von1m/100*1e12
print vn_nv in_pa
if (vn_nv < 0.01) or (in_pa < 0.01)
  echo "ERROR: noise invalid"
  quit 1
end
.endc
.end
