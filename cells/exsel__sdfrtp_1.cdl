* exsel__sdfrtp_1: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__sdfrtp_1 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q
* reset inverter
Xrn rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xrp rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* scan select inverter and inverting AOI22 scan mux: dmb = !(D.!SCE + SCD.SCE)
Xsn sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsp sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xm1 dmb D mxa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm2 mxa sceb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm3 dmb SCD mxb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm4 mxb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm5 dmb D mxp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xm6 dmb sceb mxp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xm7 mxp SCD VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xm8 mxp SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* local clocks: CLK pin sees one minimum inverter
Xc1n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc1p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xc2n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xc2p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master: transmission gate (open CLK=0) into m
Xt1n dmb clkn m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xt1p dmb clkp m VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* master NOR2 (reset forces mb=0)
Xi1n mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1r mb rst VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1rp VPWR rst mr1 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xi1p mr1 m mb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CLK=1 phase, shared clocked pair: master keeper (mb->m) and slave driver (m->s)
Xcsn nsh clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcsp psh clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk1n m mb nsh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk1p m mb psh VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xd2n s m nsh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd2p s m psh VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave NAND2 (reset forces sb=1, Q=0; sized as the output stage: it shares its diffusion
* with it in the layout)
Xi2n sb s sr1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xi2r sr1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xi2p sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xi2rp sb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* slave keeper (CLK=0)
Xk2n s sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2c k2n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p s sb k2p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk2d k2p clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage
Xon Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS
