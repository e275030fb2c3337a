# Test helpers

foreach counter {passed failed} {
    if {![info exists ::$counter]} {
        set ::$counter 0
    }
}
if {![info exists ::misses]} {
    set ::misses {}
}
if {![info exists ::expected_misses]} {
    set ::expected_misses {}
}

source [file join [file dirname [file dirname [file normalize [info script]]]] measure measure.tcl]

proc pass {name} {
    incr ::passed
    puts "pass $name"
}

proc fail {name detail} {
    lappend ::misses $name
    if {$name in $::expected_misses} {
        puts "FAIL $name: $detail (expected miss)"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
}

# Compare a result with an expected value
proc check {name script expected {tolerance 0}} {
    if {[catch {uplevel 1 $script} result]} {
        fail $name "raised '$result'"
        return
    }
    if {[string is double -strict $expected] && [string is double -strict $result]} {
        if {abs($result - $expected) <= $tolerance} {
            pass $name
        } else {
            fail $name "got $result, expected $expected within $tolerance"
        }
    } elseif {$result eq $expected} {
        pass $name
    } else {
        fail $name "got '$result', expected '$expected'"
    }
}

# Expect a script to raise an error
proc check_error {name script} {
    if {[catch {uplevel 1 $script} result]} {
        pass $name
    } else {
        fail $name "returned '$result' instead of raising an error"
    }
}
