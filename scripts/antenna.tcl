set gds $env(ANTENNA_GDS)
set cell $env(ANTENNA_CELL)

if {[catch {
    crashbackups stop
    drc off

    # READ
    # A failed gds read or load only prints, and load then makes an empty cell, which would pass.
    if {![file isfile $gds]} { error "$gds does not exist" }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} { error "$gds has no cell $cell" }
    load $cell
    select top cell
    expand

    # EXTRACT
    # The .ext files land in the run folder, and parasitics play no part in the check. The
    # extraction's warnings are feedback too, so they go before the check adds its own.
    extract do local
    extract no all
    extract all
    feedback clear

    # CHECK
    # Only the debug mode prints each violation (to stderr), so it is set before the run.
    antennacheck debug
    antennacheck

    # NAME THE GATES
    # Magic names no net in a violation, only one gate rectangle of it, and it marks every gate
    # and wire of a violation as feedback. Each gate among the feedback is printed with its net,
    # so that the rectangle leads to the net.
    for {set entry 1} {$entry <= [feedback count]} {incr entry} {
        feedback find $entry
        select clear
        select area allfets
        if {[llength [lindex [what -list] 0]] == 0} continue
        puts "gate [box values] net [join [getnode]]"
    }
    select clear
} error]} {
    puts stderr "antenna.tcl: $error"
    exit 1
}

puts "antenna check of $cell finished"
quit -noprompt
