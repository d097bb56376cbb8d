# tcltest driver for tests/*.test
# A test file that stops with an error counts as one failure, because the
# tests after the error never ran. The last line is "N passed, M failed".

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]

# Scratch files go to a directory of our own, removed at the end.
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    rf-tests-[pid]]
file mkdir $scratch

# The tcltest log goes to a file, so that the errors of test files, which
# runAllTests only prints, can be counted; it is copied to stdout after.
set log [file join $scratch all.log]

tcltest::configure -testdir $here -file *.test -tmpdir $scratch
tcltest::configure {*}$argv
tcltest::configure -outfile $log

# runAllTests reports the totals through [cleanupTests 1], which then
# resets the counters; keep a copy first.
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}
rename tcltest::cleanupTests tcltest::CleanupTestsOriginal
proc tcltest::cleanupTests {{calledFromAllFile 0}} {
    if {$calledFromAllFile} {
        array set ::totals [array get tcltest::numTests]
    }
    uplevel 1 [list tcltest::CleanupTestsOriginal $calledFromAllFile]
}

tcltest::runAllTests
flush [tcltest::outputChannel]

set chan [open $log r]
set text [read $chan]
close $chan
puts -nonewline $text
set fileErrors [regexp -all -line {^Test file error:} $text]

file delete -force $scratch

set failed [expr {$totals(Failed) + $fileErrors}]
puts "$totals(Passed) passed, $failed failed"
exit [expr {$failed > 0 || $totals(Total) == 0}]
