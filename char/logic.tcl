# ------------------------------------------------------------------
# logic.tcl: Liberty functions, senses and input states
# ------------------------------------------------------------------

namespace eval char::logic {}

# Liberty's & * | + ^ ! and parentheses over pin names, 0 and 1. The
# postfix ' and a space for AND are refused rather than guessed at.
proc char::logic::tokens {function} {
    set tokens {}
    foreach token [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()]|\S} $function] {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*|[01]|[!&*|+^()])$} $token]} {
            error "function '$function' holds '$token', which is not read"
        }
        lappend tokens $token
    }
    if {$tokens eq {}} {
        error "function is empty"
    }
    return $tokens
}

proc char::logic::names {function} {
    set names {}
    foreach token [tokens $function] {
        if {[regexp {^[A-Za-z_]} $token] && $token ni $names} {
            lappend names $token
        }
    }
    return $names
}

# Value of the function with levels, a dict of pin to 0 or 1
proc char::logic::value {function levels} {
    set text ""
    set previous ""
    foreach token [tokens $function] {
        set operand [regexp {^([A-Za-z_]|[01])} $token]
        if {$operand && $previous in {operand close}} {
            error "function '$function' has two operands with no operator between them"
        }
        if {[regexp {^[A-Za-z_]} $token]} {
            if {![dict exists $levels $token]} {
                error "function '$function' names $token, which has no level"
            }
            append text " [dict get $levels $token] "
        } else {
            append text [string map {& " && " * " && " | " || " + " || " ^ " ^ " ! " ! " ( " ( " ) " ) "} $token]
        }
        set previous [expr {$operand ? "operand" : $token eq ")" ? "close" : "operator"}]
    }
    if {[catch {expr $text} result]} {
        error "function '$function' cannot be read"
    }
    return [expr {$result ? 1 : 0}]
}

# ------------------------------------------------------------------
# States
# ------------------------------------------------------------------

# Every combination of levels of pins, the first pin slowest
proc char::logic::states {pins} {
    set states [list [dict create]]
    foreach pin $pins {
        set next {}
        foreach state $states {
            foreach level {0 1} {
                lappend next [dict merge $state [dict create $pin $level]]
            }
        }
        set states $next
    }
    return $states
}

# 1 where pin moves the output in state, -1 where it moves it against
# itself, 0 where the output stays
proc char::logic::effect {function pin state} {
    set low  [value $function [dict merge $state [dict create $pin 0]]]
    set high [value $function [dict merge $state [dict create $pin 1]]]
    expr {$high - $low}
}

proc char::logic::sense {function pin states} {
    set effects {}
    foreach state $states {
        set effect [effect $function $pin $state]
        if {$effect != 0 && $effect ni $effects} {
            lappend effects $effect
        }
    }
    switch -- [lsort $effects] {
        1       { return positive_unate }
        -1      { return negative_unate }
        {-1 1}  { return non_unate }
    }
    error "$pin never moves the output of '$function' in the states given"
}

# Liberty when string of a state, in the order of pins
proc char::logic::when {state pins} {
    set terms {}
    foreach pin $pins {
        if {[dict exists $state $pin]} {
            lappend terms [expr {[dict get $state $pin] ? $pin : "!$pin"}]
        }
    }
    join $terms &
}
