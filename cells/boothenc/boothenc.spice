* boothenc: radix-4 Booth encoder for one partial-product row

.subckt boothenc B2I1 B2I B2IM1 NEG NEGB X XB Z ZB VDD VSS

* tie pair that holds the NEG path's transmission gate on
XMtp hi lo VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMtn lo hi VSS VSS sg13_lv_nmos w=0.30u l=0.13u

* stage 1: non-full-swing XOR and XNOR, B2I with B2IM1
XMxp1 x1 B2I B2IM1 VDD sg13_lv_pmos w=1.20u l=0.13u
XMxp2 x1 B2IM1 B2I VDD sg13_lv_pmos w=1.20u l=0.13u
XMxn1 x1 B2I xs VSS sg13_lv_nmos w=0.90u l=0.13u
XMxn2 xs B2IM1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMxn3 x1n B2I B2IM1 VSS sg13_lv_nmos w=0.80u l=0.13u
XMxn4 x1n B2IM1 B2I VSS sg13_lv_nmos w=0.80u l=0.13u
XMxp3 x1n B2I xns VDD sg13_lv_pmos w=1.20u l=0.13u
XMxp4 xns B2IM1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* stage 1: the same gates, B2I1 with B2I
XMyp1 y1 B2I1 B2I VDD sg13_lv_pmos w=1.20u l=0.13u
XMyp2 y1 B2I B2I1 VDD sg13_lv_pmos w=1.20u l=0.13u
XMyn1 y1 B2I1 ys VSS sg13_lv_nmos w=0.90u l=0.13u
XMyn2 ys B2I VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMyn3 y1n B2I1 B2I VSS sg13_lv_nmos w=0.90u l=0.13u
XMyn4 y1n B2I B2I1 VSS sg13_lv_nmos w=0.90u l=0.13u
XMyp3 y1n B2I1 yns VDD sg13_lv_pmos w=1.20u l=0.13u
XMyp4 yns B2I VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* stage 1: NEG through a held-on transmission gate, NEGB through an inverter
XMgn n1 hi B2I1 VSS sg13_lv_nmos w=0.40u l=0.13u
XMgp n1 lo B2I1 VDD sg13_lv_pmos w=0.60u l=0.13u
XMin n1n B2I1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMip n1n B2I1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* level restore: each XNOR pulls its XOR to ground, and each XOR lifts its XNOR
XMrx1 x1 x1n VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMrx2 x1n x1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMry1 y1 y1n VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMry2 y1n y1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* stage 2: inverters after the restored XOR and XNOR
XMa1n xb2 x1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMa1p xb2 x1 VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XMa2n x2 x1n VSS VSS sg13_lv_nmos w=0.70u l=0.13u
XMa2p x2 x1n VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMa3n nb2 n1 VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMa3p nb2 n1 VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMa4n n2 n1n VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XMa4p n2 n1n VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* stage 2: ZB as NOR of the XORs, Z as NAND of the XNORs
XMo1p zbs x1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XMo2p zb2 y1 zbs VDD sg13_lv_pmos w=1.20u l=0.13u
XMo1n zb2 x1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMo2n zb2 y1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMd1n zs x1n VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMd2n z2 y1n zs VSS sg13_lv_nmos w=0.90u l=0.13u
XMd1p z2 x1n VDD VDD sg13_lv_pmos w=0.60u l=0.13u
XMd2p z2 y1n VDD VDD sg13_lv_pmos w=0.60u l=0.13u

* stage 3: row drivers
XMbxn X xb2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMbxp X xb2 VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XMbxbn XB x2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMbxbp XB x2 VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XMbnn NEG nb2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMbnp NEG nb2 VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XMbnbn NEGB n2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMbnbp NEGB n2 VDD VDD sg13_lv_pmos w=2.40u l=0.13u
XMbzn Z zb2 VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMbzp Z zb2 VDD VDD sg13_lv_pmos w=1.80u l=0.13u
XMbzbn ZB z2 VSS VSS sg13_lv_nmos w=1.20u l=0.13u
XMbzbp ZB z2 VDD VDD sg13_lv_pmos w=2.40u l=0.13u
.ends boothenc
