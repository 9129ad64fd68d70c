# Magic helpers shared by the cell layouts
source [file join [file dirname [info script]] row.tcl]

namespace eval ::draw {
    variable cell  ""
    variable width 0
    variable ports {}
}

proc ::draw::rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Diffusion contact column: the cuts are spread by Magic, Metal1 gets 0.05 um endcaps
proc ::draw::column {contact x y1 y2} {
    set x2 [expr {$x + 0.16}]
    rect $contact $x $y1 $x2 $y2
    rect m1 $x [expr {$y1 - 0.05}] $x2 [expr {$y2 + 0.05}]
}

# Gate contact centred on (x, y): poly pad 0.30 square, Metal1 endcaps along y (or x)
proc ::draw::gate_contact {x y {endcaps y}} {
    set half 0.08
    set ex [expr {$endcaps eq "x" ? 0.05 : 0}]
    set ey [expr {$endcaps eq "y" ? 0.05 : 0}]
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rect m1 [expr {$x - $half - $ex}] [expr {$y - $half - $ey}] [expr {$x + $half + $ex}] [expr {$y + $half + $ey}]
}

proc ::draw::start {name sites} {
    variable cell
    variable width
    variable ports
    set cell $name
    set width [expr {$sites * $::row::site}]
    set ports {}
    drc off
    snap internal
    load $name
    select top cell
    erase *
    rails
}

# Rails with substrate and well ties under them
proc ::draw::rails {} {
    variable width
    lassign $::row::rail_vss vss1 vss2
    lassign $::row::rail_vdd vdd1 vdd2
    lassign $::row::tie_vss tvss1 tvss2
    lassign $::row::tie_vdd tvdd1 tvdd2
    lassign $::row::nwell nw1 nw2

    # nwell first: painting it over psd would turn the tie into nsd
    rect nwell [expr {-$::row::nwell_over}] $nw1 [expr {$width + $::row::nwell_over}] $nw2

    rect psd 0 $tvss1 $width $tvss2
    rect nsd 0 $tvdd1 $width $tvdd2
    set half [expr {$::row::tie_contact / 2.0}]
    set vss_mid [expr {($tvss1 + $tvss2) / 2.0}]
    set vdd_mid [expr {($tvdd1 + $tvdd2) / 2.0}]
    for {set x $::row::tie_first} {$x + $::row::tie_contact <= $width} {set x [expr {$x + $::row::tie_pitch}]} {
        set x2 [expr {$x + $::row::tie_contact}]
        rect psc $x [expr {$vss_mid - $half}] $x2 [expr {$vss_mid + $half}]
        rect nsc $x [expr {$vdd_mid - $half}] $x2 [expr {$vdd_mid + $half}]
    }

    rect m1 0 $vss1 $width $vss2
    rect m1 0 $vdd1 $width $vdd2
}

# Port on Metal1: the label box is the pin shape
proc ::draw::pin {name direction x1 y1 x2 y2} {
    variable ports
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c m1
    select area label
    port make [expr {[llength $ports] + 1}]
    switch $direction {
        power  { port use power;  port class inout }
        ground { port use ground; port class inout }
        default { port use signal; port class $direction }
    }
    lappend ports $name
}

proc ::draw::supply_pins {} {
    variable width
    pin VDD power 0 [lindex $::row::rail_vdd 0] $width [lindex $::row::rail_vdd 1]
    pin VSS ground 0 [lindex $::row::rail_vss 0] $width [lindex $::row::rail_vss 1]
}

# Properties, then GDS and LEF straight from the drawing: a reloaded .mag loses MASKHINTS_PSD
proc ::draw::finish {gds_dir lef_dir} {
    variable cell
    variable width
    # this Magic takes FIXED_BBOX in microns
    property FIXED_BBOX "0 0 $width $::row::height"
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"

    set left_edge [expr {-$::row::psd_over}]
    set right_edge [expr {$width + $::row::psd_over}]
    lassign $::row::psd_tie t1 t2
    lassign $::row::psd_pmos p1 p2
    property MASKHINTS_PSD "$left_edge $t1 $right_edge $t2 $left_edge $p1 $right_edge $p2"

    file mkdir $gds_dir $lef_dir
    set here [pwd]
    cd $gds_dir
    gds write $cell
    cd $here
    cd $lef_dir
    lef write $cell -nomaster
    cd $here
}
