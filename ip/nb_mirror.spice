* nb_mirror: low-voltage cascoded nfet_01v8 sink mirror. IIN (Mc's copy of the loop current) sets
* the gate line NG; two 1:1 outputs sink IOUTA and IOUTB. Bias legs, all copies of NG:
*   VBP  : the OTA tail's pfet diode (and the VCAS leg's source),
*   VCAS : the cascode gate, from a stacked nfet diode,
*   ISNS : a sink the kick reads to see the loop current (it carries current only in kick).
* In power-down (ENIB high) NG and VCAS are held at VSS, so the outputs are off.
* Junction geometry: one finger, 0.29 um of diffusion each side: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt nb_mirror VDDI VSS IIN IOUTA IOUTB VBP ISNS ENIB
* Input: the LV cascode's diode takes its gate from IIN, above its cascode.
* Mirror devices: four 0.5/16 units each (32 um2) at 1 uA, Vov near 0.25 V (strong inversion),
* 0.6% sigma each [B5]. Legs are single units, so every ratio is in one model bin; separate
* instances, so that each unit draws its own mismatch.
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
* Cascodes: 4/1, low Vov, so an output still holds at 0.5 V.
XCI  IIN   VCAS NI VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA  IOUTA VCAS NA VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCB  IOUTB VCAS NB VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP leg: one unit, a quarter of the input: 0.25 uA into the 1/8 pfet diode.
XLB  NLB   IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLBC VBP  VCAS NLB VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB  VBP   VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCAS leg: a 1/8 pfet copy of VBP (0.25 uA) into two stacked 0.42/16 nfet diodes (W/L 1/76):
* VCAS near VT + 2 Vov, so the mirror devices keep about 0.25 V across them.
XPC  VCAS  VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDC1 VCAS VCAS NDC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDC2 NDC  VCAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ISNS leg: two units, half the input (0.5 uA); the kick holds it against about 0.2 uA, and it
* carries current only in kick, while the kick sources into it.
XLS1 NLS   IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLS2 NLS   IIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58
XLSC ISNS VCAS NLS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Power-down clamps: minimum size, only hold gates at VSS.
XOFF1 IIN  ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOFF2 VCAS ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Estimated wire load on the gate line IIN and on VCAS: 20 fF each (kit poly-over-field-oxide parasitic).
XCW1 IIN  VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
XCW2 VCAS VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
.ends nb_mirror
