* exsel__sedfxtp_1: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__sedfxtp_1 CLK D DE SCD SCE VGND VNB VPB VPWR Q
* enable inverter and inverting AOI22 enable mux: eb = !(D.DE + s.!DE) (s = stored bit)
Xen deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xep deb DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe1 eb D exa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe2 exa DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe3 eb s exb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe4 exb deb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe5 eb D exp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe6 eb DE exp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe7 exp s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe8 exp deb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* e = !eb
Xein e eb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xeip e eb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* scan select inverter and inverting AOI22 scan mux: dmb = !(e.!SCE + SCD.SCE)
Xsn sceb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsp sceb SCE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xm1 dmb e mxa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm2 mxa sceb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm3 dmb SCD mxb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm4 mxb SCE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xm5 dmb e mxp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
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
* master inverter
Xi1n mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1p mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CLK=1 phase, shared clocked pair: master keeper (mb->m) and slave driver (m->s)
Xcsn nsh clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcsp psh clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk1n m mb nsh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk1p m mb psh VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xd2n s m nsh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd2p s m psh VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave inverter (sized as the output stage: it shares its diffusion with it in the layout)
Xi2n sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xi2p sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* slave keeper (CLK=0)
Xk2n s sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2c k2n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p s sb k2p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk2d k2p clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage
Xon Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS
