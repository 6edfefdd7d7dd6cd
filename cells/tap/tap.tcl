# tap: substrate and NWell ties under the rails

source [file join [file dirname [info script]] .. .. tech template.tcl]

set width [fbs::begin tap 2]

# NWell ties across the whole width, centred on VDD
fbs::rect nsd 0 3.63 $width 3.93
foreach x {0.24 0.72} {
    fbs::rect nsc [expr {$x - 0.08}] 3.70 [expr {$x + 0.08}] 3.86
}

fbs::rail_ports
fbs::finish $out_dir
quit -noprompt
