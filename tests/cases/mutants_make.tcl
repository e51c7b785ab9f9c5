# Magic: write the mutation suite's damaged layouts, and an undamaged control of each,
# from the plan of tests/cases/mutants_find.py (see checks/mutants.tcl).  Written by
# Magic as the library's own GDS is, so that a copy differs from its cell only by the
# damage (ports keep their order).
#   space      <out>/drc/dmg_space__<cell>.gds and ctl_space__<cell>.gds: the cell
#              between taps, flattened (as tests/cases/drc_layouts.tcl makes its damaged
#              copies); both DRC decks must flag the first and pass the second
#   others     <out>/gds/mut_<class>__<cell>.gds (top cell <cell>) and the control
#              <out>/gds_ctl/<cell>.gds of each cell named "lvs:<cell>=<gds>"; the
#              inner cuts' damaged cells also as .mag in <sim>/mag (for extraction with
#              parasitics), beside the undamaged cells named "sim:<cell>=<gds>"
# Usage: magic ... mutants_make.tcl <plan> <out> <sim> [lvs:|sim:]<cell>=<gds>...
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. gen exsel.tcl]
scalegrid 1 2
set argv [lrange $argv [expr {[lsearch $argv [info script]] + 1}] end]
lassign $argv plan out sim
set controls [lrange $argv 3 end]
foreach d {drc gds gds_ctl} { file mkdir $out/$d }
file mkdir $sim/mag
cif *hier write disable
cif *array write disable

proc fresh {gds top readonly} {
    foreach c [cellname list allcells] { if {$c ne "(UNNAMED)"} { catch {cellname delete $c} } }
    gds readonly $readonly
    gds read $gds
    load $top -silent
    select top cell
}
proc apply {ops} {
    foreach op $ops {
        lassign $op verb type x0 y0 x1 y1
        box [::exsel::um $x0] [::exsel::um $y0] [::exsel::um $x1] [::exsel::um $y1]
        $verb $type
    }
}
proc save_mag {dir cell} {
    load $cell -silent
    save $dir/$cell.mag
}
set f [open $plan]; set lines [split [string trim [read $f]] \n]; close $f
foreach line $lines {
    lassign $line name cls cell gds ops why err
    if {$err ne ""} { puts "mutant $name: not made: $err"; continue }
    if {$cls eq "space"} {
        # the cell between taps, flattened: an undamaged control, then the damaged copy
        set bt [file rootname [file tail $gds]]
        foreach {kind dmg} {ctl 0 dmg 1} {
            fresh $gds $bt true
            flatten ${kind}_space__$cell
            load ${kind}_space__$cell -silent
            if {$dmg} { apply $ops }
            select top cell
            gds write $out/drc/${kind}_space__$cell.gds
        }
    } else {
        fresh $gds $cell false
        apply $ops
        select top cell
        gds write $out/gds/$name.gds
        if {$cls eq "innercut"} { save_mag $sim/mag $cell }
    }
    puts "mutant $name: $why"
}
# undamaged controls through the same path (GDS -> Magic -> GDS or .mag)
foreach c $controls {
    regexp {^(lvs|sim):([^=]+)=(.*)$} $c -> kind cell gds
    fresh $gds $cell false
    if {$kind eq "lvs"} { gds write $out/gds_ctl/$cell.gds } else { save_mag $sim/mag $cell }
    puts "control $kind $cell"
}
quit -noprompt
