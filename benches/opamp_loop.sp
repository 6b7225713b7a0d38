opamp_loop
* ---------------------------------------------------------------------------
* opamp_loop.sp  pga_opamp loop gains in the 0 dB network, loaded as stage 2
* ---------------------------------------------------------------------------
* Run by benches/opamp_loop.py, which puts the kit header, the cell netlist and
* pga_opamp_cmx (the op-amp with its CMFB loop opened at the sense pair's gates
* and at the controlled sinks' gates, meas/loops.py) ahead of this deck.
* 10 k rppd in and 10 k rppd back per side, 1 k sources, 2 k per side to a
* floating centre and 100 fF per side. Middlebrook double injection, voltage
* then current, each ratio written for the script:
*   DM  at both outputs in antiphase                  dm_v, dm_i
*   CM  at the sense pair's gates (vks, iks)          cmsense_v, cmsense_i
*   CM  at the controlled sinks' gates (vkc, ikc)     cmsinks_v, cmsinks_i

vdd  VDD 0 {vdd}
vvcm VCM 0 dc {vdd/3}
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

xdut VDD 0 INP INN OUTP OUTN VCM IB pga_opamp_cmx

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
echo "vocm_v = $&vocm_v"

* DM voltage injection
alter @vzp[acmag] = 1
alter @vzn[acmag] = -1
ac dec 40 1k 20g
let r = -(v(OUTP)-v(OUTN))/(v(mp)-v(mn))
wrdata dm_v.wrdata real(r) imag(r)

* DM current injection
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = -1
ac dec 40 1k 20g
let r = (i(vzp)-i(vzn))/(i(vpbp)-i(vpbn))
wrdata dm_i.wrdata real(r) imag(r)
alter @izp[acmag] = 0
alter @izn[acmag] = 0

* CM at the sense pair's gates
alter @v.xdut.vks[acmag] = 1
ac dec 40 1k 20g
let r = -v(xdut.sns)/v(xdut.snsg)
wrdata cmsense_v.wrdata real(r) imag(r)
alter @v.xdut.vks[acmag] = 0
alter @i.xdut.iks[acmag] = 1
ac dec 40 1k 20g
let r = -i(v.xdut.vks)/(i(v.xdut.vks) + 1)
wrdata cmsense_i.wrdata real(r) imag(r)
alter @i.xdut.iks[acmag] = 0

* CM at the controlled sinks' gates
alter @v.xdut.vkc[acmag] = 1
ac dec 40 1k 20g
let r = -v(xdut.vcmc)/v(xdut.vcmcg)
wrdata cmsinks_v.wrdata real(r) imag(r)
alter @v.xdut.vkc[acmag] = 0
alter @i.xdut.ikc[acmag] = 1
ac dec 40 1k 20g
let r = -i(v.xdut.vkc)/(i(v.xdut.vkc) + 1)
wrdata cmsinks_i.wrdata real(r) imag(r)
.endc
.end
