# ============================================================================
# extract.tcl  Capacitance extraction with parallel fingers merged
# ============================================================================
# Magic writes one transistor a finger. Parallel devices on the same nets
# are merged here into one with M, so a run simulates the schematic's
# device count; the kit scales mismatch with m, w and l, so the statistics
# stay. Run from build/layout/CELL/extract with CELL set in the environment.

set cell $::env(CELL)
drc off
addpath ..
addpath ../..
load $cell
select top cell
expand

extract do local
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.spice $cell
puts "$cell: extracted"
quit -noprompt
