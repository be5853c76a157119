# Draw one cell and write its GDS. CELL, GDS and LAYOUT_DIR come from the Makefile.
# A Tcl error would leave Magic waiting at its prompt, so every error exits 1.
if {[catch {
    set cell $::env(CELL)
    source [file join $::env(LAYOUT_DIR) $cell.tcl]
    draw_$cell

    load $cell
    cellname delete (UNNAMED)
    select top cell
    puts "$cell: bounding box [box values] um"
    gds write $::env(GDS)
} message]} {
    puts stderr "write.tcl: $message"
    exit 1
}
quit -noprompt
