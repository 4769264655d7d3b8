package require tcltest
namespace import tcltest::*

set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
lappend auto_path [file join $root tcl]
cd $root

# Each file is sourced here rather than through runAllTests, so the totals
# of every file add up in one place.
set scratch [file join $root build tests]
file delete -force $scratch
file mkdir $scratch
configure -verbose {body error} -testdir $tests_dir -tmpdir $scratch
# Test bodies run at global level, so the outcome is taken only after every
# file is sourced, where no body can overwrite it.
set broken [catch {
    package require nivora
    source [file join $tests_dir helpers.tcl]
    foreach test_file [lsort [glob -directory $tests_dir *.test]] {
        source $test_file
        remove_scratch
    }
} message]
if {$broken} {
    puts stderr "all.tcl: $message"
}

set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$broken || $failed > 0 || $passed == 0}]
