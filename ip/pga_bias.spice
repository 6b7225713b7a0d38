* ---------------------------------------------------------------------------
* pga_bias.spice  bias current sinks and VCM = VDD/3
* ---------------------------------------------------------------------------
* IBIAS: 10 uA pulled out by the bench through the PMOS diode mp0.
* Every IB_* pin sinks 10 uA through a cascoded NMOS mirror; the reference
* cascode takes its gate from the top of rb (wide-swing, no extra branch),
* so the reference and output bottom devices share one drain voltage.
* VCM: three equal rppd units, VDD/3 from the lower one, cmim bypass.

.subckt pga_bias VDD VSS IBIAS IB_OA1 IB_OA2 IB_GM1 IB_GM2 VCM

* PMOS input mirror
* gm/ID 10, L 2: IBIAS diode, matching
xmp0 IBIAS  IBIAS VDD VDD sg13_lv_pmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u
* gm/ID 10, L 2: copy into the NMOS reference
xmp1 vbc    IBIAS VDD VDD sg13_lv_pmos w=14u l=2u ng=1 as=4.76p ad=4.76p ps=28.68u pd=28.68u

* NMOS reference, wide-swing cascode
* rppd ~20k: 0.2 V from cascode gate to mirror gate
xrb  vbc    vbn   VSS rppd w=1u l=77u b=0
* gm/ID 15, L 0.5: reference cascode
xmn0c vbn   vbc   xr0 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* gm/ID 10, L 2: reference bottom, matching
xmn0 xr0    vbn   VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* sinks, 10 uA each
* gm/ID 10, L 2: sink bottom, matching
xmn1 xo1    vbn   VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn2 xo2    vbn   VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn3 xo3    vbn   VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn4 xo4    vbn   VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 15, L 0.5: sink cascode, output resistance
xmn1c IB_OA1 vbc  xo1 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn2c IB_OA2 vbc  xo2 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn3c IB_GM1 vbc  xo3 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn4c IB_GM2 vbc  xo4 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* gate line bypass
xcbn vbn    VSS cap_cmim w=20u l=20u
xcbc vbc    VSS cap_cmim w=20u l=20u

* VCM divider, 20 uA
xrd2 VDD    vmid  VSS rppd w=2u l=154u b=0
xrd1 vmid   VCM   VSS rppd w=2u l=154u b=0
xrd0 VCM    VSS   VSS rppd w=2u l=154u b=0
* VCM bypass
xcvcm VCM   VSS cap_cmim w=50u l=50u

* wire loads
cw_ibias  IBIAS  VSS 3f
cw_vbc    vbc    VSS 5f
cw_vbn    vbn    VSS 5f
cw_xr0    xr0    VSS 1f
cw_xo1    xo1    VSS 1f
cw_xo2    xo2    VSS 1f
cw_xo3    xo3    VSS 1f
cw_xo4    xo4    VSS 1f
cw_iboa1  IB_OA1 VSS 5f
cw_iboa2  IB_OA2 VSS 5f
cw_ibgm1  IB_GM1 VSS 5f
cw_ibgm2  IB_GM2 VSS 5f
cw_vmid   vmid   VSS 2f
cw_vcm    VCM    VSS 5f

.ends pga_bias
