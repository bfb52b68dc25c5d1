# The commands of signoff's own Magic extraction, C only, on the loaded flat cell; writes NETLIST.
# Sourced by layout/extract.tcl and layout/mim_case.tcl.
proc c_extract {netlist} {
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o $netlist
}
