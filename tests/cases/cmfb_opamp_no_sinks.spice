* an op-amp netlist whose sinks are not on vcmc: the sinks break finds nothing
.subckt pga_opamp VDD VSS INP INN OUTP OUTN VCM IB
X1 vcmc sns ctsa ctsa sg13_lv_pmos w=8u l=0.26u
X4 vcd vcmc VSS VSS sg13_lv_nmos w=4u l=0.5u
X6 fp vbn VSS VSS sg13_lv_nmos w=4u l=0.5u
.ends pga_opamp
