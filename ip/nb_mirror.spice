* nb_mirror: low-voltage cascoded sink mirror with two 1:1 outputs and three bias legs
* IIN, Mc's copy of the loop current, sets the gate line. The legs feed the OTA tail's pfet diode
* (VBP), the cascode gate (VCAS) and ISNS, which the kick reads as the loop current. In power-down
* the gate line and VCAS are held at VSS.
.subckt nb_mirror VDDI VSS IIN IOUTA IOUTB VBP ISNS ENIB
* mirror units 0.5/16, four per side: strong inversion, 0.6% sigma [B5]; one bin for every ratio
XMI1 NI IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI2 NI IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3 NI IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI4 NI IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA1 NA IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA2 NA IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA3 NA IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMA4 NA IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB1 NB IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB2 NB IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB3 NB IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMB4 NB IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascodes 4/1: low Vov, so an output holds at 0.5 V
XCI  IIN   VCAS NI VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA  IOUTA VCAS NA VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB  IOUTB VCAS NB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP leg: one unit, 0.25 uA into the 1/8 pfet diode
XLB  NLB   IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLBC VBP  VCAS NLB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB  VBP   VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCAS leg: 0.25 uA into two stacked 0.42/16 diodes, VCAS near VT + 2 Vov
XPC  VCAS  VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC1 VCAS VCAS NDC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 NDC  VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ISNS leg: two units (0.5 uA) against the kick's 0.2 uA; it carries current only in kick
XLS1 NLS   IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLS2 NLS   IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLSC ISNS VCAS NLS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down clamps
XOFF1 IIN  ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF2 VCAS ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* estimated wire load on IIN and VCAS, 20 fF each
XCW1 IIN  VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
XCW2 VCAS VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
.ends nb_mirror
