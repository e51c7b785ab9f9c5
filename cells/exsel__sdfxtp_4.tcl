# exsel__sdfxtp_4 -- mux-scan D flop, rising edge, quadruple drive (core shc2,
# reports/flop-cores.md).  30 sites.  The scan core (gen/families.tcl, sites 0-21), then
#   sites 22-23  slave inverter (s -> sb), minimum width: it drives only the keeper
#   sites 24-29  output pre-driver (s -> qn) sharing its rail contact with the four
#                output fingers (qn -> Q)
exsel::frame exsel__sdfxtp_4 30
set exsel::contacts short
set out [exsel::scan_core]
exsel::fet n $out 0.42 {sb s VGND}
exsel::fet p $out 0.42 {sb s VPWR}
exsel::fet n [expr {$out + 2}] 0.65 {qn s VGND qn Q qn VGND qn Q qn VGND}
exsel::fet p [expr {$out + 2}] 1.00 {qn s VPWR qn Q qn VPWR qn Q qn VPWR}
exsel::autoroute {SCE D SCD CLK Q}
exsel::ports {CLK D SCD SCE VGND VNB VPB VPWR Q}
