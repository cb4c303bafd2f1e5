# Layout summary

# Print the size of one built cell from its GDS
proc cell_size {cell} {
    set gds build/gds/$cell.gds
    if {![file exists $gds]} {
        error "$cell has no GDS"
    }
    gds readonly true
    gds read $gds
    if {[lsearch [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
    puts [format "summary: %-18s %8.2f x %7.2f um" $cell [box width] [box height]]
}

set failed 0
foreach cell [split $env(CELLS)] {
    if {[catch {cell_size $cell} message]} {
        puts "summary: $message"
        set failed 1
    }
}
exit $failed
