* rbuf: test case of the characteriser
.subckt rbuf A Y VDD VSS
R1 A Y 1k
.ends rbuf
