# exsel__sdfxtp_4 -- mux-scan D flop, rising edge, quadruple drive (core shc2,
# reports/flop-cores.md).  30 sites.  The core of exsel__sdfxtp_1, sites 0-21, then:
#   sites 22-23  slave inverter (s -> sb), minimum width: it only drives the keeper
#   sites 24-29  output pre-driver (s -> qn) sharing its rail contact with the four
#                output fingers (qn -> Q)
exsel::frame exsel__sdfxtp_4 30
set exsel::contacts short
exsel::fet n 0  0.42 {sceb SCE VGND m mb}
exsel::fet p 0  0.42 {sceb SCE VPWR m mb}
exsel::fet n 4  0.42 {dmb SCD - SCE VGND sceb - D dmb}
exsel::fet p 4  0.42 {dmb sceb mxp SCE VPWR SCD mxp D dmb}
exsel::fet n 9  0.42 {dmb clkn m mb nsh m s sb - clkn VGND clkp nsh}
exsel::fet p 9  0.42 {dmb clkp m mb psh m s sb - clkp VPWR clkn psh}
exsel::fet n 18 0.42 {clkn CLK VGND clkn clkp}
exsel::fet p 18 0.42 {clkn CLK VPWR clkn clkp}
exsel::fet n 22 0.42 {sb s VGND}
exsel::fet p 22 0.42 {sb s VPWR}
exsel::fet n 24 0.65 {qn s VGND qn Q qn VGND qn Q qn VGND}
exsel::fet p 24 1.00 {qn s VPWR qn Q qn VPWR qn Q qn VPWR}
exsel::autoroute {SCE D SCD CLK Q}
exsel::ports {CLK D SCD SCE VGND VNB VPB VPWR Q}
