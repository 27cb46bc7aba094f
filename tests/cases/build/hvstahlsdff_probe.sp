* the plan's hvstahlsdff topology as a routing probe: STAHL-A transparent while CK = 0 and STAHL-B
* while CK = 1, a CKB inverter for each half of each latch, weak keepers on Q0 and Q1 of both
* latches, the input multiplexer on A.D1 (EN ? SI : D), the output multiplexer (Q = EN ? B.Q0 :
* B.Q1), buffers on Q and SO (SO = B.Q1) and the ENB inverter
.subckt hvstahlsdff_probe CK D SI EN Q SO VDD VSS
*.PININFO CK:I D:I SI:I EN:I Q:O SO:O VDD:P VSS:G
* ENB and the four CKB nets
XENBN ENB EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XENBP ENB EN VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XCKA0N ACKB0 CK VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XCKA0P ACKB0 CK VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XCKA1N ACKB1 CK VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XCKA1P ACKB1 CK VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XCKB0N BCKB0 CK VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XCKB0P BCKB0 CK VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XCKB1N BCKB1 CK VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XCKB1P BCKB1 CK VDD VDD sg13_hv_pmos w=1.2u l=0.4u
* input multiplexer: AD1 = EN ? SI : D, an AOI22 and an inverter
XDA1 DZ EN DX1 VSS sg13_hv_nmos w=0.6u l=0.45u
XDA2 DX1 SI VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XDB1 DZ ENB DX2 VSS sg13_hv_nmos w=0.6u l=0.45u
XDB2 DX2 D VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XDP1 DY EN VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XDP2 DY SI VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XDP3 DZ ENB DY VDD sg13_hv_pmos w=1.2u l=0.4u
XDP4 DZ D DY VDD sg13_hv_pmos w=1.2u l=0.4u
XDIN AD1 DZ VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XDIP AD1 DZ VDD VDD sg13_hv_pmos w=1.2u l=0.4u
* STAHL-A: TG1 to TG4 open while CK = 0
XT1NA D ACKB0 AN1 VSS sg13_hv_nmos w=0.6u l=0.45u
XT1PA D CK AN1 VDD sg13_hv_pmos w=1u l=0.4u
XT2NA AD1 ACKB1 AN2 VSS sg13_hv_nmos w=0.6u l=0.45u
XT2PA AD1 CK AN2 VDD sg13_hv_pmos w=1u l=0.4u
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
XT3PA AN8 ACKB0 AN1 VDD sg13_hv_pmos w=0.3u l=0.4u
XI6NA AN6 AQ1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI6PA AN6 AQ1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XI4NA AN7 AN6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI4PA AN7 AN6 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XT4NA AN7 CK AN2 VSS sg13_hv_nmos w=0.3u l=0.45u
XT4PA AN7 ACKB1 AN2 VDD sg13_hv_pmos w=0.3u l=0.4u
* weak keepers on Q0 and Q1, driven from N5 and N6
XK0NA AQ0 AN5 VSS VSS sg13_hv_nmos w=0.3u l=1u
XK0PA AQ0 AN5 VDD VDD sg13_hv_pmos w=0.3u l=1u
XK1NA AQ1 AN6 VSS VSS sg13_hv_nmos w=0.3u l=1u
XK1PA AQ1 AN6 VDD VDD sg13_hv_pmos w=0.3u l=1u
* STAHL-B: TG1 to TG4 open while CK = 1
XT1NB AQ0 CK BN1 VSS sg13_hv_nmos w=0.6u l=0.45u
XT1PB AQ0 BCKB0 BN1 VDD sg13_hv_pmos w=1u l=0.4u
XT2NB AQ1 CK BN2 VSS sg13_hv_nmos w=0.6u l=0.45u
XT2PB AQ1 BCKB1 BN2 VDD sg13_hv_pmos w=1u l=0.4u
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
XC0P2B BQ0 BM0 BC0P VDD sg13_hv_pmos w=2u l=0.4u
XC0N2B BQ0 BM0 BC0N VSS sg13_hv_nmos w=1u l=0.45u
XC0N1B BC0N BN3 VSS VSS sg13_hv_nmos w=1u l=0.45u
XC1P1B BC1P BN4 VDD VDD sg13_hv_pmos w=2u l=0.4u
XC1P2B BQ1 BM1 BC1P VDD sg13_hv_pmos w=2u l=0.4u
XC1N2B BQ1 BM1 BC1N VSS sg13_hv_nmos w=1u l=0.45u
XC1N1B BC1N BN4 VSS VSS sg13_hv_nmos w=1u l=0.45u
XI5NB BN5 BQ0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI5PB BN5 BQ0 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XI1NB BN8 BN5 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI1PB BN8 BN5 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XT3NB BN8 BCKB0 BN1 VSS sg13_hv_nmos w=0.3u l=0.45u
XT3PB BN8 CK BN1 VDD sg13_hv_pmos w=0.3u l=0.4u
XI6NB BN6 BQ1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI6PB BN6 BQ1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XI4NB BN7 BN6 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XI4PB BN7 BN6 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XT4NB BN7 BCKB1 BN2 VSS sg13_hv_nmos w=0.3u l=0.45u
XT4PB BN7 CK BN2 VDD sg13_hv_pmos w=0.3u l=0.4u
* weak keepers on Q0 and Q1, driven from N5 and N6
XK0NB BQ0 BN5 VSS VSS sg13_hv_nmos w=0.3u l=1u
XK0PB BQ0 BN5 VDD VDD sg13_hv_pmos w=0.3u l=1u
XK1NB BQ1 BN6 VSS VSS sg13_hv_nmos w=0.3u l=1u
XK1PB BQ1 BN6 VDD VDD sg13_hv_pmos w=0.3u l=1u
* output multiplexer: Q = EN ? BQ0 : BQ1, an AOI22 and the output buffer
XQA1 QZ EN QX1 VSS sg13_hv_nmos w=0.6u l=0.45u
XQA2 QX1 BQ0 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XQB1 QZ ENB QX2 VSS sg13_hv_nmos w=0.6u l=0.45u
XQB2 QX2 BQ1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XQP1 QY EN VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XQP2 QY BQ0 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XQP3 QZ ENB QY VDD sg13_hv_pmos w=1.2u l=0.4u
XQP4 QZ BQ1 QY VDD sg13_hv_pmos w=1.2u l=0.4u
XQON Q QZ VSS VSS sg13_hv_nmos w=1u l=0.45u
XQOP Q QZ VDD VDD sg13_hv_pmos w=2u l=0.4u
* SO = B.Q1 through two inverters
XSI1N SON BQ1 VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XSI1P SON BQ1 VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XSO2N SO SON VSS VSS sg13_hv_nmos w=1u l=0.45u
XSO2P SO SON VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends hvstahlsdff_probe
