# The mutation suite's cases (run by checks/mutants.tcl): which cells are damaged how,
# and the text-level damage to the views (LEF, Liberty).  FLOP stands for the scan flop
# exsel__sdfxtp_1 wherever it is built (build/ or build/wip/).
#   class      check(s) that must catch it    cases {cell param}
#   space      both DRC decks                 layer whose closest facing pair in the cell
#                                             is narrowed to 0.10 um (li.3 0.17, m1.2 0.14)
#   nocontact  strict LVS                     pin whose only poly contact is removed
#   swap       strict LVS                     two pins swapped in the schematic's devices
#   innercut   strict LVS + simulation        li1: an unlabelled li1 node cut; mcon:NET:
#                                             the first mcon the router put on inner net NET
#   pinmove    LEF check                      pin whose first LEF RECT moves 0.5 um right
#   halved     Liberty re-simulation          {out related table}: that arc's table halved
namespace eval mutants {
    variable flop exsel__sdfxtp_1
    variable pin_dx 0.5      ;# um, a LEF pin's move
    variable cases {
        space     {exsel__inv_4 li1   exsel__buf_1 li1   exsel__conb_1 li1   FLOP met1}
        nocontact {exsel__buf_1 A     exsel__clkbuf_1 A  exsel__clkbuf_2 A   FLOP D}
        swap      {exsel__inv_2 {A Y} exsel__conb_1 {HI LO} exsel__clkbuf_4 {A X} FLOP {D SCD}}
        innercut  {exsel__buf_2 li1   exsel__clkbuf_2 li1  exsel__buf_4 li1  FLOP mcon:mb}
        pinmove   {exsel__inv_2 Y     exsel__clkbuf_2 X  exsel__buf_8 A      FLOP D}
        halved    {exsel__buf_2 {X A cell_rise} exsel__clkbuf_4 {X A cell_fall} exsel__inv_8 {Y A cell_rise} FLOP {Q CLK cell_rise}}
    }
    # undamaged cells taken through the simulation path (GDS -> Magic -> extraction)
    variable sim_controls {exsel__clkbuf_1}
}

# A LEF holding one macro of <lef text>, its pin's first RECT moved dx um in x.
proc mutants::pinmove {text cell pin dx} {
    if {![regexp "(?w)^MACRO $cell\$.*?^END $cell\$" $text macro]} { error "no macro $cell" }
    if {![regexp -indices "(?w)PIN $pin\$.*?RECT (\[-0-9.\]+) \[-0-9.\]+ (\[-0-9.\]+) " $macro -> ix0 ix1]} {
        error "$cell has no RECT on pin $pin"
    }
    # (no greedy quantifier before .*? here: Tcl takes the whole match's preference from
    # the first one)
    # the later number first, so that the earlier indices stay valid
    foreach ix [list $ix1 $ix0] {
        set v [format %.3f [expr {[string range $macro {*}$ix] + $dx}]]
        set macro [string replace $macro {*}$ix $v]
    }
    return "VERSION 5.7 ;\n$macro\nEND LIBRARY\n"
}

# The Liberty text with every number of one table halved: the first <table> in the timing
# group of pin <out> related to <rel> in cell <cell>.
proc mutants::halve {text cell out rel table} {
    set at [string first "cell (\"$cell\")" $text]
    foreach key [list "pin (\"$out\")" "related_pin : \"$rel\";" "$table (" "values ("] {
        if {$at < 0} break
        set at [string first $key $text $at]
    }
    if {$at < 0} { error "no $table of $out from $rel in $cell" }
    set end [string first ");" $text $at]
    set vals [string range $text $at $end]
    set new ""
    foreach tok [regexp -all -inline {\d+\.\d+|[^\d]+|\d+} $vals] {
        if {[string is double -strict $tok] && [string first . $tok] >= 0} {
            set d [expr {[string length $tok] - [string first . $tok] - 1}]
            set tok [format %.${d}f [expr {$tok / 2.0}]]
        }
        append new $tok
    }
    return [string replace $text $at $end $new]
}

# The Liberty text keeping only the named cells (header and closing brace kept): each cell's
# arc is judged on its own bench against its own table, so the damaged cells need not be
# re-simulated beside every other cell (check-arcs does those on the committed Liberty).
proc mutants::lib_only {text cells} {
    set starts [lmap p [regexp -all -indices -inline {\n    cell \("} $text] {lindex $p 0}]
    set foot [string last "\n\}" $text]
    set out [string range $text 0 [expr {[lindex $starts 0] - 1}]]
    lappend starts $foot
    for {set k 0} {$k < [llength $starts] - 1} {incr k} {
        set chunk [string range $text [lindex $starts $k] [expr {[lindex $starts $k+1] - 1}]]
        regexp {cell \("([^"]+)"\)} $chunk -> name
        if {$name in $cells} { append out $chunk }
    }
    return "$out[string range $text $foot end]"
}
