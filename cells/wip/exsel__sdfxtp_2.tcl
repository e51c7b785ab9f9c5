# exsel__sdfxtp_2 -- mux-scan D flop, rising edge, double drive (core shc2,
# reports/flop-cores.md).  27 sites.  The core of exsel__sdfxtp_1, sites 0-21, then:
#   sites 22-23  slave inverter (s -> sb), minimum width: it only drives the keeper
#                and the output gates
#   sites 24-26  output, two fingers sharing the rail contact (sb -> Q)
exsel::frame exsel__sdfxtp_2 27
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
exsel::fet n 24 0.65 {Q sb VGND sb Q}
exsel::fet p 24 1.00 {Q sb VPWR sb Q}
exsel::autoroute {SCE D SCD CLK Q}
exsel::ports {CLK D SCD SCE VGND VNB VPB VPWR Q}
