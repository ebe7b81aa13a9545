# Stand-in for "ngspice -b DECK" in the tests of scripts/model.tcl. It follows
# the deck's "* standin" lines in order:
#   print TEXT   writes TEXT to the log (stdout)
#   note TEXT    writes TEXT to the notes (stderr)
#   meet NAME    writes DECK.started, waits for NAME.started for at most 3000
#                polls of 10 ms, and prints met = 1 if it came, else met = 0
#   exit N       ends with exit status N
set deck [lindex $argv end]
set name [file rootname [file tail $deck]]
set channel [open $deck]
set lines [split [read $channel] "\n"]
close $channel
foreach line $lines {
    if {![regexp {^\* standin (\w+) ?(.*)$} $line -> verb text]} {
        continue
    }
    switch -- $verb {
        print {puts $text}
        note {puts stderr $text}
        meet {
            close [open $name.started w]
            set met 0
            for {set poll 0} {$poll < 3000} {incr poll} {
                if {[file exists $text.started]} {
                    set met 1
                    break
                }
                after 10
            }
            puts "met = $met"
        }
        exit {exit $text}
        default {puts stderr "unknown stand-in verb $verb"; exit 9}
    }
}
exit 0
