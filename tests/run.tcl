# Measurement tests
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}
set expected_misses {}
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    source $file
}
foreach miss $misses {
    puts "miss: $miss"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
