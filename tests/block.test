# The routed block's Verilog against the library's row cells
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl block.tcl]
set cases [file join $root tests cases]
set config [file join $root signoff olka.toml]

proc case {name} {
    return [file join $::cases $name]
}

# A copy of the block's Verilog with one edit, in the scratch folder
set block [file join $root blocks olka_trees olka_trees.v]
set scratch [file join $root build tests block]
file delete -force $scratch
file mkdir $scratch
proc edited {name from to} {
    set file [open $::block]
    set text [read $file]
    close $file
    if {[string first $from $text] < 0} {
        error "the block has no \"$from\""
    }
    set path [file join $::scratch $name]
    set file [open $path w]
    puts -nonewline $file [string map [list $from $to] $text]
    close $file
    return $path
}

test block-every-cell {the block instantiates every cell of signoff/olka.toml} -body {
    block::missing $config [file join $root blocks olka_trees olka_trees.v]
} -result {}

test block-instances {instances are read with their cells} -body {
    set instances [block::instances [file join $root blocks olka_trees olka_trees.v]]
    list [dict size $instances] [dict get $instances foot] [dict get $instances out_buffer]
} -result {18 olka_skfoot_4 sg13g2_buf_1}

test block-missing-foot {a block without the foot misses olka_skfoot_4} -body {
    block::missing $config [edited no_foot.v "olka_skfoot_4 foot " "// olka_skfoot_4 foot "]
} -result olka_skfoot_4

test block-commented {an instance in a comment does not count} -body {
    block::missing $config [edited commented.v "    olka_ac2_wk_1 join_asymmetric" "    // olka_ac2_wk_1 join_asymmetric"]
} -result olka_ac2_wk_1

test block-no-module {a file with no module fails} -body {
    block::instances [case block_no_module.v]
} -returnCodes error -match glob -result {*: no module}

test block-twice {an instance name used twice fails} -body {
    block::instances [edited twice.v "olka_c2sk_1   leaf_shared" "olka_c2sk_1   join_shared"]
} -returnCodes error -match glob -result {*: instance join_shared appears twice}

test block-no-file {a missing Verilog file fails} -body {
    block::missing $config [case block_none.v]
} -returnCodes error -match glob -result {*: no such file}

test block-empty-library {a configuration with no cell fails} -body {
    block::missing [case block_empty.toml] [file join $root blocks olka_trees olka_trees.v]
} -returnCodes error -match glob -result {*: no cell in the library}

test block-script {the script exits 1 and names the cell that has no instance} -body {
    list [catch {exec tclsh [file join $root tcl block.tcl] $config [edited no_foot.v "olka_skfoot_4 foot " "// olka_skfoot_4 foot "]} message] $message
} -match glob -result {1 {block: * has no instance of olka_skfoot_4*}}

cleanupTests
