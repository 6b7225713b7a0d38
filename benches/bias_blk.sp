bias_blk
* ---------------------------------------------------------------------------
* bias_blk.sp  pga_bias currents, VCM and supply current
* ---------------------------------------------------------------------------
* Not self-biased (IBIAS comes from the bench): no start-up check.

* supplies: block and receiver loads apart
vdd   VDD   0 {vdd}
vddl  VDDL  0 {vdd}

* IBIAS source
ibias IBIAS 0 10u
rbias IBIAS 0 10meg
cbias IBIAS 0 1p

xdut VDD 0 IBIAS IB_OA1 IB_OA2 IB_GM1 IB_GM2 VCM pga_bias

* receivers: PMOS diode at each IB port
vm1 d1 IB_OA1 0
vm2 d2 IB_OA2 0
vm3 d3 IB_GM1 0
vm4 d4 IB_GM2 0
xl1 d1 d1 VDDL VDDL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 d2 d2 VDDL VDDL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 d3 d3 VDDL VDDL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 d4 d4 VDDL VDDL sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VCM output impedance probe (ac only)
izv 0 VCM dc 0 ac 1

.control
op
let ib_oa1_ua = i(vm1)*1e6
let ib_oa2_ua = i(vm2)*1e6
let ib_gm1_ua = i(vm3)*1e6
let ib_gm2_ua = i(vm4)*1e6
let e1 = abs(ib_oa1_ua/10 - 1)
let e2 = abs(ib_oa2_ua/10 - 1)
let e3 = abs(ib_gm1_ua/10 - 1)
let e4 = abs(ib_gm2_ua/10 - 1)
let ib_err_pct = 100*max(max(e1, e2), max(e3, e4))
let vcm_v = v(VCM)
let vcm_ratio = v(VCM)/v(VDD)
let idd_ma = -i(vdd)*1e3
let idd_total_ma = (-i(vdd) - i(vddl))*1e3
let vpin_min_v = min(min(v(IB_OA1), v(IB_OA2)), min(v(IB_GM1), v(IB_GM2)))
let vibias_v = v(IBIAS)
let vx_v = v(xdut.xr0)
let vbn_v = v(xdut.vbn)
let vbc_v = v(xdut.vbc)
print ib_oa1_ua ib_oa2_ua ib_gm1_ua ib_gm2_ua ib_err_pct
print vcm_v vcm_ratio idd_ma idd_total_ma
print vpin_min_v vibias_v vx_v vbn_v vbc_v
if (ib_oa1_ua < 1) or (vcm_v < 0.1)
  echo "ERROR: bias off"
  quit 1
end
ac dec 10 1k 1meg
meas ac zdc find vm(VCM) at=1k
meas ac z1m find vm(VCM) at=1meg
let zvcm_kohm = zdc/1e3
let zvcm_1meg_kohm = z1m/1e3
print zvcm_kohm zvcm_1meg_kohm
.endc
.end
