# Magic script: extract kit flops from the kit GDS at run time (read-only; results go to build/ only).
# env: KIT_CELLS (cell names), OUTDIR (absolute build directory)
#      KIT_LIB (optional, default sky130_fd_sc_hd), KIT_GDS (optional: the library's GDS when the
#      kit install has none, e.g. $FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds)
set lib [expr {[info exists ::env(KIT_LIB)] ? $::env(KIT_LIB) : "sky130_fd_sc_hd"}]
set pdk $::env(PDK_ROOT)/sky130A/libs.ref/$lib
set gds $pdk/gds/$lib.gds
if {[info exists ::env(KIT_GDS)] && $::env(KIT_GDS) ne ""} { set gds $::env(KIT_GDS) }
set out $::env(OUTDIR)
gds readonly true
gds read $gds
# port order from the kit CDL (annotates every cell read); hs ships none: the order is then
# the GDS's, and the bench connects pins by name
if {[file exists $pdk/cdl/$lib.cdl]} { readspice $pdk/cdl/$lib.cdl }
foreach c $::env(KIT_CELLS) {
    load $c
    select top cell
    extract path $out
    extract do local
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $out/$c.spice
    # ngspice does not accept Magic's '**FLOATING' note after a capacitor value
    set f [open $out/$c.spice]; set t [read $f]; close $f
    regsub -all {\s+\*\*FLOATING} $t "" t
    set f [open $out/$c.spice w]; puts -nonewline $f $t; close $f
}
quit -noprompt
