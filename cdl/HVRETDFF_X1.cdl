* HVRETDFF_X1.cdl  written by vorsa cell HVRETDFF_X1
.SUBCKT HVRETDFF_X1 D CK SAVE RESTORE Q VDD VDDR VSS
*.PININFO D:I CK:I SAVE:I RESTORE:I Q:O VDD:B VDDR:B VSS:B
MNC1 CKN CK VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPC1 CKN CK VDD VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNC2 CKP CKN VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPC2 CKP CKN VDD VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNT1 M1 CKN D VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPT1 M1 CKP D VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNM M2 M1 VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPM M2 M1 VDD VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNK11 k1_n1 M2 VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MNK12 M1 CKP k1_n1 VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPK11 k1_p1 M2 VDD VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MPK12 M1 CKN k1_p1 VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNT2 S CKP M2 VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPT2 S CKN M2 VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNS SB S VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPS SB S VDD VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNK21 k2_n1 SB VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MNK22 k2_n2 RESTOREB k2_n1 VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MNK23 S CKN k2_n2 VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPK21 k2_p1 SB VDD VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MPK22 k2_p2 RESTORE k2_p1 VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MPK23 S CKP k2_p2 VDD sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNQ Q S VSS VSS sg13_hv_nmos W=1u L=0.45u ng=1 m=1
MPQ Q S VDD VDD sg13_hv_pmos W=2u L=0.4u ng=1 m=1
MNSV1 sv_n1 S VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MNSV2 B SAVE sv_n1 VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPSV1 sv_p1 S VDDR VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MPSV2 B SAVEB sv_p1 VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNB BB B VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPB BB B VDDR VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNKB1 kb_n1 BB VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MNKB2 B SAVEB kb_n1 VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPKB1 kb_p1 BB VDDR VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MPKB2 B SAVE kb_p1 VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNRS1 rs_n1 B VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MNRS2 S RESTORE rs_n1 VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPRS1 rs_p1 B VDDR VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MPRS2 S RESTOREB rs_p1 VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNSVB SAVEB SAVE VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPSVB SAVEB SAVE VDDR VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
MNRSB RESTOREB RESTORE VSS VSS sg13_hv_nmos W=0.5u L=0.45u ng=1 m=1
MPRSB RESTOREB RESTORE VDDR VDDR sg13_hv_pmos W=1u L=0.4u ng=1 m=1
.ENDS
