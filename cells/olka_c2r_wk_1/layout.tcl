# olka_c2r_wk_1: C-element with weak feedback, split keeper and active-low reset, 13 sites with K = 18
source [file join [file dirname [info script]] .. .. tcl draw.tcl]

# keeper feet: K * 0.13 um long, 0.15 um wide
set foot_k 18
set foot [expr {$foot_k * 0.13}]

# What lies right of the feet is drawn for 1.30 um. Longer feet move it right by whole pin pitches,
# so that the Z pin stays on the grid.
set shift [expr {max(0, int(ceil(($foot - 1.30) / $::row::pin_pitch - 1e-6))) * $::row::pin_pitch}]
proc right {x} {expr {$x + $::shift}}

# diffusion ends 0.12 um inside the right side, as on the left
set sites [expr {int(ceil(([right 4.89] + 0.12) / $::row::site - 1e-6))}]
draw::start olka_c2r_wk_1 $sites
set vss_top [lindex $::row::rail_vss 1]
set vdd_bottom [lindex $::row::rail_vdd 0]

# n band: VSS | RESET_B | n2 | B | n1 | A | x_ | keeper strip | VSS | inverter | Z
draw::rect ndiff 0.12 0.59 2.22 1.33
draw::rect ndiff 2.22 0.59 [right 4.00] 0.74
draw::rect ndiff [right 4.00] 0.59 [right 4.89] 1.33

# p band: x_ | RESET_B | VDD | B | p1 | A | x_, keeper strip at the top
# The reset PMOS is 0.56 um wide, half the stack's 1.12 um, so that it writes x_ against the
# n keeper at least as well as the two stack devices in series. At 0.15 um it lost at ss and 0.45 V.
draw::rect pdiff 0.12 2.07 0.75 2.63
draw::rect pdiff 0.75 2.07 2.22 3.19
draw::rect pdiff 2.22 3.04 [right 4.00] 3.19
draw::rect pdiff [right 4.00] 2.07 [right 4.89] 3.19

# gate RESET_B up to the reset PMOS, gates B, A, keeper and inverter across both bands
draw::rect poly 0.52 0.41 0.65 2.81
foreach x [list 1.18 1.66 2.32 [right 4.34]] {
    draw::rect poly $x 0.41 [expr {$x + 0.13}] 3.37
}

# feet along x: each reaches its own gate tie, and a short one lies under it
set n_foot [expr {max(2.63, 2.95 - $foot)}]
draw::rect poly $n_foot 0.41 [expr {$n_foot + $foot}] 0.92
draw::rect poly [expr {[right 3.93] - $foot}] 2.86 [right 3.93] 3.37

# n foot gate up to VDD, p foot gate down to VSS
draw::rect poly 2.82 0.92 2.95 2.38
draw::gate_contact 2.97 2.53 x
draw::rect m1 2.84 2.53 3.10 $vdd_bottom
draw::rect poly [right 3.80] 1.61 [right 3.93] 2.86
draw::gate_contact [right 3.78] 1.46
draw::rect m1 [right 3.70] $vss_top [right 3.86] 1.46

# diffusion contacts
draw::column ndc 0.19 0.66 1.16
draw::column pdc 0.19 2.14 2.56
draw::column pdc 0.84 2.53 3.12
draw::column ndc 1.99 0.66 1.26
draw::column pdc 1.99 2.14 3.12
draw::column ndc [right 4.07] 0.66 1.16
draw::column pdc [right 4.07] 2.50 3.12
draw::column ndc [right 4.66] 0.66 1.26
draw::column pdc [right 4.66] 2.14 3.12

# supply straps
draw::rect m1 0.19 $vss_top 0.35 0.66
draw::rect m1 0.84 3.12 1.00 $vdd_bottom
draw::rect m1 [right 4.07] $vss_top [right 4.23] 0.66
draw::rect m1 [right 4.07] 3.12 [right 4.23] $vdd_bottom

# x_ and Z straps between the bands, and x_ of the reset PMOS along the bottom of the p band
draw::rect m1 1.99 1.26 2.15 2.14
draw::rect m1 0.19 2.14 2.15 2.30
draw::rect m1 [right 4.66] 1.26 [right 4.82] 2.14

# gate contacts: RESET_B, B and A on the input track, x_ to the inverter, Z to the keeper gate
draw::gate_contact 0.585 1.55
draw::gate_contact 1.245 1.55
draw::gate_contact 1.725 1.55
draw::gate_contact [right 4.35] 1.85 x
draw::gate_contact 2.46 2.19 x
draw::rect m1 2.15 1.77 [right 4.35] 1.93
draw::rect m1 2.46 2.11 [right 4.66] 2.27

# pins on the 0.24 um grid
draw::rect m1 0.505 1.42 0.84 1.95
draw::rect m1 1.08 1.42 1.325 1.95
draw::rect m1 1.56 1.42 1.805 1.95
draw::rect m1 [right 4.44] 2.45 [right 4.66] 3.10
draw::pin A input 1.56 1.42 1.80 1.95
draw::pin B input 1.08 1.42 1.32 1.95
draw::pin RESET_B input 0.60 1.42 0.84 1.95
draw::pin Z output [right 4.44] 2.45 [right 4.68] 3.10
draw::supply_pins

draw::finish $::env(GDS_DIR) $::env(LEF_DIR)
quit -noprompt
