# olka_c2_wk_1: C-element with weak feedback and split keeper, 9 sites with K = 10
source [file join [file dirname [info script]] .. .. tcl draw.tcl]

# keeper feet: K * 0.13 um long, 0.15 um wide
set foot_k 18
set foot [expr {$foot_k * 0.13}]

# What lies right of the feet is drawn for 1.30 um. Longer feet move it right by whole pin pitches,
# so that the Z pin stays on the grid.
set shift [expr {max(0, int(ceil(($foot - 1.30) / $::row::pin_pitch - 1e-6))) * $::row::pin_pitch}]
proc right {x} {expr {$x + $::shift}}

# diffusion ends 0.12 um inside the right side, as on the left
set sites [expr {int(ceil(([right 4.17] + 0.12) / $::row::site - 1e-6))}]
draw::start olka_c2_wk_1 $sites
set vss_top [lindex $::row::rail_vss 1]
set vdd_bottom [lindex $::row::rail_vdd 0]

# n band: VSS | B | n1 | A | x_ | keeper strip | VSS | inverter | Z
draw::rect ndiff 0.12 0.59 1.50 1.33
draw::rect ndiff 1.50 0.59 [right 3.28] 0.74
draw::rect ndiff [right 3.28] 0.59 [right 4.17] 1.33

# p band mirrors it, with the keeper strip at the top
draw::rect pdiff 0.12 2.07 1.50 3.19
draw::rect pdiff 1.50 3.04 [right 3.28] 3.19
draw::rect pdiff [right 3.28] 2.07 [right 4.17] 3.19

# gates B, A, keeper and inverter across both bands
foreach x [list 0.46 0.94 1.60 [right 3.62]] {
    draw::rect poly $x 0.41 [expr {$x + 0.13}] 3.37
}

# feet along x: each reaches its own gate tie, and a short one lies under it
set n_foot [expr {max(1.91, 2.23 - $foot)}]
draw::rect poly $n_foot 0.41 [expr {$n_foot + $foot}] 0.92
draw::rect poly [expr {[right 3.21] - $foot}] 2.86 [right 3.21] 3.37

# n foot gate up to VDD, p foot gate down to VSS
draw::rect poly 2.10 0.92 2.23 2.38
draw::gate_contact 2.25 2.53 x
draw::rect m1 2.12 2.53 2.38 $vdd_bottom
draw::rect poly [right 3.08] 1.61 [right 3.21] 2.86
draw::gate_contact [right 3.06] 1.46
draw::rect m1 [right 2.98] $vss_top [right 3.14] 1.46

# diffusion contacts
draw::column ndc 0.19 0.66 1.16
draw::column pdc 0.19 2.14 3.12
draw::column ndc 1.27 0.66 1.26
draw::column pdc 1.27 2.14 3.12
draw::column ndc [right 3.35] 0.66 1.16
draw::column pdc [right 3.35] 2.50 3.12
draw::column ndc [right 3.94] 0.66 1.26
draw::column pdc [right 3.94] 2.14 3.12

# supply straps
draw::rect m1 0.19 $vss_top 0.35 0.66
draw::rect m1 0.19 3.12 0.35 $vdd_bottom
draw::rect m1 [right 3.35] $vss_top [right 3.51] 0.66
draw::rect m1 [right 3.35] 3.12 [right 3.51] $vdd_bottom

# x_ and Z straps between the bands
draw::rect m1 1.27 1.26 1.43 2.14
draw::rect m1 [right 3.94] 1.26 [right 4.10] 2.14

# gate contacts: B and A on the input track, x_ to the inverter, Z to the keeper gate
draw::gate_contact 0.525 1.55
draw::gate_contact 1.005 1.55
draw::gate_contact [right 3.63] 1.85 x
draw::gate_contact 1.74 2.19 x
draw::rect m1 1.43 1.77 [right 3.63] 1.93
draw::rect m1 1.74 2.11 [right 3.94] 2.27

# pins on the 0.24 um grid
draw::rect m1 0.30 1.42 0.66 1.68
draw::rect m1 0.84 1.42 1.085 1.95
draw::rect m1 [right 3.72] 2.45 [right 3.94] 3.10
draw::pin A input 0.84 1.42 1.08 1.95
draw::pin B input 0.30 1.42 0.66 1.68
draw::pin Z output [right 3.72] 2.45 [right 3.96] 3.10
draw::supply_pins

draw::finish $::env(GDS_DIR) $::env(LEF_DIR)
quit -noprompt
