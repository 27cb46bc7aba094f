.subckt hvinv_1 A Y VDD VSS
X0 Y a_gate VSS VSS sg13_hv_nmos w=1u l=0.45u
X1 Y a_gate VDD VDD sg13_hv_pmos w=2u l=0.4u
R0 a_gate A 12.5
R1 y_strap Y 3.1
* coupling
C0 y_strap VSS 0.21f
C1 a_well VSS 0.05f
.ends
