* EXSEL standard-cell library: hand-written schematics (collected from cells/*.cdl)
* devices: sky130_fd_pr__*, w and l in um

* exsel__buf_1  X = A (buffer), input inverter + 1 output finger(s) (hand-written schematic)
.SUBCKT exsel__buf_1 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__buf_2  X = A (buffer), input inverter + 2 output finger(s) (hand-written schematic)
.SUBCKT exsel__buf_2 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__buf_4  X = A (buffer), input inverter + 4 output finger(s) (hand-written schematic)
.SUBCKT exsel__buf_4 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__buf_8  X = A (buffer), input inverter + 8 output finger(s) (hand-written schematic)
.SUBCKT exsel__buf_8 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP6 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP7 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP8 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__clkbuf_1  X = A (clock buffer, balanced rise/fall), input inverter + 1 output finger(s) (hand-written schematic)
.SUBCKT exsel__clkbuf_1 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__clkbuf_2  X = A (clock buffer, balanced rise/fall), input inverter + 2 output finger(s) (hand-written schematic)
.SUBCKT exsel__clkbuf_2 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__clkbuf_4  X = A (clock buffer, balanced rise/fall), input inverter + 4 output finger(s) (hand-written schematic)
.SUBCKT exsel__clkbuf_4 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__clkbuf_8  X = A (clock buffer, balanced rise/fall), input inverter + 8 output finger(s) (hand-written schematic)
.SUBCKT exsel__clkbuf_8 A VGND VNB VPB VPWR X
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP0 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN4 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN5 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN6 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN7 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XN8 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
XP1 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP5 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP6 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP7 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP8 X n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__conb_1  HI = 1, LO = 0 (hand-written schematic).  Diode-connected devices
* bias the output devices' gates; no gate connects to a rail.
.SUBCKT exsel__conb_1 VGND VNB VPB VPWR HI LO
XN1 n1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 HI n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XP2 n2 n2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XN2 LO n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS

* exsel__decap_12  decoupling capacitor, 11 + 11 gate fingers (hand-written schematic)
* Every device's source is its drain (a MOS capacitor): Magic notes each one.
*.FEEDBACK 22 device missing 1 terminal
.SUBCKT exsel__decap_12 VGND VNB VPB VPWR
XN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN9 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN10 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN11 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP3 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP4 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP5 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP6 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP7 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP8 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP9 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP10 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP11 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ENDS

* exsel__decap_3  decoupling capacitor, 2 + 2 gate fingers (hand-written schematic)
* Every device's source is its drain (a MOS capacitor): Magic notes each one.
*.FEEDBACK 4 device missing 1 terminal
.SUBCKT exsel__decap_3 VGND VNB VPB VPWR
XN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ENDS

* exsel__decap_4  decoupling capacitor, 3 + 3 gate fingers (hand-written schematic)
* Every device's source is its drain (a MOS capacitor): Magic notes each one.
*.FEEDBACK 6 device missing 1 terminal
.SUBCKT exsel__decap_4 VGND VNB VPB VPWR
XN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP3 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ENDS

* exsel__decap_8  decoupling capacitor, 7 + 7 gate fingers (hand-written schematic)
* Every device's source is its drain (a MOS capacitor): Magic notes each one.
*.FEEDBACK 14 device missing 1 terminal
.SUBCKT exsel__decap_8 VGND VNB VPB VPWR
XN1 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP2 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP3 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP4 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP5 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP6 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
XP7 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.6 l=0.15
.ENDS

* exsel__diode_2  antenna diode (hand-written schematic): n+ diffusion on DIODE to the
* p substrate (VNB), 0.69 x 0.65 um.  area and perim are written in the units Magic's
* ext2spice gives diodes (pm^2 and pm): 0.4485 um^2 and 2.68 um.
* VGND, VPB and VPWR are rails only: no device touches them.
*.NC VGND VPB VPWR
* Magic cannot bound a diode device that has no gate; it says so once (its area and
* perimeter are still extracted, and compared below).
*.FEEDBACK 1 Could not determine device boundary
.SUBCKT exsel__diode_2 DIODE VGND VNB VPB VPWR
XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=4.485e+11 perim=2.68e+06
.ENDS

* exsel__edfxtp_1: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__edfxtp_1 CLK D DE VGND VNB VPB VPWR Q
* enable inverter and inverting AOI22 enable mux: dmb = !(D.DE + s.!DE) (s = stored bit)
Xen deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xep deb DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe1 dmb D exa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe2 exa DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe3 dmb s exb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe4 exb deb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe5 dmb D exp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe6 dmb DE exp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe7 exp s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe8 exp deb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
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
* slave inverter
Xi2n sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi2p sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave keeper (CLK=0)
Xk2n s sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2c k2n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p s sb k2p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk2d k2p clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage
Xon Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS

* exsel__edfxtp_2: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__edfxtp_2 CLK D DE VGND VNB VPB VPWR Q
* enable inverter and inverting AOI22 enable mux: dmb = !(D.DE + s.!DE) (s = stored bit)
Xen deb DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xep deb DE VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe1 dmb D exa VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe2 exa DE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe3 dmb s exb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe4 exb deb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xe5 dmb D exp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe6 dmb DE exp VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe7 exp s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xe8 exp deb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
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
* slave inverter
Xi2n sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi2p sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave keeper (CLK=0)
Xk2n s sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2c k2n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p s sb k2p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk2d k2p clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage
Xon0 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xon1 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop0 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xop1 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS

* exsel__fill_1  filler (hand-written schematic): no devices, no ties.
.SUBCKT exsel__fill_1 VGND VNB VPB VPWR
.ENDS

* exsel__fill_2  filler (hand-written schematic): no devices, no ties.
.SUBCKT exsel__fill_2 VGND VNB VPB VPWR
.ENDS

* exsel__fill_4  filler (hand-written schematic): no devices, no ties.
.SUBCKT exsel__fill_4 VGND VNB VPB VPWR
.ENDS

* exsel__fill_8  filler (hand-written schematic): no devices, no ties.
.SUBCKT exsel__fill_8 VGND VNB VPB VPWR
.ENDS

* exsel__inv_1  Y = !A, 1 finger(s) (hand-written schematic)
.SUBCKT exsel__inv_1 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__inv_2  Y = !A, 2 finger(s) (hand-written schematic)
.SUBCKT exsel__inv_2 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__inv_4  Y = !A, 4 finger(s) (hand-written schematic)
.SUBCKT exsel__inv_4 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

* exsel__inv_8  Y = !A, 8 finger(s) (hand-written schematic)
.SUBCKT exsel__inv_8 A VGND VNB VPB VPWR Y
XN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN5 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN7 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN8 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP4 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP5 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP6 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP7 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP8 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ENDS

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

* exsel__sdfrtp_2: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__sdfrtp_2 CLK D RESET_B SCD SCE VGND VNB VPB VPWR Q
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
Xon0 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xon1 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop0 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xop1 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS

* exsel__sdfstp_1: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__sdfstp_1 CLK D SCD SCE SET_B VGND VNB VPB VPWR Q
* set inverter
Xsn2 set SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xsp2 set SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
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
* master NAND2 (set forces mb=1)
Xi1n mb m ms1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1s ms1 SET_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi1p mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xi1sp mb SET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* CLK=1 phase, shared clocked pair: master keeper (mb->m) and slave driver (m->s)
Xcsn nsh clkp VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xcsp psh clkn VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk1n m mb nsh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk1p m mb psh VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xd2n s m nsh VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xd2p s m psh VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave NOR2 (set forces sb=0, Q=1), sized as the output stage: it shares its diffusion
* with it in the layout
Xi2n sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xi2s sb set VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xi2sp VPWR set ss1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xi2p ss1 s sb VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
* slave keeper (CLK=0)
Xk2n s sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2c k2n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p s sb k2p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk2d k2p clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage
Xon Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS

* exsel__sdfxtp_1: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__sdfxtp_1 CLK D SCD SCE VGND VNB VPB VPWR Q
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

* exsel__sdfxtp_2: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__sdfxtp_2 CLK D SCD SCE VGND VNB VPB VPWR Q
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
* slave inverter
Xi2n sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi2p sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave keeper (CLK=0)
Xk2n s sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2c k2n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p s sb k2p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk2d k2p clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage
Xon0 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xon1 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop0 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xop1 Q sb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS

* exsel__sdfxtp_4: EXSEL positive-edge flop, hand-written schematic (issue 4, core shc2:
* TG master, shared CLK=1-phase clocked pair, clocked slave keeper, two local clock inverters)
.SUBCKT exsel__sdfxtp_4 CLK D SCD SCE VGND VNB VPB VPWR Q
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
* slave inverter
Xi2n sb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xi2p sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* slave keeper (CLK=0)
Xk2n s sb k2n VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2c k2n clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Xk2p s sb k2p VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
Xk2d k2p clkp VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
* output stage
* pre-driver from s (qn = !s), then 4-finger inverter
Xpn qn s VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xpp qn s VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xon0 Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xon1 Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xon2 Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xon3 Q qn VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Xop0 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xop1 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xop2 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
Xop3 Q qn VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ENDS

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

* exsel__tap_1  well taps (hand-written schematic).  No devices: the n+ tap ties the
* n-well (VPB) to VPWR and the p+ tap ties the substrate (VNB) to VGND.
*.TIE VPWR VPB
*.TIE VGND VNB
.SUBCKT exsel__tap_1 VGND VNB VPB VPWR
.ENDS
