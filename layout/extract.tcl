# Flat C-only extraction of a GDS cell with the schematic's port order
# Environment: EXTRACT_GDS, EXTRACT_CELL, EXTRACT_SCHEMATIC (its .subckt line gives the ports) and
# EXTRACT_OUT (the netlist written). Run with the magicrc from layout/mim_tech.sh (make extract).

set gds [file normalize $env(EXTRACT_GDS)]
set cell $env(EXTRACT_CELL)
set schematic [file normalize $env(EXTRACT_SCHEMATIC)]
set out [file normalize $env(EXTRACT_OUT)]
set work [file rootname $out]
source [file join [file dirname [file normalize [info script]]] c_extract.tcl]

# ports from the schematic
set f [open $schematic]
set text [read $f]
close $f
set text [regsub -all {\n\+} $text " "]
if {![regexp -line -nocase "^\\s*\\.subckt\\s+$cell\\s+(\[^\\n\]*)$" $text -> ports]} {
    error "no .subckt $cell in $schematic"
}
set ports [lsearch -all -inline -not -regexp [split [string trim $ports]] {^$|=}]

file mkdir $work
cd $work
file delete -force $out
drc off
crashbackups stop

# flatten, then give the flat cell the layout's name
gds read $gds
if {[lsearch [cellname list top] $cell] < 0} {
    error "no top cell $cell in $gds"
}
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
cellname delete $cell
cellname rename ${cell}_flat $cell

load $cell
c_extract $work/$cell.spice

# subcircuit line in the schematic's port order
set f [open $work/$cell.spice]
set lines [split [read $f] "\n"]
close $f
set index [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
if {$index < 0} {
    error "no .subckt $cell in the extracted netlist"
}
set found [lrange [regsub -all {\s+} [string trim [lindex $lines $index]] " "] 2 end]
if {[lsort $found] ne [lsort $ports]} {
    error "extracted ports {$found} differ from the schematic's {$ports}"
}
set lines [lreplace $lines $index $index ".subckt $cell [join $ports]"]
set f [open $out w]
puts -nonewline $f [join $lines "\n"]
close $f
puts "extract: $out"
quit -noprompt
