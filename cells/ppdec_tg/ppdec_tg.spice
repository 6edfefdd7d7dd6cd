* ppdec_tg: radix-4 Booth decoder bit with transmission gates

.subckt ppdec_tg A AM X XB Z ZB NEG NEGB PP VDD VSS

* a[j] under X
XMt1n m X A VSS sg13_lv_nmos w=0.70u l=0.13u
XMt1p m XB A VDD sg13_lv_pmos w=1.00u l=0.13u

* a[j-1] under 2X, gated by XB and Z in series
XMt2n k XB AM VSS sg13_lv_nmos w=0.90u l=0.13u
XMt2p k X AM VDD sg13_lv_pmos w=1.24u l=0.13u
XMt3n m Z k VSS sg13_lv_nmos w=0.90u l=0.13u
XMt3p m ZB k VDD sg13_lv_pmos w=1.24u l=0.13u

* mux node held at 0 in the neutral states
XMz m ZB VSS VSS sg13_lv_nmos w=0.60u l=0.13u

* XOR with NEG
XMi1n mb m VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XMi1p mb m VDD VDD sg13_lv_pmos w=0.90u l=0.13u
XMtan q NEG m VSS sg13_lv_nmos w=0.50u l=0.13u
XMtap q NEGB m VDD sg13_lv_pmos w=0.74u l=0.13u
XMtbn q NEGB mb VSS sg13_lv_nmos w=0.50u l=0.13u
XMtbp q NEG mb VDD sg13_lv_pmos w=0.74u l=0.13u

* output inverter
XMi2n PP q VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMi2p PP q VDD VDD sg13_lv_pmos w=0.90u l=0.13u
.ends ppdec_tg
