# Draw one block of layout/ and write its GDS: BLOCK=rf_bitcell magic ... layout/draw.tcl
# Run from the project root. The group widths come from build/layout/groups.tcl (make layout),
# or from the file that GROUP_WIDTHS names.
set draw_block $env(BLOCK)
if {[info exists env(GROUP_WIDTHS)]} {
    source $env(GROUP_WIDTHS)
} else {
    source build/layout/groups.tcl
}
# Magic drops errors inside a sourced script quietly, so they are caught and printed here
if {[catch {source layout/$draw_block.tcl} message]} {
    puts stderr "draw $draw_block: $message\n$::errorInfo"
    exit 1
}
load $draw_block
select top cell
expand
gds write build/layout/$draw_block.gds
quit -noprompt
