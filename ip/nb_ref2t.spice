* nb_ref2t: main 2T voltage reference with the 4-bit width trim
* VREF = VSG(M1) = (|VT1| - |VT2|) + n UT ln(S2 I02 / (S1 I01)) (Lefebvre and Bol, Section III). M2, a
* zero-VGS pfet_01v8_lvt, sources the current; M1, an array of pfet_01v8 diodes, sinks it. M1's n-well
* sits on VW, which a follower holds at VREF, so that the units' drain junctions and the well's own
* junction load VW instead of VREF. The trim sets S1 = (code + 1) units: each group's gate goes to VSS
* (on) or to VW (off, at VSG within the follower's offset of 0), so the group switches' junctions load
* VW too; on VREF they took 1.2% of M2's 33 fA at sf, 0 C. Every off switch has its middle node lifted
* (XBNk, XBRk, XBH), so the one on VREF or VW sits at VGS = -VREF; at VGS = 0 they sank more than M2
* sources.
.subckt nb_ref2t VDDI VSS VREF ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP VW
* ad, as, pd and ps as drawn: a diffusion that two devices share counts half to each
* S2/S1 sets VREF's slope against res_high_po's +514 ppm/C; L = 10 for DIBL (line); two fingers
* on one drain, whose junction couples VDDI into VREF
XM2 VREF VDDI VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=23.2 as=46.4 pd=160.58 ps=321.16

* M1 units, 3/4 each, one model bin; separate instances for mismatch
XU0  VSS VSS VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU1  VSS G1 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2  VSS G2 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3  VSS G2 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4  VSS G4 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU5  VSS G4 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU6  VSS G4 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU7  VSS G4 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU8  VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU9  VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU10 VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU11 VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU12 VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU13 VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU14 VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU15 VSS G8 VREF VW sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* group gate switches, two stacked nfets each, with their bootstraps; short, since an on switch's
* gate at VDDI couples into VREF through its channel
XSN0A G1 TRIM0 SN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSN0B SN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR0A G1 TB0 SR0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR0B SR0 TB0 VW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XBN0 SN0 TRIM0 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR0 VDDI TRIM0 SR0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1A G2 TRIM1 SN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSN1B SN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR1A G2 TB1 SR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR1B SR1 TB1 VW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XBN1 SN1 TRIM1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR1 VDDI TRIM1 SR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2A G4 TRIM2 SN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSN2B SN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR2A G4 TB2 SR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR2B SR2 TB2 VW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XBN2 SN2 TRIM2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR2 VDDI TRIM2 SR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3A G8 TRIM3 SN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSN3B SN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR3A G8 TB3 SR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSR3B SR3 TB3 VW VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XBN3 SN3 TRIM3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBR3 VDDI TRIM3 SR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRIMB inverters
XTI0N TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XTI0P TB0 TRIM0 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI1N TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XTI1P TB1 TRIM1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI2N TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XTI2P TB2 TRIM2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI3N TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XTI3P TB3 TRIM3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down hold: VREF at VSS while EN is low [O2]
XHA VREF ENIB HN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XHB HN ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XBH HN ENIB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* well follower: VW = VREF in run, off with VDDI. VREF drives only XFA's gate. Tail 0.25 uA, twin of
* the OTA's tail, so VW keeps within a few mV of VREF while the kick lifts it (the units' sources
* conduct forward into a lagging well). Pair and loads 256 and 128 um2 for about 1 mV of offset sigma;
* the pair's well on its sources keeps VDDI off VREF's gate, and the loads put FD near VW, so the
* offset moves by microvolts with the supply.
XFT TW VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFA FD VREF TW TW sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=2.32 pd=32.58 ps=16.29
XFB VW VW   TW TW sky130_fd_pr__pfet_01v8_lvt w=16 l=16 ad=4.64 as=2.32 pd=32.58 ps=16.29
XFL1 FD FD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=1.16 pd=16.58 ps=8.29
XFL2 VW FD VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=1.16 pd=16.58 ps=8.29

* VREF capacitor, 4 pF: holds the share of a supply step that reaches VREF to about 2%, since VREF
* recovers only with the 2T's own time constant; larger slows the auto-zero and the recovery after a
* supply ramp
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
.ends nb_ref2t
