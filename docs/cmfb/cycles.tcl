# Data of docs/cmfb/cycles.png: cycles of a worst-timed common-mode step against CH/CS
# tclsh docs/cmfb/cycles.tcl SPEC SIZES CORNER FOLDER

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach part {sizes tables switches spec predict cmfb size cmnetwork} {
    source [file join $root menkar $part.tcl]
}
lassign $argv spec_path sizes_path corner folder
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh docs/cmfb/cycles.tcl SPEC SIZES CORNER FOLDER"
    exit 2
}
cd $root
file mkdir $folder

set spec [menkar::spec::read $spec_path]
set sizes [menkar::sizes::read $sizes_path]
if {![dict exists $sizes cmfb]} {
    puts stderr "$sizes_path holds no CMFB sizes"
    exit 1
}
set design [dict filter [dict get $sizes cmfb] key cs ch ratio]
dict set spec hold cmfb_hold [dict get $design ch]
set results [dict create $corner [menkar::predict::corner $spec $sizes $corner 0]]
dict set design switches [menkar::cmfb::measure $spec $results [dict get $sizes cmfb switches]]
set result [dict get [menkar::cmfb::figures $spec $results $design] $corner]
set step [dict get $spec cmfb step]
set band [dict get $spec cmfb band]

# the tool's two figures, the ota and switches kept, CH varied
set channel [open [file join $folder cycles.dat] w]
puts $channel "# ratio averaged exact"
set ratios {}
for {set i 10} {$i <= 100} {incr i} {
    lappend ratios [format %.2f [expr {$i * 0.05}]]
}
lappend ratios [dict get $design ratio]
foreach ratio [lsort -real -unique $ratios] {
    puts $channel [format "%s %.4f %.4f" $ratio [menkar::cmfb::averaged_cycles $step $band $ratio] \
                       [menkar::cmfb::cycles_at $spec $corner $result $design $ratio]]
}
close $channel

# the deck at a few ratios, up and down steps
set channel [open [file join $folder deck.dat] w]
puts $channel "# ratio up down"
foreach ratio [list 1.0 [dict get $design ratio] 1.5 2.0 3.0 4.0] {
    set trial $design
    dict set trial ch [expr {$ratio * [dict get $design cs]}]
    set params [menkar::cmfb::network_params $spec $corner $result $trial]
    set run [menkar::cmnetwork::run $params [file join $folder deck_$ratio]]
    puts $channel [format "%s %.4f %.4f" $ratio [dict get $run up_cycles] [dict get $run down_cycles]]
}
close $channel
puts "wrote [file join $folder cycles.dat] and [file join $folder deck.dat]"
