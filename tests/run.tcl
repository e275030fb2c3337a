# Measurement tests
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}
foreach file [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    source $file
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
