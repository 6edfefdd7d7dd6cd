* ppdec_tg: radix-4 Booth decoder bit with transmission gates

.subckt ppdec_tg A AM X XB Z ZB NEG NEGB PP VDD VSS

* a[j] under X
XMt1n m X A VSS sg13_lv_nmos w=0.70u l=0.13u
XMt1p m XB A VDD sg13_lv_pmos w=1.00u l=0.13u

* a[j-1] under 2X: XB and Z in series, as separate NMOS and PMOS halves in parallel
XMt2n kn XB AM VSS sg13_lv_nmos w=0.90u l=0.13u
XMt2p kp X AM VDD sg13_lv_pmos w=1.00u l=0.13u
XMt3n m Z kn VSS sg13_lv_nmos w=0.90u l=0.13u
XMt3p m ZB kp VDD sg13_lv_pmos w=1.00u l=0.13u

* mux node held at 0 in the neutral states
XMz m ZB VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* XOR with NEG: m passed under NEG, its inverse driven under NEGB by a
* clocked inverter whose NMOS and PMOS halves have separate middle nodes
XMi1n mbn m VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMi1p mbp m VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XMtan q NEG m VSS sg13_lv_nmos w=0.50u l=0.13u
XMtap q NEGB m VDD sg13_lv_pmos w=0.74u l=0.13u
XMtbn q NEGB mbn VSS sg13_lv_nmos w=0.50u l=0.13u
XMtbp q NEG mbp VDD sg13_lv_pmos w=0.74u l=0.13u

* output inverter
XMi2n PP q VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMi2p PP q VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ends ppdec_tg
