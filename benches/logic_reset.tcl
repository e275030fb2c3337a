# Tuning controller reset test in Icarus, on the RTL and on the synthesised cells
set root [file dirname [file dirname [file normalize [info script]]]]
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build logic_reset]}]
file mkdir $folder
set cells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell]
set liberty [file join $cells lib sg13g2_stdcell_typ_1p20V_25C.lib]
set controller [file join $root logic tune_ctrl.sv]
set testbench [file join $root logic reset_tb.sv]

proc fail {message} {
    puts stderr "logic_reset: $message"
    exit 1
}

# Compile and run one test, and return its count of unknown outputs
proc reset_test {folder name options sources} {
    set image [file join $folder $name]
    set log [file join $folder $name.log]
    puts "logic_reset: $name"
    if {[catch {exec iverilog -g2012 {*}$options -o $image {*}$sources >& $log.compile} message]} {
        fail "iverilog failed for $name, log in $log.compile"
    }
    if {[catch {exec vvp -n $image >& $log} message]} {
        fail "vvp failed for $name: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "unknown *" $line] || [string match "*outputs unknown*" $line]} {
            puts "$name: $line"
        }
    }
    if {![regexp -line {^unknown_outputs = (\d+)$} $text -> count]} {
        fail "$name printed no count, log in $log"
    }
    puts "logic_reset: $name has $count unknown outputs"
    return $count
}

# Synthesise onto the kit's cells
set netlist [file join $folder tune_ctrl_cells.v]
set script "read_verilog -sv $controller
synth -top tune_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
write_verilog -noattr $netlist"
if {[catch {exec yosys -q -p $script >& [file join $folder yosys.log]} message]} {
    fail "yosys failed, log in [file join $folder yosys.log]"
}

# Icarus copies the cells' delayed timing-check signals only with specify blocks on.
set rtl [reset_test $folder reset_rtl {} [list $testbench $controller]]
set gates [reset_test $folder reset_cells -gspecify [list $testbench $netlist \
    [file join $cells verilog sg13g2_stdcell.v] [file join $cells verilog sg13g2_udp.v]]]

# Figures
puts "rtl_unknown_outputs = $rtl"
puts "cell_unknown_outputs = $gates"
puts "unknown_outputs = [expr {max($rtl, $gates)}]"
