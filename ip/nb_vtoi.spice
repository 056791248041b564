* nb_vtoi: V-to-I converter
* A five-transistor OTA with lvt inputs forces VR = VREF; Mp sources I = VREF / R into a res_high_po
* string and Mc, its twin, copies I to IIN. The tail copies VBP, the mirror's bias leg, so the loop
* is self-biased and the kick's start current into VBP starts it. VR drives the load's diode side,
* so a rise of VR lifts OG and cuts Mp: negative feedback.
.subckt nb_vtoi VDDI VSS VREF VBP IIN
* tail, twin of the VBP diode: 0.25 uA, long L for output resistance
XMT TAIL VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair, wells on VDDI to lift the top of OG's range [O3]; 2/16, since the pair's gate
* capacitance carries the tail's body-effect motion into VREF on a supply step; L sets the gain
XMA NA VR   TAIL VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB OG VREF TAIL VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* loads 0.5/20: strong inversion, low output conductance (0.42 wide failed the .op at ss_cold)
XML1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2 OG NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Mp and Mc: 56 um2 at Vov near 0.2 V for 1.2% sigma [B5], OG inside the OTA's range [O3]
XMP VR  OG VDDI VDDI sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMC IIN OG VDDI VDDI sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* R: ten 0.35 x 51.7 um segments, about 526 kOhm at 27 C: 1.0 uA at code 8, tt
XR1 VR  R1  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR2 R1  R2  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR3 R2  R3  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR4 R3  R4  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR5 R4  R5  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR6 R5  R6  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR7 R6  R7  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR8 R7  R8  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR9 R8  R9  VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
XR10 R9 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=51.7
* Miller compensation OG to VR with a nulling resistor
XCC OG CZ sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRZ CZ VR VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends nb_vtoi
