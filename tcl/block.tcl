# Row cells of the library against the instances of a block's Verilog
source [file join [file dirname [info script]] pending.tcl]

namespace eval ::block {}

# Instances of a structural Verilog file as a dict of instance to cell
proc ::block::instances {path} {
    set text [::pending::slurp $path]
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all -line {//.*$} $text "" text
    regsub -all {\(\*.*?\*\)} $text " " text
    if {![regexp {\mmodule\s+\w+} $text]} {
        error "$path: no module"
    }
    set keywords {module input output inout wire reg assign endmodule parameter localparam}
    set result [dict create]
    foreach {- cell name} [regexp -all -inline {(?:^|;)\s*([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(} $text] {
        if {$cell in $keywords} continue
        if {[dict exists $result $name]} {
            error "$path: instance $name appears twice"
        }
        dict set result $name $cell
    }
    return $result
}

# Library cells that the block never instantiates
proc ::block::missing {toml_path verilog_path} {
    set library [::pending::library_cells $toml_path]
    if {[llength $library] == 0} {
        error "$toml_path: no cell in the library"
    }
    set used [lsort -unique [dict values [instances $verilog_path]]]
    return [lmap cell $library {expr {$cell in $used ? [continue] : $cell}}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tcl/block.tcl CONFIG.toml BLOCK.v"
        exit 2
    }
    if {[catch {::block::missing {*}$argv} missing]} {
        puts stderr "block: $missing"
        exit 1
    }
    if {[llength $missing]} {
        puts stderr "block: [lindex $argv 1] has no instance of [join $missing {, }]"
        exit 1
    }
    puts "block: [lindex $argv 1] uses every library cell"
}
