# EXSEL in-cell router: li1 and met1 on a grid, for cells too dense to wire by hand
# (the flops).  Sourced by gen/exsel.tcl.
#
# The grid: columns at every half site (x = i * site_w/2; odd i = site centres, where
# diffusion contacts sit; even i = site boundaries, where gates and their contacts sit),
# rows on the met1 tracks 1..7 (row 1 holds the n contacts, row 7 the p contacts, rows
# 2..6 are the gap between the diffusions).  li1 runs both ways, met1 only along rows;
# an mcon joins them.  met1 also runs across the rows where the gate contacts wall off li1.  On this grid the drawing rules become neighbour rules:
#   li1   two nets never on neighbouring columns of one row (0.24 apart, li.3 wants
#         0.17 between 0.17-wide wires); rows are 0.37 apart, which is enough
#   met1  the same along a row (0.23-wide landings); a met1 run up a column keeps
#         0.25 from the next-but-one column
#   mcon  never two on neighbouring columns of one row (ct.2)
#   gate contact  a v-shaped landing (0.33 tall) also claims the rows above and below
# A net is routed as a tree: Dijkstra from what is already routed to the nearest node
# of the next terminal.  Nets that fail are routed first on the next attempt.
namespace eval ::exsel::route {
    variable cols 0
    variable occ           ;# array L,i,j -> net
    variable claim         ;# array L,i,j -> net (kept free for that net only)
    variable fixed {}      ;# the nets' fixed nodes: net -> list of terminals (node lists)
    variable wires {}      ;# drawn: {L i j i2 j2 net}
    variable vias {}       ;# drawn: {i j net}
    variable rows {1 2 3 4 5 6 7}
    variable pre {}        ;# li1 drawn before routing (pin stubs): {L i j i2 j2 net}
    variable reserved {}   ;# nodes kept for the block router: {L i j owner}; soft, negotiated
}

proc ::exsel::route::reset {nsites} {
    variable cols; variable occ; variable claim; variable fixed; variable wires; variable vias; 
    set cols [expr {2 * $nsites}]
    array unset occ; array unset claim
    set fixed [dict create]; set wires {}; set vias {}
    variable pre {}
    variable reserved {}
}
# a node the cell's own routes should leave free (a pin landing of the block router).
# It is held by a pseudo-net `owner` that never moves: other nets may cross it while
# they negotiate, but the route converges only when none does.
proc ::exsel::route::reserve {owner L i j} {
    variable reserved
    lappend reserved [list $L $i $j $owner]
}
# a fixed li1 stub of a net from node (i,j) to (i,j2), part of terminal `term`
proc ::exsel::route::stub {net term i j j2} {
    variable pre
    pin_node $net $term li $i $j2
    lappend pre [list li $i $j $i $j2 $net]
}

# a fixed node of a net (a contact or a gate contact), part of terminal `term`
proc ::exsel::route::pin_node {net term L i j} {
    variable occ; variable fixed
    if {[info exists occ($L,$i,$j)] && $occ($L,$i,$j) ne $net} {
        ::exsel::fail "router: node $L $i $j wanted by $net and $occ($L,$i,$j)"
    }
    set occ($L,$i,$j) $net
    dict set fixed $net $term [concat [expr {[dict exists $fixed $net $term] ? [dict get $fixed $net $term] : {}}] [list [list $L $i $j]]]
}
proc ::exsel::route::claim {net L i j} {
    variable claim
    if {[info exists claim($L,$i,$j)] && $claim($L,$i,$j) ne $net} { set claim($L,$i,$j) "*" } else { set claim($L,$i,$j) $net }
}

# hard rule: may net use node L,i,j at all?  (fixed nodes and claims of other nets, and
# their neighbours along the row, are never available)
proc ::exsel::route::allowed {net L i j} {
    variable occ; variable claim; variable cols; variable rows
    if {$i < 1 || $i > $cols - 1 || $j ni $rows} { return 0 }
    if {[info exists occ($L,$i,$j)] && $occ($L,$i,$j) ne $net} { return 0 }
    if {[info exists claim($L,$i,$j)] && $claim($L,$i,$j) ne $net} { return 0 }
    foreach di {-1 1} {
        set k $L,[expr {$i + $di}],$j
        if {[info exists occ($k)] && $occ($k) ne $net} { return 0 }
    }
    return 1
}
# soft rule: how many other nets' routes sit on the node or its row neighbours
proc ::exsel::route::crowd {net L i j} {
    variable use
    set c 0
    foreach di {0 -1 1} {
        set k $L,[expr {$i + $di}],$j
        if {[info exists use($k)]} { foreach n $use($k) { if {$n ne $net} { incr c } } }
    }
    return $c
}
proc ::exsel::route::via_crowd {net i j} {
    variable usev
    set c 0
    foreach di {0 -1 1} {
        set k [expr {$i + $di}],$j
        if {[info exists usev($k)]} { foreach n $usev($k) { if {$n ne $net || $di != 0} { incr c } } }
    }
    return $c
}

# Dijkstra over {L i j} from the node set `from` to any node of `to`, with negotiated
# costs: base x (1 + history) x (1 + pf x crowding).  Returns {nodes vias}.
proc ::exsel::route::search {net from to pf own_vias} {
    variable hist
    set cost [dict create]; set prev [dict create]; set goal [dict create]
    foreach n $to { dict set goal $n 1 }
    set open {}
    foreach n $from { dict set cost $n 0.0; lappend open [list 0.0 $n] }
    while {[llength $open]} {
        set open [lsort -real -index 0 $open]
        lassign [lindex $open 0] c n
        set open [lrange $open 1 end]
        if {$c > [dict get $cost $n]} continue
        if {[dict exists $goal $n]} {
            set path [list $n]
            while {[dict exists $prev $n]} { set n [dict get $prev $n]; lappend path $n }
            return [lreverse $path]
        }
        lassign $n L i j
        set moves {}
        if {$L eq "li"} {
            foreach {di dj} {1 0 -1 0 0 1 0 -1} { lappend moves [list li [expr {$i+$di}] [expr {$j+$dj}]] 1.0 }
            lappend moves [list m1 $i $j] 3.0
        } else {
            set hc [expr {$j == 1 || $j == 7 ? 4.0 : 1.3}]
            foreach di {1 -1} { lappend moves [list m1 [expr {$i+$di}] $j] $hc }
            foreach dj {1 -1} { lappend moves [list m1 $i [expr {$j+$dj}]] 1.6 }
            lappend moves [list li $i $j] 3.0
        }
        foreach {m w} $moves {
            lassign $m ml mi mj
            if {![allowed $net $ml $mi $mj]} continue
            set k $ml,$mi,$mj
            set h [expr {[info exists hist($k)] ? $hist($k) : 0.0}]
            set w [expr {$w * (1.0 + $h) * (1.0 + $pf * [crowd $net $ml $mi $mj])}]
            if {$ml ne $L} {
                # an mcon: never beside another of this net on the row (ct.2)
                if {[dict exists $own_vias [expr {$i-1}],$j] || [dict exists $own_vias [expr {$i+1}],$j]} continue
                set w [expr {$w * (1.0 + $pf * [via_crowd $net $i $j])}]
            }
            set nc [expr {$c + $w}]
            if {![dict exists $cost $m] || $nc < [dict get $cost $m]} {
                dict set cost $m $nc; dict set prev $m $n
                lappend open [list $nc $m]
            }
        }
    }
    return {}
}

# Route every net, then rip up and reroute only the nets that crowd one another
# (negotiated congestion, PathFinder style), until none do; history costs grow where
# they did.
proc ::exsel::route::unuse {net} {
    variable use; variable usev; variable rt
    if {![dict exists $rt $net]} return
    lassign [dict get $rt $net] nodes vs ws
    foreach n $nodes {
        set k [join $n ,]
        set i [lsearch -exact $use($k) $net]
        set use($k) [lreplace $use($k) $i $i]
        if {![llength $use($k)]} { unset use($k) }
    }
    foreach v $vs {
        set k [join [lrange $v 0 1] ,]
        set i [lsearch -exact $usev($k) $net]
        set usev($k) [lreplace $usev($k) $i $i]
        if {![llength $usev($k)]} { unset usev($k) }
    }
    dict unset rt $net
}
proc ::exsel::route::route_net {net pf} {
    variable fixed; variable use; variable usev; variable rt
    set terms [dict values [dict get $fixed $net]]
    set tree [lindex $terms 0]
    set own [dict create]; set nodes {}; set vs {}; set ws {}
    foreach term [lrange $terms 1 end] {
        set path [search $net $tree $term $pf $own]
        if {$path eq ""} { return 0 }
        set p0 [lindex $path 0]
        foreach n [lrange $path 1 end] {
            lassign $p0 l0 i0 j0; lassign $n l1 i1 j1
            if {$l0 eq $l1} { lappend ws [list $l0 $i0 $j0 $i1 $j1 $net] } else {
                lappend vs [list $i0 $j0 $net]; dict set own $i0,$j0 1
            }
            set p0 $n
        }
        lappend nodes {*}$path
        set tree [concat $tree $path $term]
    }
    set nodes [lsort -unique $nodes]
    foreach n $nodes { lappend use([join $n ,]) $net }
    foreach v $vs { lappend usev([join [lrange $v 0 1] ,]) $net }
    dict set rt $net [list $nodes $vs $ws]
    return 1
}
# Negotiation can settle into a cycle that depends on the order nets are first routed
# in: a failed attempt is started again from scratch with the nets in another order
# (shortest span first, then fixed pseudo-random orders, so every build is the same).
proc ::exsel::route::run {{iterations 300} {attempts 6}} {
    variable fixed
    set nets {}
    foreach net [lsort -command ::exsel::route::by_span [dict keys $fixed]] {
        if {[llength [dict keys [dict get $fixed $net]]] > 1} { lappend nets $net }
    }
    set order $nets
    for {set a 0} {$a < $attempts} {incr a} {
        if {$a > 0} {
            set seed [expr {7919 * $a}]
            set keyed {}
            foreach net $nets { set seed [expr {(1103515245 * $seed + 12345) % 2147483648}]; lappend keyed [list $seed $net] }
            set order [lmap k [lsort -integer -index 0 $keyed] {lindex $k 1}]
        }
        set left [attempt $order $iterations]
        if {![llength $left]} { return $a }
        puts stderr "router: attempt [expr {$a + 1}]: [llength $left] nets still crowd each other after $iterations rounds"
    }
    puts stderr [picture_use]
    ::exsel::fail "router: [llength $left] nets still crowd each other after $attempts attempts of $iterations rounds: [join $left {, }]"
}
# one negotiation from scratch; returns the nets still crowding ({} when routed)
proc ::exsel::route::attempt {nets iterations} {
    variable fixed; variable use; variable usev; variable hist; variable wires; variable vias; variable rt
    variable reserved
    array unset hist; array unset use; array unset usev
    foreach r $reserved { lassign $r L i j owner; lappend use($L,$i,$j) $owner }
    set rt [dict create]
    set todo $nets
    set pf 0.5
    for {set it 0} {$it < $iterations} {incr it} {
        foreach net $todo { unuse $net }
        foreach net $todo {
            if {![route_net $net $pf]} { puts stderr [picture]; ::exsel::fail "router: no path at all for $net" }
        }
        # the nets that crowd: on one node, side by side on a row, or mcons side by side
        set crowded [dict create]
        foreach k [array names use] {
            lassign [split $k ,] L i j
            set here [lsort -unique $use($k)]
            set near $here
            foreach di {-1 1} {
                set kk $L,[expr {$i+$di}],$j
                if {[info exists use($kk)]} { lappend near {*}$use($kk) }
            }
            set near [lsort -unique $near]
            if {[llength $near] > 1} {
                foreach n $near { if {[dict exists $fixed $n]} { dict set crowded $n 1 } }
                set hist($k) [expr {([info exists hist($k)] ? $hist($k) : 0.0) + 1.0}]
            }
        }
        foreach k [array names usev] {
            lassign [split $k ,] i j
            set kk [expr {$i+1}],$j
            if {[llength $usev($k)] > 1 || [info exists usev($kk)]} {
                foreach n $usev($k) { dict set crowded $n 1 }
                if {[info exists usev($kk)]} { foreach n $usev($kk) { dict set crowded $n 1 } }
            }
        }
        if {![dict size $crowded]} {
            set wires {}; set vias {}
            dict for {net r} $rt { lassign $r nodes vs ws; lappend wires {*}$ws; lappend vias {*}$vs }
            rebuild_occ
            if {[info exists ::env(EXSEL_ROUTE_DEBUG)]} { puts stderr [picture] }
            return {}
        }
        set todo [dict keys $crowded]
        set pf [expr {min($pf * 1.15, 100.0)}]
    }
    return $todo
}
proc ::exsel::route::rebuild_occ {} {
    variable use; variable occ
    variable fixed
    foreach k [array names use] {
        foreach n $use($k) { if {[dict exists $fixed $n]} { set occ($k) $n; break } }
    }
}
proc ::exsel::route::picture_use {} {
    variable use; variable occ
    foreach k [array names use] { if {![info exists occ($k)]} { set occ($k) [lindex $use($k) 0] } }
    return [picture]
}
proc ::exsel::route::span {net} {
    variable fixed
    set is {}
    foreach term [dict values [dict get $fixed $net]] { foreach n $term { lappend is [lindex $n 1] } }
    return [expr {[tcl::mathfunc::max {*}$is] - [tcl::mathfunc::min {*}$is]}]
}
proc ::exsel::route::by_span {a b} { expr {[span $a] - [span $b]} }

# ---- drawing ------------------------------------------------------------------------------
proc ::exsel::route::x {i} { expr {$i * [::exsel::t site_w] / 2.0} }
proc ::exsel::route::draw {} {
    variable wires; variable vias; variable occ; variable pre; variable cols
    set wires [concat $pre $wires]
    # two nodes of one net side by side on a row would leave a 0.07 (li1) or 0.01 (met1)
    # slot between them: join them
    foreach L {li m1} {
        foreach j {1 2 3 4 5 6 7} {
            for {set i 1} {$i < $cols - 1} {incr i} {
                set a $L,$i,$j; set b $L,[expr {$i+1}],$j
                if {[info exists occ($a)] && [info exists occ($b)] && $occ($a) eq $occ($b) && $occ($a) ni {VGND VPWR}} {
                    lappend wires [list $L $i $j [expr {$i+1}] $j $occ($a)]
                }
            }
        }
    }
    # likewise two vertical runs of one net in neighbouring columns: fill the slot
    # between them over the rows both span, as a run along each of those rows
    set vert [dict create]; set slots {}
    foreach w $wires {
        lassign $w L i0 j0 i1 j1 net
        if {$i0 != $i1 || $net in {VGND VPWR}} continue
        for {set j [expr {min($j0,$j1)}]} {$j < max($j0,$j1)} {incr j} { dict set vert $L,$i0,$j $net }
    }
    dict for {k net} $vert {
        lassign [split $k ,] L i j
        set k2 $L,[expr {$i+1}],$j
        if {[dict exists $vert $k2] && [dict get $vert $k2] eq $net} {
            lappend slots [list $L $i $j]
        }
    }
    set lw [expr {[::exsel::r li_w] / 2.0}]
    set mw [expr {[::exsel::r mcon] / 2.0 + [::exsel::r m1_enc]}]
    set me [expr {[::exsel::r mcon] / 2.0 + [::exsel::r m1_enc_end]}]
    foreach w $wires {
        lassign $w L i0 j0 i1 j1
        set x0 [x [expr {min($i0,$i1)}]]; set x1 [x [expr {max($i0,$i1)}]]
        set y0 [::exsel::ty [expr {min($j0,$j1)}]]; set y1 [::exsel::ty [expr {max($j0,$j1)}]]
        if {$L eq "li"} {
            set b0 [expr {$y0 - $lw}]; set b1 [expr {$y1 + $lw}]
            # along the contact rows, as tall as the contacts' li1, or a slot would stay
            # between a contact and the wire leaving it
            if {$j0 == $j1 && ($j0 == 1 || $j0 == 7)} {
                lassign [::exsel::short_contact [expr {$j0 == 1 ? "n" : "p"}]] c0 c1
                set e [::exsel::r li_enc_end]
                set b0 [expr {min($b0, $c0 - $e)}]; set b1 [expr {max($b1, $c1 + $e)}]
            }
            ::exsel::rect locali [expr {$x0 - $lw}] $b0 [expr {$x1 + $lw}] $b1
        } else {
            ::exsel::rect metal1 [expr {$x0 - $mw}] [expr {$y0 - $mw}] [expr {$x1 + $mw}] [expr {$y1 + $mw}]
        }
    }
    foreach s $slots {
        lassign $s L i j
        set h [expr {$L eq "li" ? $lw : $mw}]
        ::exsel::rect [expr {$L eq "li" ? "locali" : "metal1"}] [expr {[x $i] - $h}] [expr {[::exsel::ty $j] - $h}] \
            [expr {[x [expr {$i+1}]] + $h}] [expr {[::exsel::ty [expr {$j+1}]] + $h}]
    }
    foreach v $vias {
        lassign $v i j
        set xc [x $i]; set yc [::exsel::ty $j]
        set m [expr {[::exsel::r mcon] / 2.0}]
        ::exsel::rect viali [expr {$xc - $m}] [expr {$yc - $m}] [expr {$xc + $m}] [expr {$yc + $m}]
        ::exsel::rect locali [expr {$xc - $lw}] [expr {$yc - $lw}] [expr {$xc + $lw}] [expr {$yc + $lw}]
        ::exsel::rect metal1 [expr {$xc - $me}] [expr {$yc - $mw}] [expr {$xc + $me}] [expr {$yc + $mw}]
    }
}
# Runs of rows of a net in column i joined by drawn vertical li1 (for pin labels):
# a list of row lists
proc ::exsel::route::runs_of {net i} {
    variable wires
    set up [dict create]
    foreach w $wires {
        lassign $w L i0 j0 i1 j1 n
        if {$L eq "li" && $n eq $net && $i0 == $i && $i1 == $i} {
            for {set j [expr {min($j0,$j1)}]} {$j < max($j0,$j1)} {incr j} { dict set up $j 1 }
        }
    }
    set runs {}; set run {}
    foreach j {1 2 3 4 5 6 7} {
        if {[dict exists $up $j]} {
            if {![llength $run]} { set run [list $j] }
            lappend run [expr {$j + 1}]
        } elseif {[llength $run]} { lappend runs $run; set run {} }
    }
    if {[llength $run]} { lappend runs $run }
    return $runs
}

# a picture of the grid (rows 7..1, one character per column) for failed routes
proc ::exsel::route::picture {} {
    variable occ; variable cols; variable claim
    set names [dict create]; set out {}
    set letters {A B C D E F G H I J K L M N O P Q R S T U V W X Y Z a b c d e f g h i j k l m n o p q r s t u v w x y z}
    foreach L {li m1} {
        lappend out "$L:"
        foreach j {7 6 5 4 3 2 1} {
            set line [format "%d " $j]
            for {set i 0} {$i <= $cols} {incr i} {
                if {[info exists occ($L,$i,$j)]} {
                    set n $occ($L,$i,$j)
                    if {![dict exists $names $n]} { dict set names $n [lindex $letters [dict size $names]] }
                    append line [dict get $names $n]
                } elseif {[info exists claim($L,$i,$j)]} { append line "+" } else { append line "." }
            }
            lappend out $line
        }
    }
    dict for {n c} $names { lappend out "$c=$n" }
    return [join $out \n]
}
