* boothenc: radix-4 Booth encoder for one partial-product row
* B2I1, B2I and B2IM1 are b(2i+1), b(2i) and b(2i-1). Every select output
* passes three stages: a NAND2, NOR2 or inverter of the inputs, an AOI or OAI
* gate, and a two-finger inverter driver.

.subckt boothenc B2I1 B2I B2IM1 NEG NEGB X XB Z ZB VDD VSS

* stage 1: t = NAND(b0, bm), r = NOR(b0, bm), b1n and b1s = NOT b1
XMtn1 t B2I tm VSS sg13_lv_nmos w=0.90u l=0.13u
XMtn2 tm B2IM1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMtp1 t B2I VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XMtp2 t B2IM1 VDD VDD sg13_lv_pmos w=0.56u l=0.13u
XMrn1 r B2I VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMrn2 r B2IM1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMrp1 r B2I rm VDD sg13_lv_pmos w=1.24u l=0.13u
XMrp2 rm B2IM1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMbn b1n B2I1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMbp b1n B2I1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMsn b1s B2I1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMsp b1s B2I1 VDD VDD sg13_lv_pmos w=0.36u l=0.13u

* stage 2: xn = NOT((b0 + bm) t) = b0 XNOR bm
XMan1 xn B2I an VSS sg13_lv_nmos w=0.90u l=0.13u
XMan2 xn B2IM1 an VSS sg13_lv_nmos w=0.90u l=0.13u
XMan3 an t VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMap1 xn B2I ap VDD sg13_lv_pmos w=0.99u l=0.13u
XMap2 ap B2IM1 VDD VDD sg13_lv_pmos w=0.99u l=0.13u
XMap3 xn t VDD VDD sg13_lv_pmos w=0.99u l=0.13u

* stage 2: xr = NOT(b0 bm + r) = b0 XOR bm
XMon1 xr B2I on VSS sg13_lv_nmos w=0.90u l=0.13u
XMon2 on B2IM1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMon3 xr r VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMop1 xr B2I op VDD sg13_lv_pmos w=1.24u l=0.13u
XMop2 xr B2IM1 op VDD sg13_lv_pmos w=1.24u l=0.13u
XMop3 op r VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* stage 2: zbi = NOT((b1 + b0 + bm)(b1n + t)), which is 1 when the three
* inputs are equal (ZB)
XMcn1 zbi B2I1 cn VSS sg13_lv_nmos w=0.90u l=0.13u
XMcn2 zbi B2I cn VSS sg13_lv_nmos w=0.90u l=0.13u
XMcn3 zbi B2IM1 cn VSS sg13_lv_nmos w=0.90u l=0.13u
XMcn4 cn b1n VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMcn5 cn t VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMcp1 zbi B2I1 cp1 VDD sg13_lv_pmos w=1.24u l=0.13u
XMcp2 cp1 B2I cp2 VDD sg13_lv_pmos w=1.24u l=0.13u
XMcp3 cp2 B2IM1 VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMcp4 zbi b1n cp3 VDD sg13_lv_pmos w=1.24u l=0.13u
XMcp5 cp3 t VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* stage 2: zi = NOT(b1 b0 bm + b1n r), which is 0 when the three inputs are
* equal (Z)
XMen1 zi B2I1 en1 VSS sg13_lv_nmos w=0.90u l=0.13u
XMen2 en1 B2I en2 VSS sg13_lv_nmos w=0.90u l=0.13u
XMen3 en2 B2IM1 VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMen4 zi b1n en3 VSS sg13_lv_nmos w=0.90u l=0.13u
XMen5 en3 r VSS VSS sg13_lv_nmos w=0.90u l=0.13u
XMep1 zi B2I1 ep VDD sg13_lv_pmos w=1.24u l=0.13u
XMep2 zi B2I ep VDD sg13_lv_pmos w=1.24u l=0.13u
XMep3 zi B2IM1 ep VDD sg13_lv_pmos w=1.24u l=0.13u
XMep4 ep b1n VDD VDD sg13_lv_pmos w=1.24u l=0.13u
XMep5 ep r VDD VDD sg13_lv_pmos w=1.24u l=0.13u

* stage 2: b1r = b1 again, for NEGB
XMgn b1r b1s VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XMgp b1r b1s VDD VDD sg13_lv_pmos w=0.70u l=0.13u

* stage 3: two-finger drivers; Z comes from the inverter of zbi
XMdxn X xn VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMdxp X xn VDD VDD sg13_lv_pmos w=2.48u l=0.13u
XMdxbn XB xr VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMdxbp XB xr VDD VDD sg13_lv_pmos w=2.48u l=0.13u
XMdzn Z zbi VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMdzp Z zbi VDD VDD sg13_lv_pmos w=2.48u l=0.13u
XMdzbn ZB zi VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMdzbp ZB zi VDD VDD sg13_lv_pmos w=2.48u l=0.13u
XMdnn NEG b1s VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMdnp NEG b1s VDD VDD sg13_lv_pmos w=2.48u l=0.13u
XMdnbn NEGB b1r VSS VSS sg13_lv_nmos w=1.80u l=0.13u
XMdnbp NEGB b1r VDD VDD sg13_lv_pmos w=2.48u l=0.13u
.ends boothenc
