* ---------------------------------------------------------------------------
* pga_gm.spice  DC-offset transconductor
* ---------------------------------------------------------------------------
* Each input drives a PMOS follower at a constant current inside a flipped
* follower loop, so the rppd resistor between the two sources carries
* Vd/Rdeg. The shunts absorb it and the output copies take one eighth of
* the shunt current, so Gm = 2/(8 Rdeg).
* V(INP)-V(INN) = +Vd: OUTP sinks i, OUTN sources i, Gm = 2i/Vd.
* The inputs float on C0 in HOLD and the followers draw up to 0.3 nA of gate
* current each. A held C0 must not see a difference between the two, so each
* follower keeps its Vsg and its Vgd whatever the held level: the current
* is fixed by sinks, and a cascode whose gate sits one diode below the
* source holds the drain at a fixed distance from the source.
* gm also scales every branch current and width by k = gm/0.69m, so only
* 0.69m and 0.345m give whole finger counts.
.subckt pga_gm VDD VSS INP INN OUTP OUTN IB VCM gm=0.69m
.param k={gm/0.69m}

* bias from IB, 2.875u PMOS fingers at 2.5 uA
* gm/ID 12, L 1: IB diode, mirror reference
xpib  IB    IB    VDD   VDD   sg13_lv_pmos w=11.5u l=1u ng=4 as=3.91p ad=3.91p ps=23.68u pd=23.68u
* gm/ID 12, L 1: 10 uA into the NMOS reference
xpnb  nb    IB    VDD   VDD   sg13_lv_pmos w=11.5u l=1u ng=4 as=3.91p ad=3.91p ps=23.68u pd=23.68u
* gm/ID 8, L 2: NMOS reference diode, 5 uA per 1.1u finger
xnb   nb    nb    VSS   VSS   sg13_lv_nmos w=2.2u l=2u ng=2 as=0.748p ad=0.748p ps=5.08u pd=5.08u
* gm/ID 12, L 1: 15 uA into the follower sink reference
xpn3  n3    IB    VDD   VDD   sg13_lv_pmos w=17.25u l=1u ng=6 as=5.865p ad=5.865p ps=35.18u pd=35.18u
* gm/ID 5, L 4: follower sink reference, 7.5 uA per finger, low noise
xn3   n3    n3    VSS   VSS   sg13_lv_nmos w=2.2u l=4u ng=2 as=0.748p ad=0.748p ps=5.08u pd=5.08u
* gm/ID 12, L 1: 5 uA into the weak-inversion reference
xpnw  nw    IB    VDD   VDD   sg13_lv_pmos w=5.75u l=1u ng=2 as=1.955p ad=1.955p ps=12.18u pd=12.18u
* gm/ID 17, L 8: reference of the cascode and diode sinks, 0.31 uA per finger
* for saturation at 0.13 V
xnw   nw    nw    VSS   VSS   sg13_lv_nmos w=35.2u l=8u ng=16 as=11.97p ad=11.97p ps=71.08u pd=71.08u
* gm/ID 12, L 1: 5 uA into the sink cascode bias
xpwc  wc    IB    VDD   VDD   sg13_lv_pmos w=5.75u l=1u ng=2 as=1.955p ad=1.955p ps=12.18u pd=12.18u
* gm/ID 10, L 8: sink cascode bias, about 0.13 V above the sink gates
xnwc  wc    wc    VSS   VSS   sg13_lv_nmos w=6.6u l=8u ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u

* shunt cascode bias near VCM plus one Vgs
* gm/ID 12, L 1: follower feed, 5 uA
xpkb  kc    IB    VDD   VDD   sg13_lv_pmos w=5.75u l=1u ng=2 as=1.955p ad=1.955p ps=12.18u pd=12.18u
* gm/ID 14, L 0.5: PMOS follower from VCM
xpkf  VSS   VCM   kc    kc    sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* side a: INP, output OUTN
* gm/ID 12, L 1: source feed, 144 fingers, 360 uA
xp0a  xa    IB    VDD   VDD   sg13_lv_pmos w={414u*k} l=1u ng={144*k} as={140.8p*k} ad={140.8p*k} ps={828u*k+0.68u} pd={828u*k+0.68u}
* gm/ID 17, L 0.4: input follower at 115 uA, bulk at source. 64 um2 of gate
* for 1/f noise, which dominates at 1 MHz below about 100 um2.
xm1a  da    INP   xa    xa    sg13_lv_pmos w={160u*k} l=0.4u ng={40*k} as={54.4p*k} ad={54.4p*k} ps={320u*k+0.68u} pd={320u*k+0.68u}
* gm/ID 5, L 4: follower sink, 105 uA
xnda  da    n3    VSS   VSS   sg13_lv_nmos w={15.4u*k} l=4u ng={14*k} as={5.236p*k} ad={5.236p*k} ps={30.8u*k+0.68u} pd={30.8u*k+0.68u}
* gm/ID 8, L 2: diode that sets the cascode gate, 5 uA, bulk at source
xpda  ga    ga    xa    xa    sg13_lv_pmos w={5u*k} l=2u ng=1 as={1.7p*k} ad={1.7p*k} ps={10u*k+0.68u} pd={10u*k+0.68u}
* gm/ID 17, L 8: diode sink
xnga  ga    nw    VSS   VSS   sg13_lv_nmos w={35.2u*k} l=8u ng={16*k} as={11.97p*k} ad={11.97p*k} ps={70.4u*k+0.68u} pd={70.4u*k+0.68u}
* gm/ID 21, L 1: follower drain cascode at 10 uA, bulk at source. Its Vsg
* is 0.15 V below the diode's, so the follower drain sits that far below
* its source on both sides. L 1 keeps the drain pole above 100 MHz.
xmka  ya    ga    da    da    sg13_lv_pmos w={64u*k} l=1u ng={16*k} as={21.76p*k} ad={21.76p*k} ps={128u*k+0.68u} pd={128u*k+0.68u}
* gm/ID 27, L 1: loop sink cascode, so the 10 uA does not move with ya
xnza  ya    wc    za    VSS   sg13_lv_nmos w={70.4u*k} l=1u ng={32*k} as={23.94p*k} ad={23.94p*k} ps={140.8u*k+0.68u} pd={140.8u*k+0.68u}
* gm/ID 17, L 8: loop sink, 10 uA
xnya  za    nw    VSS   VSS   sg13_lv_nmos w={70.4u*k} l=8u ng={32*k} as={23.94p*k} ad={23.94p*k} ps={140.8u*k+0.68u} pd={140.8u*k+0.68u}
* loop compensation, 1 pF on the shunt gates
xcya  ya    VSS   cap_cmim w={31.6u*sqrt(k)} l={31.6u*sqrt(k)}
* gm/ID 16, L 0.5: shunt cascode, drain of the shunt near VCM like the copy
xmca  xa    kc    ca    VSS   sg13_lv_nmos w={80u*k} l=0.5u ng={16*k} as={27.2p*k} ad={27.2p*k} ps={160u*k+0.68u} pd={160u*k+0.68u}
* gm/ID 12, L 4: shunt, 240 uA +- 8i
xm2a  ca    ya    VSS   VSS   sg13_lv_nmos w={256u*k} l=4u ng={64*k} as={87.04p*k} ad={87.04p*k} ps={512u*k+0.68u} pd={512u*k+0.68u}
* gm/ID 12, L 4: output copy, one eighth of the shunt, 30 uA +- i
xm3a  OUTN  ya    VSS   VSS   sg13_lv_nmos w={32u*k} l=4u ng={8*k} as={10.88p*k} ad={10.88p*k} ps={64u*k+0.68u} pd={64u*k+0.68u}
* gm/ID 12, L 4: common-mode replica, one sixteenth of the shunt
xm4a  pc    ya    VSS   VSS   sg13_lv_nmos w={16u*k} l=4u ng={4*k} as={5.44p*k} ad={5.44p*k} ps={32u*k+0.68u} pd={32u*k+0.68u}
* gm/ID 3, L 8: output source, 30 uA, low noise
xp3a  OUTN  pc    VDD   VDD   sg13_lv_pmos w={17.25u*k} l=8u ng={6*k} as={5.865p*k} ad={5.865p*k} ps={34.5u*k+0.68u} pd={34.5u*k+0.68u}

* side b: INN, output OUTP
xp0b  xb    IB    VDD   VDD   sg13_lv_pmos w={414u*k} l=1u ng={144*k} as={140.8p*k} ad={140.8p*k} ps={828u*k+0.68u} pd={828u*k+0.68u}
xm1b  db    INN   xb    xb    sg13_lv_pmos w={160u*k} l=0.4u ng={40*k} as={54.4p*k} ad={54.4p*k} ps={320u*k+0.68u} pd={320u*k+0.68u}
xndb  db    n3    VSS   VSS   sg13_lv_nmos w={15.4u*k} l=4u ng={14*k} as={5.236p*k} ad={5.236p*k} ps={30.8u*k+0.68u} pd={30.8u*k+0.68u}
xpdb  gb    gb    xb    xb    sg13_lv_pmos w={5u*k} l=2u ng=1 as={1.7p*k} ad={1.7p*k} ps={10u*k+0.68u} pd={10u*k+0.68u}
xngb  gb    nw    VSS   VSS   sg13_lv_nmos w={35.2u*k} l=8u ng={16*k} as={11.97p*k} ad={11.97p*k} ps={70.4u*k+0.68u} pd={70.4u*k+0.68u}
xmkb  yb    gb    db    db    sg13_lv_pmos w={64u*k} l=1u ng={16*k} as={21.76p*k} ad={21.76p*k} ps={128u*k+0.68u} pd={128u*k+0.68u}
xnzb  yb    wc    zb    VSS   sg13_lv_nmos w={70.4u*k} l=1u ng={32*k} as={23.94p*k} ad={23.94p*k} ps={140.8u*k+0.68u} pd={140.8u*k+0.68u}
xnyb  zb    nw    VSS   VSS   sg13_lv_nmos w={70.4u*k} l=8u ng={32*k} as={23.94p*k} ad={23.94p*k} ps={140.8u*k+0.68u} pd={140.8u*k+0.68u}
xcyb  yb    VSS   cap_cmim w={31.6u*sqrt(k)} l={31.6u*sqrt(k)}
xmcb  xb    kc    cb    VSS   sg13_lv_nmos w={80u*k} l=0.5u ng={16*k} as={27.2p*k} ad={27.2p*k} ps={160u*k+0.68u} pd={160u*k+0.68u}
xm2b  cb    yb    VSS   VSS   sg13_lv_nmos w={256u*k} l=4u ng={64*k} as={87.04p*k} ad={87.04p*k} ps={512u*k+0.68u} pd={512u*k+0.68u}
xm3b  OUTP  yb    VSS   VSS   sg13_lv_nmos w={32u*k} l=4u ng={8*k} as={10.88p*k} ad={10.88p*k} ps={64u*k+0.68u} pd={64u*k+0.68u}
xm4b  pc    yb    VSS   VSS   sg13_lv_nmos w={16u*k} l=4u ng={4*k} as={5.44p*k} ad={5.44p*k} ps={32u*k+0.68u} pd={32u*k+0.68u}
xp3b  OUTP  pc    VDD   VDD   sg13_lv_pmos w={17.25u*k} l=8u ng={6*k} as={5.865p*k} ad={5.865p*k} ps={34.5u*k+0.68u} pd={34.5u*k+0.68u}

* output source diode
* The two replicas feed the diode with the mean of the two copies, so the
* sources match the copies whatever the shunts carry. A start with the
* inputs high, which turns both shunts off, then gives no common-mode
* output current.
* gm/ID 3, L 8: output source diode, 30 uA
xppc  pc    pc    VDD   VDD   sg13_lv_pmos w={17.25u*k} l=8u ng={6*k} as={5.865p*k} ad={5.865p*k} ps={34.5u*k+0.68u} pd={34.5u*k+0.68u}

* degeneration: 2/(8 gm) plus 6 ohm for the followers' negative residual,
* four rppd w=1u strips in parallel
xrd0  xa    xb    VSS   rppd w=1u l={(4*(2/(8*gm)+6)-70)/256.92*1e-6} b=0
xrd1  xa    xb    VSS   rppd w=1u l={(4*(2/(8*gm)+6)-70)/256.92*1e-6} b=0
xrd2  xa    xb    VSS   rppd w=1u l={(4*(2/(8*gm)+6)-70)/256.92*1e-6} b=0
xrd3  xa    xb    VSS   rppd w=1u l={(4*(2/(8*gm)+6)-70)/256.92*1e-6} b=0

* input common mode in HOLD
* C0 floats in HOLD and the followers' gate current charges both inputs
* alike. Two 5 pF units per input hold that common-mode drift to about
* 30 mV/ms at fast_hot.
xci0a INP   VSS   cap_cmim w={57.68u*sqrt(k)} l={57.68u*sqrt(k)}
xci1a INP   VSS   cap_cmim w={57.68u*sqrt(k)} l={57.68u*sqrt(k)}
xci0b INN   VSS   cap_cmim w={57.68u*sqrt(k)} l={57.68u*sqrt(k)}
xci1b INN   VSS   cap_cmim w={57.68u*sqrt(k)} l={57.68u*sqrt(k)}

* wire loads
cw_ib  IB  VSS 2f
cw_nb  nb  VSS 2f
cw_n3  n3  VSS 1f
cw_nw  nw  VSS 1f
cw_wc  wc  VSS 1f
cw_pc  pc  VSS 1f
cw_kc  kc  VSS 1f
cw_xa  xa  VSS 3f
cw_xb  xb  VSS 3f
cw_da  da  VSS 2f
cw_db  db  VSS 2f
cw_ga  ga  VSS 1f
cw_gb  gb  VSS 1f
cw_ya  ya  VSS 3f
cw_yb  yb  VSS 3f
cw_za  za  VSS 1f
cw_zb  zb  VSS 1f
cw_ca  ca  VSS 2f
cw_cb  cb  VSS 2f
.ends pga_gm
