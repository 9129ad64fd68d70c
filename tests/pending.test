# The plan's cells against signoff/pending and the library
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl pending.tcl]
set cases [file join $root tests cases]

proc case {name} {
    return [file join $::cases $name]
}

# The project's own files

test pending-project {signoff/pending and signoff/olka.toml agree with the plan} -body {
    pending::check [file join $root signoff pending] [file join $root signoff olka.toml]
} -result {}

# Reading the library

test pending-library {cells come from the list and from cell tables} -body {
    pending::library_cells [case pending_library.toml]
} -result {olka_c2_maj_1 olka_c2_wk_1 olka_c2sk_1}

test pending-library-unquoted {a bare name in the cells list is an error} -body {
    pending::library_cells [case pending_unquoted.toml]
} -returnCodes error -match glob -result {*pending_unquoted.toml line 5: not a plain string: olka_c2_maj_1}

test pending-library-unclosed {a cells list that never closes is an error} -body {
    pending::library_cells [case pending_unclosed.toml]
} -returnCodes error -match glob -result {*pending_unclosed.toml: the cells list is not closed}

test pending-library-no-list {a library without a cells list is an error} -body {
    pending::library_cells [case pending_no_list.toml]
} -returnCodes error -match glob -result {*pending_no_list.toml: no cells list under \[library\]}

test pending-library-unnamed {a cell table without a name is an error} -body {
    pending::library_cells [case pending_unnamed.toml]
} -returnCodes error -match glob -result {*pending_unnamed.toml: a \[\[cell\]\] table has no name}

test pending-library-missing {a missing library file is an error} -body {
    pending::library_cells [case pending_none.toml]
} -returnCodes error -match glob -result {*pending_none.toml: no such file}

# Included files

test pending-include {an included file's cells list and our own cell tables add up} -body {
    pending::library_cells [case pending_include.toml]
} -result {olka_c2_maj_1 olka_c2_wk_1 olka_c2sk_1}

test pending-include-root {an include is read from the project's root, not from the including file's folder} -body {
    pending::library_cells [case pending_include_local.toml]
} -returnCodes error -result "[file join $root pending_include_part.toml]: no such file"

test pending-include-loop {a file that includes itself is an error} -body {
    pending::library_cells [case pending_include_loop.toml]
} -returnCodes error -match glob -result {*pending_include_loop.toml includes itself}

test pending-include-unquoted {an include without quotes is an error} -body {
    pending::library_cells [case pending_include_unquoted.toml]
} -returnCodes error -match glob -result {*pending_include_unquoted.toml line 2: not a plain string: signoff/olka.limits.toml}

# Reading the pending rows

test pending-rows {comments and blank lines are skipped} -body {
    dict keys [pending::read_rows [case pending_good]]
} -result {cell:olka_skfoot_4 cell:olka_ac2_wk_1 cell:olka_c2_cfb_1 cell:olka_c2r_wk_1 cell:olka_c3_maj_1 cell:olka_c2_winner_2 test:misses}

test pending-rows-reason {a row keeps its whole reason} -body {
    dict get [pending::read_rows [case pending_good]] cell:olka_c2_winner_2
} -result {drawn once the keeper study has picked the winner}

test pending-rows-no-reason {a key without a reason is an error} -body {
    pending::read_rows [case pending_no_reason]
} -returnCodes error -match glob -result {*pending_no_reason line 7: not a row with a key and a reason: cell:olka_c3_maj_1}

test pending-rows-no-key {a row without a key of the form kind:name is an error} -body {
    pending::read_rows [case pending_no_key]
} -returnCodes error -match glob -result {*pending_no_key line 7: not a row*}

test pending-rows-missing {a missing pending file is an error} -body {
    pending::read_rows [case pending_none]
} -returnCodes error -match glob -result {*pending_none: no such file}

# The check

test pending-good {every plan cell is built or pending} -body {
    pending::check [case pending_good] [case pending_library.toml]
} -result {}

test pending-built {a pending row for a cell in the cells list fails} -body {
    pending::check [case pending_built] [case pending_library.toml]
} -result {{cell:olka_c2_maj_1 is pending, but the library holds olka_c2_maj_1}}

test pending-built-table {a pending row for a cell in a cell table fails} -body {
    pending::check [case pending_built_table] [case pending_library.toml]
} -result {{cell:olka_c2sk_1 is pending, but the library holds olka_c2sk_1}}

test pending-forgotten {a plan cell neither built nor pending fails} -body {
    pending::check [case pending_forgotten] [case pending_library.toml]
} -result {{olka_c3_maj_1 is in the plan, but neither in the library nor pending}}

test pending-built-included {a pending row for a cell that an included file lists fails} -body {
    pending::check [case pending_built] [case pending_include.toml]
} -result {{cell:olka_c2_maj_1 is pending, but the library holds olka_c2_maj_1}}

test pending-outside-plan {a pending row for a cell outside the plan fails} -body {
    pending::check [case pending_outside] [case pending_library.toml]
} -result {{cell:olka_c4_maj_1 is pending, but olka_c4_maj_1 is not in the plan}}

test pending-check-garbled {a garbled pending file stops the check} -body {
    pending::check [case pending_no_reason] [case pending_library.toml]
} -returnCodes error -match glob -result {*not a row with a key and a reason*}

test pending-check-missing {a missing library file stops the check} -body {
    pending::check [case pending_good] [case pending_none.toml]
} -returnCodes error -match glob -result {*no such file}

cleanupTests
