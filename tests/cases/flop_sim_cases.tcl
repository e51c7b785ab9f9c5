# Damaged copies for check-flop-sim, made from a flop's extracted netlist (with parasitics).
# Each must be caught: its Q must differ from the Verilog model at some sample.
#   mut_cut__<cell>     the slave latch node cut from what writes it: the node S that
#                       drives the output stage's gate and forms the slave loop with a node
#                       Y (a device gated by S writes Y, a device gated by Y touches S)
#                       keeps the devices gated by Y (the keeper) and its capacitances;
#                       every other device that writes S is moved to a new node S_cut (an
#                       open between driver and latch)
#   mut_swap_<A>_<B>__<cell>  pins A and B exchanged at the netlist's ports: the port
#                       line stays, every device and capacitor terminal on A goes to B
#                       and back
#                       (D/SCD on scan flops, D/DE on enable flops, both on sedfxtp)
#   mut_tie_<P>__<cell> the async pin P (RESET_B, SET_B) tied inactive inside: every
#                       device and capacitor terminal on P moved to VPWR
# Sourced by checks/flop_sim.tcl: flop_cases <cell> <netlist text> returns
# {name text name text ...}; a case that cannot be made returns the text "ERROR <why>".

namespace eval flop_cases {}

# devices of a netlist: list of {line-index name d g s b}
proc flop_cases::devices {lines} {
    set out {}
    set i 0
    foreach l $lines {
        if {[regexp {^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__[np]fet} $l -> n d g s b]} {
            lappend out [list $i $n $d $g $s $b]
        }
        incr i
    }
    return $out
}

proc flop_cases::cut_slave {text cell name} {
    set lines [split $text \n]
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} { return "ERROR no .subckt $cell" }
    set devs [devices $lines]
    # G: the gate of the devices that drive Q
    set g {}
    foreach dv $devs {
        lassign $dv i n d gg s
        if {"Q" in [list $d $s] && $gg ni $ports && $gg ni $g} { lappend g $gg }
    }
    if {[llength $g] != 1} { return "ERROR output stage gate not found (candidates: $g)" }
    set g [lindex $g 0]
    # S: a gate of the devices that drive G, touched by a device gated by G (the keeper)
    set cand {}
    foreach dv $devs {
        lassign $dv i n d gg s
        if {$g in [list $d $s] && $gg ni $ports && $gg ne $g && $gg ni $cand} { lappend cand $gg }
    }
    # S: the candidate that forms a latch loop with some node Y: a device gated by S
    # writes Y and a device gated by Y (the keeper) touches S.  (The output stage may
    # hang on Y itself, _1 and _2, or on its own pre-driver from S, _4.)
    set rails {VPWR VGND VPB VNB}
    set loop {}
    foreach c $cand {
        set ys {}
        foreach dv $devs {
            lassign $dv i n d gg s
            if {$gg eq $c} { foreach y [list $d $s] { if {$y ni $rails && $y ne $c} { lappend ys $y } } }
        }
        foreach dv $devs {
            lassign $dv i n d gg s
            if {$gg in $ys && $c in [list $d $s] && [list $c $gg] ni $loop} { lappend loop [list $c $gg] }
        }
    }
    if {[llength $loop] != 1} { return "ERROR slave latch node not found (candidates: $cand, loops: $loop)" }
    lassign [lindex $loop 0] S g
    set moved 0
    foreach dv $devs {
        lassign $dv i n d gg s
        if {$gg eq $g || $S ni [list $d $s]} continue
        set l [lindex $lines $i]
        set f [regexp -all -inline {\S+} $l]
        foreach k {1 3} { if {[lindex $f $k] eq $S} { lset f $k ${S}_cut } }
        lset lines $i [join $f " "]
        incr moved
    }
    if {!$moved} { return "ERROR nothing writes the slave node $S" }
    set t [join $lines \n]
    regsub -all "\\m$cell\\M" $t $name t
    return "* slave node $S cut from its $moved writing devices\n$t"
}

# every device and capacitor terminal on a net of 'map' (dict old -> new) renamed; the port
# line stays, so the pins reach other nets inside
proc flop_cases::rename_nets {text cell name map} {
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} { return "ERROR no .subckt $cell" }
    foreach p [dict keys $map] { if {$p ni $ports} { return "ERROR no pin $p" } }
    set out {}
    set n 0
    foreach l [split $text \n] {
        if {[regexp {^[XC]} $l]} {
            set f [regexp -all -inline {\S+} $l]
            set g [lmap x $f {expr {[dict exists $map $x] ? [dict get $map $x] : $x}}]
            if {$g ne $f} { incr n; set l [join $g " "] }
        }
        lappend out $l
    }
    if {!$n} { return "ERROR nothing connects to [dict keys $map]" }
    set t [join $out \n]
    regsub -all "\\m$cell\\M" $t $name t
    return $t
}

proc flop_cases {cell text} {
    set out [list mut_cut__$cell [flop_cases::cut_slave $text $cell mut_cut__$cell]]
    regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports
    foreach b {SCD DE} {
        if {"D" in $ports && $b in $ports} {
            set n mut_swap_D_${b}__$cell
            lappend out $n [flop_cases::rename_nets $text $cell $n [list D $b $b D]]
        }
    }
    foreach p {RESET_B SET_B} {
        if {$p in $ports} {
            set n mut_tie_${p}__$cell
            lappend out $n [flop_cases::rename_nets $text $cell $n [list $p VPWR]]
        }
    }
    return $out
}
