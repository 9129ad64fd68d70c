# olka_c2_maj_1: Martin's majority C-element, 10 sites
source [file join [file dirname [info script]] .. .. tcl draw.tcl]

draw::start olka_c2_maj_1 10
set vss_top [lindex $::row::rail_vss 1]
set vdd_bottom [lindex $::row::rail_vdd 0]

# Bands sit 0.30 um inside pSD on both sides, which leaves room for two
# gate-contact tracks between them: L at y 1.36 and H at y 1.76.

# diffusion: x_ A1 n1 B1 VSS | n2 B2 VSS A2 n2 Z x_ | VSS inverter Z
foreach {x1 x2} {0.12 1.41  1.62 3.45  3.66 4.62} {
    draw::rect ndiff $x1 0.48 $x2 1.22
    draw::rect pdiff $x1 2.06 $x2 3.18
}

# gates A1 B1 B2 A2 Z inverter
foreach x {0.46 0.94 1.96 2.47 2.98 4.06} {
    draw::rect poly $x 0.30 [expr {$x + 0.13}] 3.36
}

# B1 to B2 and the Z gate to its contact, under the x_ strap
draw::rect poly 0.94 1.36 2.09 1.49
draw::gate_contact 1.515 1.44 x
draw::rect poly 2.98 1.36 3.64 1.49
draw::gate_contact 3.64 1.44

# A1 and A2 on track H
draw::gate_contact 0.61 1.84
draw::gate_contact 2.535 1.84 x
draw::rect m1 0.53 1.76 2.665 1.92

# x_ columns, joined in the p band and by the inverter gate on track H
draw::column ndc 0.19 0.55 1.15
draw::column pdc 0.19 2.13 3.11
draw::rect m1 0.19 1.15 0.35 2.13
draw::column ndc 3.22 0.55 1.15
draw::column pdc 3.22 2.13 3.11
draw::rect m1 3.22 1.15 3.38 2.13
draw::rect m1 0.35 2.47 3.22 2.63
draw::gate_contact 4.125 1.84
draw::rect m1 3.38 1.76 4.125 1.92

# n2 and p2, each joined in its own band
foreach x {1.69 2.71} {
    draw::rect ndc $x 0.99 [expr {$x + 0.16}] 1.15
    draw::rect pdc $x 2.13 [expr {$x + 0.16}] 2.29
}
draw::rect m1 1.64 0.99 2.92 1.15
draw::rect m1 1.64 2.13 2.92 2.29

# supply contacts, one cut each, kept clear of the band tracks
foreach x {1.18 2.20 3.73} {
    draw::rect ndc $x 0.55 [expr {$x + 0.16}] 0.71
    draw::rect m1 $x $vss_top [expr {$x + 0.16}] 0.76
    draw::rect pdc $x 2.95 [expr {$x + 0.16}] 3.11
    draw::rect m1 $x 2.90 [expr {$x + 0.16}] $vdd_bottom
}

# Z output column and its wire back to the Z gate on track L
draw::column ndc 4.39 0.55 1.15
draw::column pdc 4.39 2.13 3.11
draw::rect m1 4.39 1.15 4.55 2.13
draw::rect m1 3.56 1.36 4.39 1.52

# pins on the 0.24 um grid
draw::rect m1 0.96 1.36 1.92 1.52
draw::rect m1 4.20 2.20 4.55 3.00
draw::pin A input 1.20 1.76 2.16 1.92
draw::pin B input 0.96 1.36 1.44 1.52
draw::pin Z output 4.20 2.20 4.44 3.00
draw::supply_pins

draw::finish $::env(GDS_DIR) $::env(LEF_DIR)
quit -noprompt
