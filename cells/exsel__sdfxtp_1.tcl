# exsel__sdfxtp_1 -- mux-scan D flop, rising edge (core shc2, reports/flop-cores.md).  25 sites.
# Floorplan, left to right (the n row and the p row share every gate column but the
# split ones):
#   sites  0-3   scan-select inverter (SCE -> sceb) | master inverter (m -> mb)
#   sites  4-8   inverting scan mux into dmb
#   sites  9-17  master TG (n clkn, p clkp) into m | master keeper + slave driver sharing
#                the clocked pair (nsh/psh) | slave keeper, clocked on its outer devices
#                (the mux and the TG each contact dmb: the break gives the router a column)
#   sites 18-21  clock inverters (CLK -> clkn -> clkp), beside the clocked devices
#   sites 22-24  output (sb -> Q) | slave inverter (s -> sb)
# Split gate columns (n/p): 5 SCD/sceb, 7 sceb/SCD, 10 clkn/clkp, 14 clkn/clkp, 15 clkp/clkn.
# Every pin keeps two met1 landings free of the cell's own met1 (gen/route.tcl reserve).
exsel::frame exsel__sdfxtp_1 25
set exsel::contacts short
exsel::fet n 0  0.42 {sceb SCE VGND m mb}
exsel::fet p 0  0.42 {sceb SCE VPWR m mb}
exsel::fet n 4  0.42 {dmb SCD - SCE VGND sceb - D dmb}
exsel::fet p 4  0.42 {dmb sceb mxp SCE VPWR SCD mxp D dmb}
exsel::fet n 9  0.42 {dmb clkn m mb nsh m s sb - clkn VGND clkp nsh}
exsel::fet p 9  0.42 {dmb clkp m mb psh m s sb - clkp VPWR clkn psh}
exsel::fet n 18 0.42 {clkn CLK VGND clkn clkp}
exsel::fet p 18 0.42 {clkn CLK VPWR clkn clkp}
exsel::fet n 22 0.65 {Q sb VGND s sb}
exsel::fet p 22 1.00 {Q sb VPWR s sb}
exsel::autoroute {SCE D SCD CLK Q}
exsel::ports {CLK D SCD SCE VGND VNB VPB VPWR Q}
