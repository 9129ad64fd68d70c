# signoff/pending, the library's cells, and the check of the plan against both
source [file join [file dirname [info script]] plan.tcl]

namespace eval ::pending {
    # signoff reads include paths from the project's root
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc ::pending::slurp {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Rows of a pending file as a dict of key to reason
proc ::pending::read_rows {path} {
    set rows [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^([a-z][a-z0-9_]*:\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path line $number: not a row with a key and a reason: $line"
        }
        if {[dict exists $rows $key]} {
            error "$path line $number: $key is listed twice"
        }
        dict set rows $key $reason
    }
    return $rows
}

# Quoted TOML string, or an error
proc ::pending::toml_string {text where} {
    if {[regexp {^"([^"\\]*)"$} $text -> value] || [regexp {^'([^']*)'$} $text -> value]} {
        return $value
    }
    error "$where: not a plain string: $text"
}

# Cells of the library: the [library] cells list and every [[cell]] name, in
# the file and in every file it includes
proc ::pending::library_cells {path {root ""}} {
    if {$root eq ""} {
        set root $::pending::root
    }
    set seen {}
    set found [read_library $path $root {} seen]
    if {![dict get $found list_seen]} {
        error "$path: no cells list under \[library\]"
    }
    return [lsort -unique [dict get $found cells]]
}

# Names in an include line: one string or a list of strings on that line
proc ::pending::include_paths {value where} {
    if {![regexp {^\[(.*)\]$} $value -> value]} {
        return [list [toml_string $value $where]]
    }
    set paths {}
    foreach item [split $value ,] {
        set item [string trim $item]
        if {$item ne ""} {
            lappend paths [toml_string $item $where]
        }
    }
    return $paths
}

# Cells of one file and its includes. A file reached twice is read once, as
# signoff does, and a file that includes itself on the way is an error.
proc ::pending::read_library {path root parents seen_name} {
    upvar 1 $seen_name seen
    set normal [file normalize $path]
    if {$normal in $parents} {
        error "$path includes itself"
    }
    if {$normal in $seen} {
        return [dict create cells {} list_seen 0]
    }
    lappend seen $normal

    set cells {}
    set includes {}
    set table ""
    set in_list 0
    set list_seen 0
    set cell_named 1
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set where "$path line $number"
        set line [string trim $line]

        # body of the cells list, one or more items a line
        if {$in_list} {
            regsub {\s*#.*$} $line "" line
            if {[regexp {^(.*?)\s*\]$} $line -> line]} {
                set in_list 0
            }
            foreach item [split $line ,] {
                set item [string trim $item]
                if {$item ne ""} {
                    lappend cells [toml_string $item $where]
                }
            }
            continue
        }

        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        if {$table eq "" && [regexp {^include\s*=\s*(.*?)\s*(#.*)?$} $line -> value]} {
            lappend includes {*}[include_paths $value $where]
            continue
        }

        if {[regexp {^\[\[\s*([^\]]+?)\s*\]\]} $line -> name]} {
            if {!$cell_named} {
                error "$path: a \[\[cell\]\] table has no name"
            }
            set table "\[\[$name\]\]"
            set cell_named [expr {$table ne {[[cell]]}}]
            continue
        }
        if {[regexp {^\[\s*([^\]]+?)\s*\]} $line -> name]} {
            if {!$cell_named} {
                error "$path: a \[\[cell\]\] table has no name"
            }
            set table "\[$name\]"
            set cell_named 1
            continue
        }

        if {$table eq {[library]} && [regexp {^cells\s*=\s*(.*)$} $line -> value]} {
            if {![regexp {^\[(.*)$} $value -> value]} {
                error "$where: cells is not a list: $line"
            }
            set in_list 1
            set list_seen 1
            regsub {\s*#.*$} $value "" value
            if {[regexp {^(.*?)\s*\]$} $value -> value]} {
                set in_list 0
            }
            foreach item [split $value ,] {
                set item [string trim $item]
                if {$item ne ""} {
                    lappend cells [toml_string $item $where]
                }
            }
            continue
        }

        if {$table eq {[[cell]]} && [regexp {^name\s*=\s*(.*?)\s*(#.*)?$} $line -> value]} {
            lappend cells [toml_string $value $where]
            set cell_named 1
        }
    }

    if {$in_list} {
        error "$path: the cells list is not closed"
    }
    if {!$cell_named} {
        error "$path: a \[\[cell\]\] table has no name"
    }

    # included files
    lappend parents $normal
    foreach include $includes {
        set found [read_library [file join $root $include] $root $parents seen]
        lappend cells {*}[dict get $found cells]
        set list_seen [expr {$list_seen || [dict get $found list_seen]}]
    }
    return [dict create cells $cells list_seen $list_seen]
}

# Problems with the plan's cells against the pending rows and the library; empty when all is well
proc ::pending::check {pending_path toml_path {plan ""}} {
    if {$plan eq ""} {
        set plan $::plan::cells
    }
    set rows [read_rows $pending_path]
    set library [library_cells $toml_path]

    set problems {}
    foreach key [lsort [dict keys $rows cell:*]] {
        set cell [string range $key 5 end]
        if {$cell ni $plan} {
            lappend problems "$key is pending, but $cell is not in the plan"
        }
        if {$cell in $library} {
            lappend problems "$key is pending, but the library holds $cell"
        }
    }
    foreach cell $plan {
        if {$cell ni $library && ![dict exists $rows cell:$cell]} {
            lappend problems "$cell is in the plan, but neither in the library nor pending"
        }
    }
    return $problems
}
