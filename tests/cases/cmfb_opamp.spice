* a cut-down op-amp netlist for the CMFB break: sense pair, mirror, sinks
.subckt pga_opamp VDD VSS INP INN OUTP OUTN VCM IB
X1 vcmc sns ctsa ctsa sg13_lv_pmos w=8u l=0.26u
X2 ctsa sns vcmc ctsa sg13_lv_pmos w=8u l=0.26u
X3 vcr VCM ctsb ctsb sg13_lv_pmos w=8u l=0.26u
X4 vcd vcmc VSS VSS sg13_lv_nmos w=4u l=0.5u
X5 VSS vcmc vcd VSS sg13_lv_nmos w=4u l=0.5u
X6 fp vcmc VSS VSS sg13_lv_nmos w=4u l=0.5u
X7 VSS vcmc fn VSS sg13_lv_nmos w=4u l=0.5u
X8 fp vbn VSS VSS sg13_lv_nmos w=4u l=0.5u
Cw1 VSS sns 1f
Cw2 VSS vcmc 1f
X9 OUTP sns cap_cmim l=8u w=8u
.ends pga_opamp
.subckt other A B
R1 A B 1k
.ends other
