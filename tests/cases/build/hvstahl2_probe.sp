* two 36-transistor STAHL latches of the plan's topology that share CK, CKB, EN and ENB: latch A
* is transparent while CK = 0 and latch B while CK = 1, as in hvstahlsdff without its multiplexers
.subckt hvstahl2_probe D0 D1 CK CKB EN ENB Q0 Q1 VDD VSS
*.PININFO D0:I D1:I CK:I CKB:I EN:I ENB:I Q0:O Q1:O VDD:P VSS:G
* latch A: TG1 and TG2 open while CK = 0
XT1NA D0 CKB AN1 VSS sg13_hv_nmos w=0.6u l=0.45u
XT1PA D0 CK AN1 VDD sg13_hv_pmos w=1u l=0.4u
XT2NA D1 CKB AN2 VSS sg13_hv_nmos w=0.6u l=0.45u
XT2PA D1 CK AN2 VDD sg13_hv_pmos w=1u l=0.4u
XI2NA AN3 AN1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XI2PA AN3 AN1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XI3NA AN4 AN2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XI3PA AN4 AN2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XM0NA AN4 ENB AM0 VSS sg13_hv_nmos w=0.6u l=0.45u
XM0PA AN4 EN AM0 VDD sg13_hv_pmos w=1u l=0.4u
XS0AA AN3 EN AA0 VSS sg13_hv_nmos w=0.6u l=0.45u
XS0BA AA0 EN AM0 VSS sg13_hv_nmos w=0.6u l=0.45u
XM1NA AN3 ENB AM1 VSS sg13_hv_nmos w=0.6u l=0.45u
XM1PA AN3 EN AM1 VDD sg13_hv_pmos w=1u l=0.4u
XS1AA AN4 EN AA1 VSS sg13_hv_nmos w=0.6u l=0.45u
XS1BA AA1 EN AM1 VSS sg13_hv_nmos w=0.6u l=0.45u
XC0P1A AC0P AN3 VDD VDD sg13_hv_pmos w=2u l=0.4u
XC0P2A AQ0 AM0 AC0P VDD sg13_hv_pmos w=2u l=0.4u
XC0N2A AQ0 AM0 AC0N VSS sg13_hv_nmos w=1u l=0.45u
XC0N1A AC0N AN3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XC1P1A AC1P AN4 VDD VDD sg13_hv_pmos w=2u l=0.4u
XC1P2A AQ1 AM1 AC1P VDD sg13_hv_pmos w=2u l=0.4u
XC1N2A AQ1 AM1 AC1N VSS sg13_hv_nmos w=1u l=0.45u
XC1N1A AC1N AN4 VSS VSS sg13_hv_nmos w=1u l=0.45u
XI5NA AN5 AQ0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI5PA AN5 AQ0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XI1NA AN8 AN5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI1PA AN8 AN5 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XT3NA AN8 CK AN1 VSS sg13_hv_nmos w=0.3u l=0.45u
XT3PA AN8 CKB AN1 VDD sg13_hv_pmos w=0.3u l=0.4u
XI6NA AN6 AQ1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI6PA AN6 AQ1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XI4NA AN7 AN6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI4PA AN7 AN6 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XT4NA AN7 CK AN2 VSS sg13_hv_nmos w=0.3u l=0.45u
XT4PA AN7 CKB AN2 VDD sg13_hv_pmos w=0.3u l=0.4u
* latch B: TG1 and TG2 open while CK = 1
XT1NB AQ0 CK BN1 VSS sg13_hv_nmos w=0.6u l=0.45u
XT1PB AQ0 CKB BN1 VDD sg13_hv_pmos w=1u l=0.4u
XT2NB AQ1 CK BN2 VSS sg13_hv_nmos w=0.6u l=0.45u
XT2PB AQ1 CKB BN2 VDD sg13_hv_pmos w=1u l=0.4u
XI2NB BN3 BN1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XI2PB BN3 BN1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XI3NB BN4 BN2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XI3PB BN4 BN2 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XM0NB BN4 ENB BM0 VSS sg13_hv_nmos w=0.6u l=0.45u
XM0PB BN4 EN BM0 VDD sg13_hv_pmos w=1u l=0.4u
XS0AB BN3 EN BA0 VSS sg13_hv_nmos w=0.6u l=0.45u
XS0BB BA0 EN BM0 VSS sg13_hv_nmos w=0.6u l=0.45u
XM1NB BN3 ENB BM1 VSS sg13_hv_nmos w=0.6u l=0.45u
XM1PB BN3 EN BM1 VDD sg13_hv_pmos w=1u l=0.4u
XS1AB BN4 EN BA1 VSS sg13_hv_nmos w=0.6u l=0.45u
XS1BB BA1 EN BM1 VSS sg13_hv_nmos w=0.6u l=0.45u
XC0P1B BC0P BN3 VDD VDD sg13_hv_pmos w=2u l=0.4u
XC0P2B Q0 BM0 BC0P VDD sg13_hv_pmos w=2u l=0.4u
XC0N2B Q0 BM0 BC0N VSS sg13_hv_nmos w=1u l=0.45u
XC0N1B BC0N BN3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XC1P1B BC1P BN4 VDD VDD sg13_hv_pmos w=2u l=0.4u
XC1P2B Q1 BM1 BC1P VDD sg13_hv_pmos w=2u l=0.4u
XC1N2B Q1 BM1 BC1N VSS sg13_hv_nmos w=1u l=0.45u
XC1N1B BC1N BN4 VSS VSS sg13_hv_nmos w=1u l=0.45u
XI5NB BN5 Q0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI5PB BN5 Q0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XI1NB BN8 BN5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI1PB BN8 BN5 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XT3NB BN8 CKB BN1 VSS sg13_hv_nmos w=0.3u l=0.45u
XT3PB BN8 CK BN1 VDD sg13_hv_pmos w=0.3u l=0.4u
XI6NB BN6 Q1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI6PB BN6 Q1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XI4NB BN7 BN6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI4PB BN7 BN6 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XT4NB BN7 CKB BN2 VSS sg13_hv_nmos w=0.3u l=0.45u
XT4PB BN7 CK BN2 VDD sg13_hv_pmos w=0.3u l=0.4u
.ends hvstahl2_probe
