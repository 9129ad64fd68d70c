# Text files of records: lines of a word and one Tcl dict, with # comments

namespace eval ::records {}

# Comments and records of a file. Each record is {word body where}; a line whose
# word is not one of words fails with "WHERE: unknown: LINE".
proc ::records::read {path words unknown} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set file [open $path]
    set text [::read $file]
    close $file

    set comments {}
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            lappend comments $line
            continue
        }
        set where "$path line $number"
        if {![regexp {^(\S+)\s+(.*)$} $line -> word body] || $word ni $words} {
            error "$where: $unknown: $line"
        }
        if {[catch {llength $body} count] || $count != 1 || [catch {dict size [lindex $body 0]}]} {
            error "$where: the $word figures are not one dict: $body"
        }
        lappend records [list $word [lindex $body 0] $where]
    }
    return [dict create comments $comments records $records]
}
