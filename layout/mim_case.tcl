# One 17 um by 17 um MIM with a metal4 strap, extracted C only
# Run twice from the repository root, once with the kit's magicrc and once with the corrected one
# (make mim-case). Each run writes MIM_CASE_OUT/TAG.spice and prints one result line.

set width 17
set length 17
set out [file normalize $env(MIM_CASE_OUT)]
set kit $env(PDK_ROOT)/sky130A/libs.tech
source [file join [file dirname [file normalize [info script]]] c_extract.tcl]

if {[tech filename] eq "$kit/magic/sky130A.tech"} {
    set tag kit
} else {
    set tag corrected
}
file mkdir $out/$tag
cd $out/$tag
drc off
snap internal

# device value from the kit's tt parameters: carea = ca * (w + dw) * (l + dw)
proc kit_param {file name} {
    set f [open $file]
    set text [read $f]
    close $f
    if {![regexp "\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]+)\\}" $text -> value]} {
        error "no $name in $file"
    }
    return [expr [string map {corner_factor 0} $value]]
}
set params $kit/combined/continuous/parameters_cap_nom.spice
set area_cap [kit_param $params sw_cap_mim_ca]
set edge [expr {[kit_param $params sw_cap_mim_dw] * 1e6}]
set device_fF [expr {$area_cap * ($width + $edge) * ($length + $edge) * 1e15}]

# drawing
cellname create mim_draw
load mim_draw
set mim [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $width l $length]
writeall force $mim
box values 0 0 0 0
getcell $mim child 0 0 parent 0 0

# top plate and bottom plate extents from the generated cell, in um
set f [open $mim.mag]
set layer ""
set bottom {1e9 1e9 -1e9 -1e9}
while {[gets $f line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] ne "rect"} continue
    set r [lmap v [lrange $line 1 4] {expr {$v / 200.0}}]
    if {$layer eq "mimcapcontact"} {
        set top $r
    } elseif {$layer eq "metal3"} {
        set bottom [list [expr {min([lindex $bottom 0], [lindex $r 0])}] \
            [expr {min([lindex $bottom 1], [lindex $r 1])}] \
            [expr {max([lindex $bottom 2], [lindex $r 2])}] \
            [expr {max([lindex $bottom 3], [lindex $r 3])}]]
    }
}
close $f

# Strap from the top plate's corner across the bottom plate's edge, as the core's Cx straps run
set x [expr {[lindex $top 2] - 0.6}]
set y_end [expr {[lindex $bottom 3] + 2.0}]
box values [expr {$x - 0.2}]um [expr {[lindex $top 3] - 0.7}]um [expr {$x + 0.2}]um ${y_end}um
paint m4
box values [expr {$x - 0.2}]um [expr {$y_end - 0.4}]um [expr {$x + 0.2}]um ${y_end}um
label top c metal4
port make 1
set x [expr {[lindex $bottom 0] + 0.1}]
set y [expr {[lindex $bottom 1] + 0.1}]
box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
label bottom c metal3
port make 2
select top cell
save mim_draw
cif ostyle gdsii
gds write mim_draw.gds

# extraction of the flattened GDS, as signoff extracts the core
cellname create scratch
load scratch
cellname delete mim_draw
cellname delete $mim
gds read mim_draw.gds
load mim_draw
select top cell
flatten mim_case
load mim_case
file delete -force $out/$tag.spice
c_extract $out/$tag.spice

# capacitors between the plates besides the device
set f [open $out/$tag.spice]
set devices 0
set extra_fF 0.0
while {[gets $f line] >= 0} {
    set words [split [regsub -all {\s+} [string trim $line] " "]]
    if {[string match -nocase "x*" [lindex $words 0]] && [lsearch $words sky130_fd_pr__cap_mim_m3_1] > 0} {
        incr devices
    }
    if {[string match -nocase "c*" [lindex $words 0]]} {
        set nets [lsort [lrange $words 1 2]]
        if {$nets eq {bottom top}} {
            set value [lindex $words 3]
            if {![regexp {^([0-9.eE+-]+)f$} $value -> number]} {
                error "unread capacitance $value"
            }
            set extra_fF [expr {$extra_fF + $number}]
        }
    }
}
close $f
if {$devices != 1} {
    error "$devices MIM devices in $out/$tag.spice"
}
set line [format "mim_case %s: device %.1f fF, plate to plate besides it %.2f fF (%.2f%%)" \
    $tag $device_fF $extra_fF [expr {100.0 * $extra_fF / $device_fF}]]
puts $line
set f [open $out/$tag.txt w]
puts $f $line
close $f
quit -noprompt
