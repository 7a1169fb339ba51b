# =============================================================================
# cosim.test : tests of the debounce's RTL view in d_cosim
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set view  [file join $root benches top cotap_cosim.spice]
set cases [file join $root tests cases cosim]
set image [file join $root build cosim cotap_debounce]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    cosim_test_[pid]]
configure -tmpdir $scratch
set run_count 0

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

# Compiles the debounce with the wrapper of the view, from a copy of the RTL
# with the patch given applied, and returns the image.
proc compile {patch} {
    global root
    set folder [makeDirectory compile_[file rootname [file tail $patch]]]
    file mkdir [file join $folder rtl]
    file copy [file join $root rtl cotap_debounce.sv] [file join $folder rtl]
    exec patch -s -d $folder -p1 < $patch
    exec iverilog -g2012 -s debounce_cosim -o [file join $folder cotap_debounce] \
        [file join $root benches top debounce_cosim.v] [file join $folder rtl cotap_debounce.sv]
    return [file join $folder cotap_debounce]
}

# Runs the RTL view of the debounce alone, around stand-ins of the kit's
# buffers, with the image given as the project's build/cosim/cotap_debounce.
# The result is whether the run failed and touch 100 ns before and after the
# fourth falling clk edge after raw turns touched, as 0, 1 or x. ngspice can
# hang when Icarus finds no image, so a missing image fails before the run.
proc run_view {image raw_start} {
    global view cases run_count
    if {![file isfile $image]} {
        return [list 1 {}]
    }
    set folder [makeDirectory view_[incr run_count]]
    try {
        file mkdir [file join $folder build cosim]
        file link -symbolic [file join $folder build cosim cotap_debounce] $image

        # The view's core is not instantiated here, so its include is left out.
        # ngspice lowers the case of the image's path, so it is given from the
        # run folder.
        set handle [open $view]
        set text [read $handle]
        close $handle
        set text [string map [list {$ROOT} .] $text]
        regsub -all -line {^\.include .*$} $text {} text

        set handle [open [file join $folder run.sp] w]
        puts $handle "debounce RTL view around stand-in buffers"
        puts $handle ".param vddd = 1.2"
        puts $handle ".param raw_start = $raw_start"
        puts $handle ".include [file join $cases cells.spice]"
        puts $handle $text
        puts $handle ".include [file join $cases flag.spice]"
        puts $handle ".end"
        close $handle
        set handle [open [file join $folder .spiceinit] w]
        puts $handle "set num_threads=1"
        close $handle

        set status [catch {
            exec env OMP_NUM_THREADS=1 sh -c {cd "$1" && ngspice -b run.sp} sh $folder 2>@1
        } output]
    } finally {
        removeDirectory [file tail $folder]
    }

    # Without its image ngspice may also go on and say so only in a message.
    set failed [expr {$status != 0 || [regexp -line -nocase {^\s*error\M} $output]
        || [regexp {Unable to open|mismatched XSPICE/co-simulator} $output]}]
    set levels {}
    foreach name {touch_before touch_after} {
        if {[regexp -line "^$name = (\[-+0-9.eE\]+)\\s*\$" $output -> value]} {
            lappend levels [expr {$value > 0.84 ? 1 : $value < 0.36 ? 0 : "x"}]
        }
    }
    return [list $failed $levels]
}

# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

test cosim-image {make cosim has compiled the image of the view} -body {
    file isfile $image
} -result 1

test cosim-flag {known answer: touch rises at the fourth touched decision} -body {
    run_view $image 1
} -result {0 {0 1}}

# -----------------------------------------------------------------------------
# Early, late and missing
# -----------------------------------------------------------------------------

test cosim-three {an image that sets at the third decision is caught} -body {
    run_view [compile [file join $root tests faults debounce_threshold_three.patch]] 1
} -result {0 {1 1}}

test cosim-late {a flag one decision late is caught} -body {
    run_view $image 2
} -result {0 {0 0}}

test cosim-missing {a missing image fails the run} -body {
    run_view [file join $scratch no_image] 1
} -result {1 {}}

cleanupTests
file delete -force $scratch
