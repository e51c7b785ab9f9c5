# Derive the technology LEF the flow reads, at run time, from the kit's hd tech LEF:
# the kit's SITE definitions (unithd, unithddbl) are dropped, so the only core site is
# our exsel_site (from views/exsel.lef).  Of the li1-met1 vias only those with the met1
# pad lying along the rows (0.29 wide, 0.23 tall: L1M1_PR, L1M1_PR_MR) are kept: our
# cells keep a pin landing's row neighbours free of met1 and put their own met1 on the
# rows above and below, one met1 spacing (0.14) from a 0.23-tall pad but not from a
# 0.29-tall one (L1M1_PR_R, _M, _C).  Layers and rules are kept as they are.
# Nothing of the kit is copied into the repository: the output goes to build/.
# Usage: tclsh flow/techlef.tcl <kit.tlef> <out.tlef>
lassign $argv in out
set f [open $in]; set t [read $f]; close $f
set o {}; set skip ""; set dropped {}
foreach line [split $t \n] {
    if {$skip ne ""} {
        if {[regexp "^END\\s+$skip\\s*$" $line]} { set skip "" }
        continue
    }
    if {[regexp {^SITE\s+(\S+)\s*$} $line -> s]} { set skip $s; lappend dropped "SITE $s"; continue }
    if {[regexp {^(VIA|VIARULE)\s+(L1M1_PR_(R|M|C))\s} $line -> kind s]} { set skip $s; lappend dropped "$kind $s"; continue }
    lappend o $line
}
if {$skip ne ""} { puts stderr "techlef: $skip not closed in $in"; exit 1 }
foreach v {L1M1_PR_R L1M1_PR_M L1M1_PR_C} {
    if {"VIA $v" ni $dropped} { puts stderr "techlef: no VIA $v in $in (kit changed?)"; exit 1 }
}
set f [open $out w]
puts $f "# derived at run time from $in by flow/techlef.tcl: [join $dropped {, }] removed"
puts -nonewline $f [join $o \n]
close $f
puts "techlef: $out (dropped [join $dropped {, }])"
