# run every .test file in its own interpreter and sum the counts
set here [file dirname [file normalize [info script]]]

# known misses: a test name and its reason a line; they are printed and do not fail the run
set listed {}
if {[file exists $here/misses]} {
    set channel [open $here/misses]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
            dict set listed $name $reason
        }
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $skip
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[dict exists $listed $name]} {
            puts "listed miss: $name ([dict get $listed $name])"
            incr missed
        } else {
            incr failed
        }
    }
    if {$fail != [regexp -all {==== \S+ FAILED} $output]} {
        puts "[file tail $file]: failure count does not match the failure lines"
        incr failed
    }
}
puts "tcltest: $passed passed, $failed failed, $missed listed misses"
exit [expr {$failed > 0}]
