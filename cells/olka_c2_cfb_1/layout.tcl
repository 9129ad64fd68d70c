# olka_c2_cfb_1: C-element with combinational feedback keeper, 7 sites
source [file join [file dirname [info script]] .. .. tcl draw.tcl]

draw::start olka_c2_cfb_1 7
set vss_top [lindex $::row::rail_vss 1]
set vdd_bottom [lindex $::row::rail_vdd 0]

# Each keeper strip runs from x_ through its Z and A gates into the inverter's supply.
# Its B gate lies flat across a branch from kn (kp) that loops back to that supply, so
# kn and kp need no contact. The loop holds the keeper A gate's end, and its hole must
# stay above 0.15 um^2 (Act.e).

# n band: VSS | B | n1 | A | x_ | Z | kn | A | VSS | inverter | Z, with the kn loop below
draw::rect ndiff 0.12 0.49 1.47 1.23
draw::rect ndiff 1.47 1.08 2.37 1.23
draw::rect ndiff 1.93 0.36 2.08 1.08
draw::rect ndiff 2.08 0.36 2.37 0.51
draw::rect ndiff 2.37 0.49 3.18 1.23
draw::rect ndiff 2.37 0.36 2.64 0.49

# p band mirrors it; the inverter's VDD side steps clear of the keeper A pad
draw::rect pdiff 0.12 2.06 1.47 3.18
draw::rect pdiff 1.47 2.35 2.37 2.50
draw::rect pdiff 1.93 2.50 2.08 3.22
draw::rect pdiff 2.08 3.07 2.37 3.22
draw::rect pdiff 2.37 2.35 2.44 3.26
draw::rect pdiff 2.44 2.14 3.18 3.26

# gates B and A, keeper Z and A, inverter
foreach x {0.46 0.87} {
    draw::rect poly $x 0.31 [expr {$x + 0.13}] 3.36
}
foreach x {1.73 2.15} {
    draw::rect poly $x 0.90 [expr {$x + 0.13}] 2.68
}
draw::rect poly 2.71 0.31 2.84 3.44

# keeper B gates across the branches, pads beside them
draw::rect poly 1.56 0.59 2.26 0.72
draw::gate_contact 1.71 0.57 x
draw::rect poly 1.56 2.86 2.26 2.99
draw::gate_contact 1.71 3.01 x

# diffusion contacts; x_ has one cut per band, so that A and B can pass it
draw::column ndc 0.19 0.56 1.14
draw::column pdc 0.19 2.13 3.11
draw::column ndc 1.24 1.00 1.16
draw::column pdc 1.24 2.13 2.29
draw::column ndc 2.44 0.56 1.14
draw::column pdc 2.44 2.91 3.19
draw::column ndc 2.95 0.56 1.16
draw::column pdc 2.95 2.21 3.19

# supply straps
draw::rect m1 0.19 $vss_top 0.35 0.56
draw::rect m1 0.19 3.11 0.35 $vdd_bottom
draw::rect m1 2.44 $vss_top 2.60 0.56
draw::rect m1 2.44 3.19 2.60 $vdd_bottom

# x_ strap and its track to the inverter gate
draw::rect m1 1.24 1.21 1.40 2.08
draw::gate_contact 2.61 1.45 x
draw::rect m1 1.40 1.37 2.48 1.53

# Z strap and its track to the keeper Z gate
draw::rect m1 2.95 1.21 3.11 2.16
draw::gate_contact 1.71 1.79 x
draw::rect m1 1.84 1.71 2.95 1.87
draw::rect m1 2.78 1.87 2.95 2.30

# A: main gate up over the p band and down to the keeper A gate
draw::gate_contact 0.96 1.84
draw::gate_contact 2.215 2.13 x
draw::rect m1 0.88 1.97 1.04 2.68
draw::rect m1 1.04 2.52 2.295 2.68
draw::rect m1 2.135 2.21 2.295 2.52

# B: main gate down under x_ to the n keeper, up over the p band to the p keeper
draw::gate_contact 0.49 1.45 x
draw::rect m1 0.53 0.49 0.69 3.09
draw::rect m1 0.36 1.53 0.53 1.90
draw::rect m1 0.69 0.49 1.58 0.65
draw::rect m1 0.69 2.93 1.58 3.09

# pins on the 0.24 um grid
draw::pin A input 0.88 1.71 1.04 2.68
draw::pin B input 0.36 1.37 0.60 1.90
draw::pin Z output 2.78 1.71 2.98 2.30
draw::supply_pins

draw::finish $::env(GDS_DIR) $::env(LEF_DIR)
quit -noprompt
