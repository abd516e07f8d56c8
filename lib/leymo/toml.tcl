# Reader for the TOML subset of the sign-off configurations and limits files

namespace eval leymo::toml {}

# Top-level keys and [table] keys become dict entries; every [[name]] table
# is appended to the list under name. A key or table given twice fails, as TOML
# requires, so that a copied row cannot replace the one above it unseen.
proc leymo::toml::read_file {path} {
    if {![file readable $path]} {
        error "toml: cannot read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return [parse $text $path]
}

proc leymo::toml::parse {text {source text}} {
    set result [dict create]
    set kinds [dict create]
    set target {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [strip_comment $line]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]$} $line -> name]} {
            if {[dict exists $kinds $name] && [dict get $kinds $name] ne "array"} {
                error "toml: $source line $number: duplicated key '$name'"
            }
            dict set kinds $name array
            set tables [expr {[dict exists $result $name] ? [dict get $result $name] : {}}]
            lappend tables [dict create]
            dict set result $name $tables
            set target [list array $name]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]$} $line -> name]} {
            if {[dict exists $kinds $name]} {
                if {[dict get $kinds $name] eq "table"} {
                    error "toml: $source line $number: duplicated table \[$name\]"
                }
                error "toml: $source line $number: duplicated key '$name'"
            }
            dict set kinds $name table
            dict set result $name [dict create]
            set target [list table $name]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key raw]} {
            error "toml: $source line $number: cannot parse '$line'"
        }
        if {[catch {value $raw} parsed]} {
            error "toml: $source line $number: $parsed"
        }
        switch -- [lindex $target 0] {
            "" {
                if {[dict exists $kinds $key]} {
                    error "toml: $source line $number: duplicated key '$key'"
                }
                dict set kinds $key key
                dict set result $key $parsed
            }
            table {
                set name [lindex $target 1]
                if {[dict exists $result $name $key]} {
                    error "toml: $source line $number: duplicated key '$key' in \[$name\]"
                }
                dict set result $name $key $parsed
            }
            array {
                set name [lindex $target 1]
                set tables [dict get $result $name]
                set last [lindex $tables end]
                if {[dict exists $last $key]} {
                    error "toml: $source line $number: duplicated key '$key' in \[\[$name\]\]"
                }
                dict set last $key $parsed
                lset tables end $last
                dict set result $name $tables
            }
        }
    }
    return $result
}

proc leymo::toml::strip_comment {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set character [string index $line $i]
        if {$character eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$character eq "#" && !$quoted} {
            return [string range $line 0 [expr {$i - 1}]]
        }
    }
    return $line
}

proc leymo::toml::value {raw} {
    set raw [string trim $raw]
    if {[regexp {^"([^"\\]*)"$} $raw -> text]} {
        return $text
    }
    if {$raw in {true false}} {
        return [expr {$raw eq "true"}]
    }
    if {[string is double -strict $raw]} {
        return $raw
    }
    if {[string index $raw 0] eq "\[" && [string index $raw end] eq "\]"} {
        set items {}
        foreach item [split_items [string range $raw 1 end-1]] {
            lappend items [value $item]
        }
        return $items
    }
    if {[string index $raw 0] eq "\{" && [string index $raw end] eq "\}"} {
        set table [dict create]
        foreach item [split_items [string range $raw 1 end-1]] {
            if {![regexp {^\s*([A-Za-z0-9_-]+)\s*=\s*(.+)$} $item -> key rest]} {
                error "bad inline table item '$item'"
            }
            if {[dict exists $table $key]} {
                error "duplicated key '$key' in inline table"
            }
            dict set table $key [value $rest]
        }
        return $table
    }
    error "bad value '$raw'"
}

# Split on commas outside quotes and brackets
proc leymo::toml::split_items {text} {
    set items {}
    set depth 0
    set quoted 0
    set current ""
    foreach character [split $text ""] {
        if {$character eq "\"" } {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $character in {[ \{}} {
            incr depth
        } elseif {!$quoted && $character in {] \}}} {
            incr depth -1
        } elseif {!$quoted && $depth == 0 && $character eq ","} {
            if {[string trim $current] ne ""} {
                lappend items [string trim $current]
            }
            set current ""
            continue
        }
        append current $character
    }
    if {$quoted || $depth != 0} {
        error "unbalanced '$text'"
    }
    if {[string trim $current] ne ""} {
        lappend items [string trim $current]
    }
    return $items
}
