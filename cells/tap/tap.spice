* tap: substrate and NWell ties, no devices

.subckt tap VDD VSS
.ends tap
