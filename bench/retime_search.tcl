# ------------------------------------------------------------------
# retime_search.tcl  shifts that bracket the retime rows' edges
# ------------------------------------------------------------------

namespace eval search {
    variable resolution 20
    variable reach      700
    variable points     {select capture handover}
    variable edges      [dict create]
    variable rows       {setup {select setup capture setup} hold {select hold capture hold}}
}

# A positive shift is the hold side of the select crossing and the
# hand-over and the setup side of the 8:4 capture.
proc search::sign_of {point side} {
    if {$point eq "capture"} { return [expr {$side eq "setup" ? 1 : -1}] }
    expr {$side eq "hold" ? 1 : -1}
}

proc search::side_of {point shift} {
    expr {[sign_of $point setup] * $shift > 0 ? "setup" : "hold"}
}

# Each edge is known by its largest passing and smallest failing shift
# and guessed, before it is bracketed, from the run without a shift.
proc search::reset {} {
    variable edges
    variable points
    set edges [dict create]
    foreach point $points {
        foreach side {setup hold} { dict set edges $point $side [dict create pass 0 fail "" guess ""] }
    }
}

proc search::guess {point side value} {
    variable edges
    dict set edges $point $side guess $value
}

proc search::get {point side key} {
    variable edges
    dict get $edges $point $side $key
}

proc search::record {point shift passed} {
    variable edges
    if {$shift == 0} {
        if {!$passed} { error "the $point crossing fails without a shift" }
        return
    }
    set side [side_of $point $shift]
    set size [expr {abs($shift)}]
    set pass [get $point $side pass]
    set fail [get $point $side fail]
    if {$passed} {
        if {$fail ne "" && $size >= $fail} { error "the $point $side window is not one interval: passes at $size ps beyond a failure at $fail ps" }
        if {$size > $pass} { dict set edges $point $side pass $size }
    } else {
        if {$size <= $pass} { error "the $point $side window is not one interval: fails at $size ps inside a pass at $pass ps" }
        if {$fail eq "" || $size < $fail} { dict set edges $point $side fail $size }
    }
}

# least pass and least failure of a row, the failure empty while none is known
proc search::bounds {row} {
    variable rows
    set low ""
    set high ""
    foreach {point side} [dict get $rows $row] {
        set pass [get $point $side pass]
        set fail [get $point $side fail]
        if {$low eq "" || $pass < $low} { set low $pass }
        if {$fail ne "" && ($high eq "" || $fail < $high)} { set high $fail }
    }
    list $low $high
}

proc search::row_done {row} {
    variable resolution
    lassign [bounds $row] low high
    expr {$high ne "" && $high - $low <= $resolution}
}

proc search::done {} {
    variable rows
    foreach row [dict keys $rows] { if {![row_done $row]} { return 0 } }
    return 1
}

# edge estimate, kept inside what is known
proc search::estimate {point side} {
    variable resolution
    set pass [get $point $side pass]
    set fail [get $point $side fail]
    set guess [get $point $side guess]
    if {$guess eq ""} { set guess [expr {$pass + $resolution}] }
    set guess [expr {round($guess)}]
    set guess [expr {max($guess, $pass + 1)}]
    if {$fail ne ""} { set guess [expr {min($guess, $fail - 1)}] }
    return $guess
}

proc search::trusted {point side} {
    set pass [get $point $side pass]
    set fail [get $point $side fail]
    set guess [get $point $side guess]
    expr {$guess ne "" && $guess > $pass + 2 && ($fail eq "" || $guess < $fail - 2)}
}

# Sizes that bracket one edge. A guess inside what is known is taken 9 ps
# either side, so that one round closes the edge when the guess is that
# close. Without one, the search steps out by growing strides and then
# divides the bracket in three.
proc search::targets {point side} {
    variable resolution
    set pass [get $point $side pass]
    set fail [get $point $side fail]
    set guess [get $point $side guess]
    if {$fail ne "" && $fail - $pass <= $resolution} { return {} }
    if {[trusted $point $side]} {
        set guess [expr {round($guess)}]
        if {$fail eq ""} {
            if {$guess - 9 > $pass + 2} { return [list [expr {$guess - 9}] [expr {$guess + 9}]] }
            return [list [expr {min($guess + 9, $pass + $resolution)}]]
        }
        if {$fail - $pass <= 2 * $resolution} { return [list [expr {($pass + $fail) / 2}]] }
        return [lsort -integer -unique [list [expr {max($guess - 9, $pass + 2)}] [expr {min($guess + 9, $fail - 2)}]]]
    }
    if {$fail eq ""} { return [list [expr {$pass + $resolution}] [expr {$pass + max(3 * $resolution, $pass / 2)}]] }
    set width [expr {$fail - $pass}]
    if {$width <= 3 * $resolution} { return [list [expr {($pass + $fail) / 2}]] }
    set stride [expr {max(3 * $resolution, $width / 2)}]
    if {$guess ne "" && $guess <= $pass + 2} { return [list [expr {$pass + $resolution}] [expr {$pass + $stride}]] }
    if {$guess ne "" && $guess >= $fail - 2} { return [list [expr {$fail - $stride}] [expr {$fail - $resolution}]] }
    list [expr {$pass + $width / 3}] [expr {$pass + 2 * $width / 3}]
}

# Shifts of the next round, in ps. Each open row brackets the crossing
# with the nearer edge and asks the other crossing to pass where that
# crossing is expected to pass; such a check rides on any shift of its
# side that it is expected to pass.
proc search::plan {} {
    variable rows
    variable reach
    set fixed {}
    set checks {}
    dict for {row members} $rows {
        if {[row_done $row]} continue
        lassign $members point_a side_a point_b side_b
        set near [list $point_a $side_a]
        set far [list $point_b $side_b]
        if {[estimate $point_b $side_b] < [estimate $point_a $side_a]} {
            set near [list $point_b $side_b]
            set far [list $point_a $side_a]
        }
        lassign $near point side
        set estimate [estimate $point $side]
        set need [get $point $side pass]
        set blind [expr {![trusted {*}$near] && ![trusted {*}$far]}]
        foreach item [expr {$blind ? [list $near $far] : [list $near]}] {
            lassign $item point side
            foreach size [targets $point $side] {
                if {[get $point $side pass] >= $reach} { error "the $point $side edge is not bracketed within $reach ps" }
                set size [expr {min($size, $reach)}]
                lappend fixed [expr {[sign_of $point $side] * $size}]
                if {$item eq $near && [trusted $point $side] && $size < $estimate} { set need [expr {max($need, $size)}] }
            }
        }
        lassign $far point side
        if {!$blind && [get $point $side pass] < $need} {
            set ceiling [expr {max($need, [estimate $point $side] - 10)}]
            lappend checks [list [sign_of $point $side] $need $ceiling]
        }
    }

    # checks on shifts already planned, then on as few new ones as overlap
    set shifts $fixed
    set open {}
    foreach check $checks {
        lassign $check sign need ceiling
        set covered 0
        foreach shift $fixed {
            if {$shift * $sign > 0 && abs($shift) >= $need && abs($shift) <= $ceiling} { set covered 1 }
        }
        if {!$covered} { lappend open $check }
    }
    foreach sign {1 -1} {
        set low 0
        set high 1e9
        set any 0
        foreach check $open {
            lassign $check side_sign need ceiling
            if {$side_sign != $sign} continue
            if {$any && ($need > $high || $ceiling < $low)} {
                lappend shifts [expr {$sign * $low}]
                set low 0
                set high 1e9
            }
            set any 1
            set low [expr {max($low, $need)}]
            set high [expr {min($high, $ceiling)}]
        }
        if {$any} { lappend shifts [expr {$sign * $low}] }
    }

    # one shift where two lie within 2 ps
    set chosen {}
    foreach shift [lsort -integer -unique $shifts] {
        if {[llength $chosen] && abs($shift - [lindex $chosen end]) <= 2} continue
        lappend chosen $shift
    }
    return $chosen
}
