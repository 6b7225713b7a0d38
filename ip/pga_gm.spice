* ---------------------------------------------------------------------------
* pga_gm.spice  DC-offset transconductor
* ---------------------------------------------------------------------------
* PMOS pair, each side with its own tail, rppd degeneration between the
* sources: Gm = 2/(Rdeg + 2/gm1); Rdeg follows the gm parameter.
* V(INP)-V(INN) = +Vd: OUTP sinks i, OUTN sources i, Gm = 2i/Vd.
* NMOS output sinks from a replica half (tail, input at VCM, sink diode)
* so the sinks cancel the tails and no CM current leaves the outputs.
.subckt pga_gm VDD VSS INP INN OUTP OUTN IB VCM gm=0.69m

* bias diode, 10 uA from IB
* gm/ID 12, L 1: IB diode, mirror reference
xpib IB    IB   VDD VDD sg13_lv_pmos w=11.5u l=1u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u

* split tails, 80 uA each
* gm/ID 12, L 1: tail, 8x the IB diode, 0.2 V headroom
xpta sa    IB   VDD VDD sg13_lv_pmos w=92u l=1u ng=8 as=31.28p ad=31.28p ps=184.68u pd=184.68u
xptb sb    IB   VDD VDD sg13_lv_pmos w=92u l=1u ng=8 as=31.28p ad=31.28p ps=184.68u pd=184.68u

* input pair, bulk at source
* gm/ID 20, L 0.5: input pair, gm against Rdeg, noise
xp1a OUTP  INP  sa  sa  sg13_lv_pmos w=200u l=0.5u ng=16 as=68p ad=68p ps=400.68u pd=400.68u
xp1b OUTN  INN  sb  sb  sg13_lv_pmos w=200u l=0.5u ng=16 as=68p ad=68p ps=400.68u pd=400.68u

* degeneration: 2/gm less the pair's 2/gm1 (1250 ohm), rppd w=1u
xrdeg sa   sb   VSS rppd w=1u l={(2/gm-1250-70)/256.92*1e-6} b=0

* output sinks
* gm/ID 8, L 2: output sink, matched to the replica
xn1a OUTP  vcn  VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 as=5.98p ad=5.98p ps=35.88u pd=35.88u
xn1b OUTN  vcn  VSS VSS sg13_lv_nmos w=17.6u l=2u ng=8 as=5.98p ad=5.98p ps=35.88u pd=35.88u

* replica half at 1/8: tail, input at VCM, sink diode
* gm/ID 12, L 1: replica tail
xptr sr    IB   VDD VDD sg13_lv_pmos w=11.5u l=1u ng=1 as=3.91p ad=3.91p ps=23.68u pd=23.68u
* gm/ID 20, L 0.5: replica input
xp1r vcn   VCM  sr  sr  sg13_lv_pmos w=25u l=0.5u ng=2 as=8.5p ad=8.5p ps=50.68u pd=50.68u
* gm/ID 8, L 2: replica sink diode
xn1r vcn   vcn  VSS VSS sg13_lv_nmos w=2.17u l=2u ng=1 as=0.74p ad=0.74p ps=5.02u pd=5.02u

* wire loads
cw_ib  IB  VSS 2f
cw_sa  sa  VSS 3f
cw_sb  sb  VSS 3f
cw_sr  sr  VSS 1f
cw_vcn vcn VSS 4f
.ends pga_gm
