# olka_skfoot_4: shared keeper feet, 0.15 um wide PMOS to P and NMOS to Q, 4 sites to K = 6, 5 to K = 10
source [file join [file dirname [info script]] .. .. tcl draw.tcl]

# keeper feet: K * 0.13 um long
set foot_k 6
set foot [expr {$foot_k * 0.13}]

# snap to the 5 nm grid
proc grid {x} {expr {round($x * 200) / 200.0}}

# what lies right of the feet moves with their length away from 1.30 um
# Short feet stop 0.50 um left, where the p foot's tie comes within poly spacing
# of the n foot's tie and that one is as far left as the P pin lets it go.
set shift [expr {max($foot - 1.30, -0.50)}]
proc right {x} {grid [expr {$x + $::shift}]}

# n foot tie centre: 0.865 um, or 0.395 um left of the p foot tie once that one comes closer
set n_tie [grid [expr {min(0.865, [right 1.565] - 0.395)}]]

# diffusion ends 0.12 um inside the right side, as on the left
set sites [expr {int(ceil(([right 2.28] + 0.12) / $::row::site - 1e-6))}]
draw::start olka_skfoot_4 $sites
set vss_top [lindex $::row::rail_vss 1]
set vdd_bottom [lindex $::row::rail_vdd 0]

# n band: Q | foot strip | VSS
draw::rect ndiff 0.12 0.59 0.42 1.21
draw::rect ndiff 0.42 0.59 [right 1.89] 0.74
draw::rect ndiff [right 1.89] 0.59 [right 2.28] 1.21

# p band: P | foot strip | VDD
draw::rect pdiff 0.12 2.55 0.42 3.19
draw::rect pdiff 0.42 3.04 [right 1.89] 3.19
draw::rect pdiff [right 1.89] 2.55 [right 2.28] 3.19

# feet along x: each reaches its own gate tie, and a short one lies under it
set n_foot [grid [expr {max(0.52, $n_tie + 0.065 - $foot)}]]
set p_foot [grid [expr {min([right 1.82] - $foot, [right 1.50])}]]
draw::rect poly $n_foot 0.41 [grid [expr {$n_foot + $foot}]] 0.92
draw::rect poly $p_foot 2.86 [grid [expr {$p_foot + $foot}]] 3.37

# n foot gate up to VDD, p foot gate down to VSS
draw::rect poly [grid [expr {$n_tie - 0.065}]] 0.92 [grid [expr {$n_tie + 0.065}]] 2.38
draw::gate_contact $n_tie 2.53 x
draw::rect m1 [grid [expr {$n_tie - 0.13}]] 2.53 [grid [expr {$n_tie + 0.13}]] $vdd_bottom
draw::rect poly [right 1.50] 1.61 [right 1.63] 2.86
draw::gate_contact [right 1.565] 1.46
draw::rect m1 [right 1.485] $vss_top [right 1.645] 1.46

# diffusion contacts and supply straps
draw::column ndc 0.19 0.66 1.14
draw::column pdc 0.19 2.62 3.12
draw::column ndc [right 1.96] 0.66 1.14
draw::column pdc [right 1.96] 2.62 3.12
draw::rect m1 [right 1.96] $vss_top [right 2.12] 0.66
draw::rect m1 [right 1.96] 3.12 [right 2.12] $vdd_bottom

# pins on the 0.24 um grid
draw::rect m1 0.12 0.61 0.36 1.19
draw::rect m1 0.12 2.57 0.36 3.17
draw::pin P inout 0.12 2.57 0.36 3.17
draw::pin Q inout 0.12 0.61 0.36 1.19
draw::supply_pins

draw::finish $::env(GDS_DIR) $::env(LEF_DIR)
quit -noprompt
