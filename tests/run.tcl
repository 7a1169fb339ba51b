# =============================================================================
# run.tcl : project tests, then sign-off of every configuration
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set passed 0
set failed 0
set misses {}

# -----------------------------------------------------------------------------
# Own tests
# -----------------------------------------------------------------------------
# A case listed in tests/misses is a known miss: it is run and printed, and
# does not count as a failure.
if {[file exists tests/misses]} {
    set handle [open tests/misses]
    foreach line [split [read $handle] \n] {
        if {[regexp {^\s*(\S+)} $line -> name] && ![string match #* $name]} {
            lappend misses $name
        }
    }
    close $handle
}

foreach file [lsort [glob -directory tests *.test]] {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
            $output -> total good skipped bad]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    if {$skipped > 0} {
        puts "[file tail $file]: $skipped skipped, which counts as failed"
    }
    set known 0
    foreach {- name} [regexp -all -inline -line {^==== (\S+) .* FAILED$} $output] {
        if {$name in $misses} {
            puts "known miss: $name"
            incr known
        }
    }
    incr passed $good
    incr failed [expr {$bad - $known + $skipped}]
}
puts "own tests: $passed passed, $failed failed"

# -----------------------------------------------------------------------------
# Sign-off
# -----------------------------------------------------------------------------
foreach config $argv {
    if {![catch {exec signoff run $config >@stdout 2>@stderr}]} {
        incr passed
    } else {
        puts "signoff run $config did not pass"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
