# ------------------------------------------------------------------------------
# extract.tcl   flat capacitance extraction in a chosen style
# ------------------------------------------------------------------------------

# The cell is flattened before extraction, as the sign-off extraction does,
# so that the drain and source areas of abutting units are shared out the
# same way and the two netlists differ only in their capacitances.
set gds   $::env(EXTRACT_GDS)
set cell  $::env(EXTRACT_CELL)
set style $::env(EXTRACT_STYLE)

crashbackups stop
drc off
gds read $gds
if {[cellname list exists $cell] eq 0} {
    error "$gds holds no cell $cell"
}
load $cell
flatten flat
load flat
select top cell
expand

# Magic keeps its old style when it does not know the new one, so the
# Makefile looks for the style's name in the log.
extract style $style
extract do local
extract no resistance
extract do aliases
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice
quit -noprompt
