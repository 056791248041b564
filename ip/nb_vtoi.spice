* nb_vtoi: V-to-I converter. A five-transistor OTA with pfet_01v8_lvt inputs forces VR = VREF;
* Mp (pfet_01v8) sources I = VREF / R into a res_high_po string; Mc, Mp's twin, copies I to IIN.
* The OTA's tail is a copy of VBP, the mirror's bias leg, so the loop is self-biased: the kick's
* start current into VBP brings it out of the zero-current state.
* Polarity: VR drives the diode side of the nfet load, VREF the output side, so a rise of VR lifts
* OG (Mp's gate) and cuts Mp's current: negative feedback.
* Junction geometry: one finger, 0.29 um of diffusion each side: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt nb_vtoi VDDI VSS VREF VBP IIN
* Tail: 1/8, the twin of the VBP diode in nb_mirror: 0.25 uA; long L for output resistance.
XMT TAIL VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Input pair: lvt, wells on VDDI (body effect lifts the tail and the top of OG's range [O3]). 2/16: the
* body effect moves the tail with VDDI, and the pair's gate capacitance carries that into VREF; L sets
* the gain (42 to 48 dB over the corners)
XMA NA VR   TAIL VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB OG VREF TAIL VDDI sky130_fd_pr__pfet_01v8_lvt w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nfet load: 0.5/20, narrow and at the longest model bin, so it runs in strong inversion (Vov near
* 0.2 V at 0.12 uA), where its output conductance (1.3 nS) is a quarter of the 2/8 load's of the first
* cut (6.6 nS in weak inversion). OG still falls to 0.36 V at ss, 0 C, 1.6 V, inside its range [O3].
* Not 0.42 wide: at 0.42/20 the power-down .op at ss, 0 C did not converge (gmin, source stepping and
* the transient op all failed).
XML1 NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XML2 OG NA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Mp and Mc: 7/8 = 56 um2 each at 1 uA, Vov near 0.2 V: 1.2% current sigma [B5], and OG near
* 0.6 V at tt, inside the OTA's range at both supply ends [O3].
XMP VR  OG VDDI VDDI sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMC IIN OG VDDI VDDI sky130_fd_pr__pfet_01v8 w=7 l=8 ad=2.03 as=2.03 pd=14.58 ps=14.58
* R: ten res_high_po segments of 0.35 x 51.7 um, about 526 kOhm at 27 C: 1.0 uA at the default code
* at tt (50 um segments gave 1.035 uA once the 2T ran at twice its first current; dc bench, tt).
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
* Compensation: Miller capacitor from OG to VR with a nulling resistor RZ, splitting the OTA
* output pole from the pole at VR.
XCC OG CZ sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XRZ CZ VR VSS sky130_fd_pr__res_high_po w=0.35 l=100
.ends nb_vtoi
