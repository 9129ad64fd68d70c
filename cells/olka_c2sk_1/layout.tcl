# olka_c2sk_1: C-element leaf whose keeper feet are shared through P and Q, 7 sites
source [file join [file dirname [info script]] .. .. tcl draw.tcl]

draw::start olka_c2sk_1 7
set vss_top [lindex $::row::rail_vss 1]
set vdd_bottom [lindex $::row::rail_vdd 0]

# n band: VSS | B | n1 | A | x_ | keeper strip | Q, then VSS | inverter | Z
draw::rect ndiff 0.12 0.59 1.50 1.33
draw::rect ndiff 1.50 0.59 1.83 0.74
draw::rect ndiff 1.83 0.59 2.13 1.15
draw::rect ndiff 2.34 0.59 3.23 1.33

# p band mirrors it, with the keeper strip at the top
draw::rect pdiff 0.12 2.07 1.50 3.19
draw::rect pdiff 1.50 3.04 1.83 3.19
draw::rect pdiff 1.83 2.55 2.13 3.19
draw::rect pdiff 2.34 2.07 3.23 3.19

# gates B, A, keeper and inverter across both bands
foreach x {0.46 0.94 1.60 2.68} {
    draw::rect poly $x 0.41 [expr {$x + 0.13}] 3.37
}

# diffusion contacts
draw::column ndc 0.19 0.66 1.16
draw::column pdc 0.19 2.14 3.12
draw::column ndc 1.27 0.66 1.26
draw::column pdc 1.27 2.14 3.12
draw::column ndc 1.90 0.66 1.08
draw::column pdc 1.90 2.62 3.12
draw::column ndc 2.41 0.66 1.16
draw::column pdc 2.41 2.50 3.12
draw::column ndc 3.00 0.66 1.26
draw::column pdc 3.00 2.14 3.12

# supply straps
draw::rect m1 0.19 $vss_top 0.35 0.66
draw::rect m1 0.19 3.12 0.35 $vdd_bottom
draw::rect m1 2.41 $vss_top 2.57 0.66
draw::rect m1 2.41 3.12 2.57 $vdd_bottom

# x_ and Z straps between the bands
draw::rect m1 1.27 1.26 1.43 2.14
draw::rect m1 3.00 1.26 3.16 2.14

# gate contacts: B and A on the input track, x_ to the inverter, Z to the keeper gate
draw::gate_contact 0.525 1.55
draw::gate_contact 1.005 1.55
draw::gate_contact 2.69 1.85 x
draw::gate_contact 1.74 2.19 x
draw::rect m1 1.43 1.77 2.69 1.93
draw::rect m1 1.74 2.11 3.00 2.27

# pins on the 0.24 um grid
draw::rect m1 0.30 1.42 0.66 1.68
draw::rect m1 0.84 1.42 1.085 1.95
draw::rect m1 1.80 0.61 2.06 1.13
draw::rect m1 1.80 2.57 2.06 3.17
draw::rect m1 2.76 2.45 3.16 3.10
draw::pin A input 0.84 1.42 1.08 1.95
draw::pin B input 0.30 1.42 0.66 1.68
draw::pin P inout 1.80 2.57 2.04 3.17
draw::pin Q inout 1.80 0.61 2.04 1.13
draw::pin Z output 2.76 2.45 3.00 3.10
draw::supply_pins

draw::finish $::env(GDS_DIR) $::env(LEF_DIR)
quit -noprompt
