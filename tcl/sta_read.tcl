# sta_read.tcl -- OpenSTA reads each Liberty file of OXB_LIBS (the committed
# ones in `make test`, the regenerated ones in `make`) and lists every cell.
foreach lib $::env(OXB_LIBS) {
    read_liberty $lib
    set name [file rootname [file tail $lib]]
    # each file by name, so that a cell missing from one of them is named with it
    puts "LIB $name"
    foreach cell [get_lib_cells $name/*] {
        puts "CELL [get_name $cell] [get_full_name $cell]"
    }
}
