# olka_skfoot_4: shared keeper feet, 0.15 x 1.30 um PMOS to P and NMOS to Q, 5 sites
source [file join [file dirname [info script]] .. .. tcl draw.tcl]

draw::start olka_skfoot_4 5
set vss_top [lindex $::row::rail_vss 1]
set vdd_bottom [lindex $::row::rail_vdd 0]

# n band: Q | foot strip | VSS
draw::rect ndiff 0.12 0.59 0.42 1.21
draw::rect ndiff 0.42 0.59 1.89 0.74
draw::rect ndiff 1.89 0.59 2.28 1.21

# p band: P | foot strip | VDD
draw::rect pdiff 0.12 2.55 0.42 3.19
draw::rect pdiff 0.42 3.04 1.89 3.19
draw::rect pdiff 1.89 2.55 2.28 3.19

# feet, 1.30 um long along x
draw::rect poly 0.52 0.41 1.82 0.92
draw::rect poly 0.52 2.86 1.82 3.37

# n foot gate up to VDD, p foot gate down to VSS
draw::rect poly 0.80 0.92 0.93 2.38
draw::gate_contact 0.865 2.53 x
draw::rect m1 0.735 2.53 0.995 $vdd_bottom
draw::rect poly 1.50 1.61 1.63 2.86
draw::gate_contact 1.565 1.46
draw::rect m1 1.485 $vss_top 1.645 1.46

# diffusion contacts and supply straps
draw::column ndc 0.19 0.66 1.14
draw::column pdc 0.19 2.62 3.12
draw::column ndc 1.96 0.66 1.14
draw::column pdc 1.96 2.62 3.12
draw::rect m1 1.96 $vss_top 2.12 0.66
draw::rect m1 1.96 3.12 2.12 $vdd_bottom

# pins on the 0.24 um grid
draw::rect m1 0.12 0.61 0.36 1.19
draw::rect m1 0.12 2.57 0.36 3.17
draw::pin P inout 0.12 2.57 0.36 3.17
draw::pin Q inout 0.12 0.61 0.36 1.19
draw::supply_pins

draw::finish $::env(GDS_DIR) $::env(LEF_DIR)
quit -noprompt
