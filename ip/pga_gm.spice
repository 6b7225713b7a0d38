* ---------------------------------------------------------------------------
* pga_gm.spice  DC-offset transconductor
* ---------------------------------------------------------------------------
* Each input drives a PMOS follower at a constant 5 uA, and a shunt NMOS
* inside the follower's loop takes the current of the rppd resistor between
* the two sources, so Gm = 2/Rdeg and the output copies the shunts.
* V(INP)-V(INN) = +Vd: OUTP sinks i, OUTN sources i, Gm = 2i/Vd.
* The inputs float on C0 in HOLD, so their gate current sets the hold time.
* The followers keep Vsg equal on both sides whatever the held level, so the
* two gate currents stay equal and move C0 only by common mode.
.subckt pga_gm VDD VSS INP INN OUTP OUTN IB VCM gm=0.69m

* bias from IB, 2.875u PMOS fingers throughout
* gm/ID 12, L 1: IB diode, mirror reference
xpib IB    IB   VDD VDD sg13_lv_pmos w=11.5u l=1u ng=4 as=3.91p ad=3.91p ps=23.68u pd=23.68u
* gm/ID 12, L 1: 10 uA into the NMOS reference
xpnb nb    IB   VDD VDD sg13_lv_pmos w=11.5u l=1u ng=4 as=3.91p ad=3.91p ps=23.68u pd=23.68u
* gm/ID 8, L 2: NMOS reference diode, 5 uA per 1.1u finger
xnb  nb    nb   VSS VSS sg13_lv_nmos w=2.2u l=2u ng=2 as=0.75p ad=0.75p ps=5.08u pd=5.08u

* source feeds, 50 uA each
* gm/ID 12, L 1: 5x the IB diode, 0.2 V headroom at slow_cold
xp0a xa    IB   VDD VDD sg13_lv_pmos w=57.5u l=1u ng=20 as=19.55p ad=19.55p ps=116.18u pd=116.18u
xp0b xb    IB   VDD VDD sg13_lv_pmos w=57.5u l=1u ng=20 as=19.55p ad=19.55p ps=116.18u pd=116.18u

* input followers, bulk at source
* gm/ID 17, L 0.5: input follower at 5 uA, 4 um2 of gate for low tunnelling
* current and 1.1 mV pair mismatch
xm1a ya    INP  xa  xa  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xm1b yb    INN  xb  xb  sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 8, L 2: follower current sink, one reference finger
xnya ya    nb   VSS VSS sg13_lv_nmos w=1.1u l=2u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u
xnyb yb    nb   VSS VSS sg13_lv_nmos w=1.1u l=2u ng=1 as=0.37p ad=0.37p ps=2.88u pd=2.88u

* cascode bias near VCM plus one Vgs
* gm/ID 12, L 1: follower feed, 5 uA
xpkb kc    IB   VDD VDD sg13_lv_pmos w=5.75u l=1u ng=2 as=1.96p ad=1.96p ps=12.18u pd=12.18u
* gm/ID 14, L 0.5: PMOS follower from VCM
xpkf VSS   VCM  kc  kc  sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* shunts and their output copies
* The shunts are cascoded so that their drains sit near VCM like those of
* the output copies. Without it the drain-induced barrier lowering of the
* L 2 devices left the copies 12 % short, and Gm and the output CM current
* with them.
* gm/ID 17, L 0.5: shunt cascode
xmca xa    kc   ca  VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.2u pd=42.2u
xmcb xb    kc   cb  VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=6.8p ad=6.8p ps=42.2u pd=42.2u
* gm/ID 14, L 2: shunt, 45 uA +- i
xm2a ca    ya   VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82.2u pd=82.2u
xm2b cb    yb   VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82.2u pd=82.2u
* gm/ID 14, L 2: output copy, equal to the shunt
xm3a OUTN  ya   VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82.2u pd=82.2u
xm3b OUTP  yb   VSS VSS sg13_lv_nmos w=40u l=2u ng=8 as=13.6p ad=13.6p ps=82.2u pd=82.2u

* output sources
* gm/ID 12, L 1: 17 of the feed's 20 fingers. Their larger Vsd gives them
* about 6 % more current per finger, so the sources match the 45 uA copies.
xp3a OUTN  IB   VDD VDD sg13_lv_pmos w=48.875u l=1u ng=17 as=16.62p ad=16.62p ps=98.43u pd=98.43u
xp3b OUTP  IB   VDD VDD sg13_lv_pmos w=48.875u l=1u ng=17 as=16.62p ad=16.62p ps=98.43u pd=98.43u

* degeneration: 2/gm less the followers' residual (104 ohm), rppd w=1u
xrdeg xa   xb   VSS rppd w=1u l={(2/gm-104-70)/256.92*1e-6} b=0

* input common mode in HOLD
* C0 floats in HOLD and the followers' gate current charges both inputs
* alike. These capacitors slow that common-mode drift to a few mV per ms.
xcia INP   VSS  cap_cmim w=25.8u l=25.8u
xcib INN   VSS  cap_cmim w=25.8u l=25.8u

* wire loads
cw_ib  IB  VSS 2f
cw_nb  nb  VSS 2f
cw_kc  kc  VSS 1f
cw_xa  xa  VSS 3f
cw_xb  xb  VSS 3f
cw_ya  ya  VSS 3f
cw_yb  yb  VSS 3f
cw_ca  ca  VSS 2f
cw_cb  cb  VSS 2f
.ends pga_gm
