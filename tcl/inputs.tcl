# Inputs of a make target with their SHA-256, and the keeper report's table of them

namespace eval ::inputs {
    # make runs without the caller's flags, so that a jobserver or -n of an outer make does not leak in
    variable make {env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u MAKEOVERRIDES make -r --no-print-directory}
    variable heading "## Inputs"
    variable table_head {| input | SHA-256 |}
    variable table_rule {| --- | --- |}
}

# Run make in folder; returns {code stdout stderr}
proc ::inputs::run_make {folder arguments} {
    variable make
    set errors [file tempfile error_path]
    close $errors
    set code [catch {exec {*}$make -C $folder {*}$arguments 2> $error_path} output options]
    set file [open $error_path]
    set errors [read $file]
    close $file
    file delete $error_path
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "make cannot run: $output"
        }
        set code [lindex $status 2]
    }
    return [list $code $output $errors]
}

# Rules and phony targets from the Files section of make's database (make -p)
proc ::inputs::parse_database {text} {
    set rules [dict create]
    set phony {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        if {$line eq "# Files"} {
            set inside 1
            set found 1
            continue
        }
        if {[regexp {^# (files hash-table stats|VPATH Search Paths)} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq "" || [string match {[#\t]*} $line]} {
            continue
        }
        if {![regexp {^([^:=\s][^:=]*?)\s*::?(?!=)\s*(.*)$} $line -> targets prerequisites]} {
            continue
        }
        # pattern rules, and target-specific variables such as make's own ".SHELLSTATUS := 0"
        if {[string first % $targets] >= 0 || [regexp {^[^\s=]+\s*(?:::|[:+?!])?=} $prerequisites]} {
            continue
        }
        set prerequisites [string map {| " "} $prerequisites]
        if {$targets eq ".PHONY"} {
            lappend phony {*}$prerequisites
            continue
        }
        foreach target $targets {
            dict lappend rules $target {*}$prerequisites
        }
    }
    if {!$found} {
        error "make printed no Files section"
    }
    return [dict create rules $rules phony $phony]
}

# A built file is followed to its prerequisites, except an extracted netlist, which is an input
# as built. Every file of the work tree or the kit is an input.
proc ::inputs::followed {name phony} {
    if {$name in $phony} {
        return 1
    }
    return [expr {[string match build/* $name] && ![string match build/extracted/* $name]}]
}

# Inputs of target in the rules, sorted
proc ::inputs::walk {database target} {
    set rules [dict get $database rules]
    set phony [dict get $database phony]
    if {![dict exists $rules $target]} {
        error "make has no rule for $target"
    }
    set seen [dict create $target 1]
    set queue [list $target]
    set found {}
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {![followed $name $phony]} {
            lappend found $name
            continue
        }
        if {![dict exists $rules $name]} {
            continue
        }
        foreach prerequisite [dict get $rules $name] {
            if {![dict exists $seen $prerequisite]} {
                dict set seen $prerequisite 1
                lappend queue $prerequisite
            }
        }
    }
    return [lsort $found]
}

# What the target runs, as make -n prints it with one job, with only the study's own targets
# remade. The caller's core count and the build of the views therefore leave it unchanged.
proc ::inputs::commands {folder makefile target database files} {
    set old {}
    dict for {name prerequisites} [dict get $database rules] {
        if {$name ni [dict get $database phony] && ![string match build/study/* $name]} {
            lappend old -o $name
        }
    }
    foreach name $files {
        lappend old -o $name
    }
    lassign [run_make $folder [list -f $makefile -nB {*}$old JOBS=1 $target]] code output errors
    if {$code} {
        error "make -n $target failed: [string trim $errors]"
    }
    return $output
}

# Inputs of target: {files {NAME ...} missing {NAME ...} commands TEXT}. A missing file is one
# that the target depends on and that neither exists nor has a rule.
proc ::inputs::find {folder makefile target} {
    lassign [run_make $folder [list -f $makefile -pnk $target]] code output errors
    set missing {}
    foreach {match name} [regexp -all -inline -line {No rule to make target '([^']+)'} $errors] {
        lappend missing $name
    }
    set missing [lsort -unique $missing]
    if {$target in $missing} {
        error "make has no rule for $target"
    }
    if {$code && [llength $missing] == 0} {
        error "make -pn $target failed: [string trim $errors]"
    }
    set database [parse_database $output]
    set files [walk $database $target]
    set commands ""
    if {[llength $missing] == 0} {
        set commands [commands $folder $makefile $target $database $files]
    }
    return [dict create files $files missing $missing commands $commands]
}

# Names in the table: kit files under $PDK_ROOT, and one row for the commands
proc ::inputs::display {name} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne "" && [string first $::env(PDK_ROOT)/ $name] == 0} {
        return "\$PDK_ROOT[string range $name [string length $::env(PDK_ROOT)] end]"
    }
    return $name
}

proc ::inputs::commands_name {target} {
    return "make -n $target"
}

proc ::inputs::hash_file {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set output [exec sha256sum -- $path]
    if {![regexp {^([0-9a-f]{64})\s} $output -> hash]} {
        error "sha256sum printed no hash for $path: $output"
    }
    return $hash
}

proc ::inputs::hash_text {text} {
    set output [exec sha256sum << $text]
    if {![regexp {^([0-9a-f]{64})\s} $output -> hash]} {
        error "sha256sum printed no hash: $output"
    }
    return $hash
}

# Name and hash of every input of target, files first, relative to folder
proc ::inputs::hashes {folder makefile target} {
    set found [find $folder $makefile $target]
    if {[llength [dict get $found missing]]} {
        error "$target depends on [join [dict get $found missing] {, }], which make cannot find or build"
    }
    set hashes [dict create]
    foreach name [dict get $found files] {
        dict set hashes [display $name] [hash_file [file join $folder $name]]
    }
    dict set hashes [commands_name $target] [hash_text [dict get $found commands]]
    return $hashes
}

# The table as markdown lines
proc ::inputs::table_lines {hashes} {
    variable table_head
    variable table_rule
    set lines [list $table_head $table_rule]
    dict for {name hash} $hashes {
        lappend lines "| `$name` | `$hash` |"
    }
    return $lines
}

# The table of a report as a dict of name and hash. A missing section or table, a line of
# another form or a hash that is not 64 hex digits fails, naming the report and the line.
proc ::inputs::read_table {path} {
    variable heading
    variable table_head
    variable table_rule
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file

    set start [lsearch -exact $lines $heading]
    if {$start < 0} {
        error "$path: no section \"[string range $heading 3 end]\""
    }
    set number $start
    set state before
    set hashes [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        incr number
        set where "$path line [expr {$number + 1}]"
        if {[string match "#*" $line]} {
            break
        }
        switch $state {
            before {
                if {$line eq $table_head} {
                    set state rule
                } elseif {[string match |* $line]} {
                    error "$where: the inputs table does not start with \"$table_head\""
                }
            }
            rule {
                if {$line ne $table_rule} {
                    error "$where: the inputs table's second line is not \"$table_rule\""
                }
                set state rows
            }
            rows {
                if {$line eq ""} {
                    set state after
                    continue
                }
                if {![regexp {^\| `([^`]+)` \| `([^`]*)` \|$} $line -> name hash]} {
                    error "$where: a line of the inputs table that does not parse: $line"
                }
                if {![regexp {^[0-9a-f]{64}$} $hash]} {
                    error "$where: the hash of $name is not 64 hex digits: $hash"
                }
                if {[dict exists $hashes $name]} {
                    error "$where: $name is listed twice"
                }
                dict set hashes $name $hash
            }
            after {}
        }
    }
    if {$state in {before rule}} {
        error "$path: section \"[string range $heading 3 end]\" has no inputs table"
    }
    if {[dict size $hashes] == 0} {
        error "$path: the inputs table has no rows"
    }
    return $hashes
}
