* nb_ref2t: main 2T subthreshold voltage reference with the 4-bit width trim.
* VREF = VSG(M1) = (|VT1| - |VT2|) + n UT ln(S2 I02 / (S1 I01)) (Lefebvre and Bol, eq. 2).
* M2: pfet_01v8_lvt at zero VGS (gate = source = well = VDDI) sources the current.
* M1: pfet_01v8 diode array at the foot of the stack: source and n-well on VREF, gate = drain.
* Trim: S1 = (code + 1) units. Unit 0 is always on; groups of 1, 2, 4 and 8 units have their common
* gate switched to VSS (on, TRIMk high) or to VREF (off: VSG = 0, about 1e-6 of an on unit's current).
* Drains stay on VSS. The gate switches carry no DC current, so their resistance sets nothing; each is
* two stacked 0.42/4 nfets, so that the off switch of every group (one per group, whatever the code)
* leaks well under 1% of the 2T current into VSS at ss, 0 C, where the 2T carries about 0.1 pA.
* Default code 8 (TRIM3 high): 9 units. TRIMB inverters are on VDDI (VREF is held at VSS in power-down).
.subckt nb_ref2t VDDI VSS VREF ENIB TRIM0 TRIM1 TRIM2 TRIM3
* M2: W/L = 16 against the M1 units' 0.75 sets S2/S1, so that VREF rises with temperature against
* res_high_po's +514 ppm/C; the trim's best code is 9 at tt and ss_cold and 10 at ff_hot (trim
* bench), above the default 8, where the trim's steps are finer than at the low codes. L = 10 rather than the first cut's 3: DIBL moved VREF by 5.2 mV/V at
* L = 3 um, 2.3 mV/V at L = 10 um (inside the 3 mV/V of the line budget [B3]); L = 15 and 20 gained
* nothing more (ref2t alone, .dc of VDDI, tt, ss 0 C and ff 70 C).
* Width 160 with M1 units of 3/4: twice the 2T current of 80/10 with 1.5/4 at the same ratio, so that
* the leakage into VREF (OTA input gate, switches, n-well diode) is half as large a share at ss, 0 C:
* line sensitivity at ss_cold went from 1.54 to 1.29 %/V (line bench) and the current rose 7%.
XM2 VREF VDDI VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
* M1 units: W/L = 3/4, 12 um2 each, 108 um2 at code 8; separate instances so that each unit
* draws its own mismatch. L = 4 keeps every unit in one model bin.
XU0  VSS VSS VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU1  VSS G1 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU2  VSS G2 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU3  VSS G2 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU4  VSS G4 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU5  VSS G4 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU6  VSS G4 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU7  VSS G4 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU8  VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU9  VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU10 VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU11 VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU12 VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU13 VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU14 VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU15 VSS G8 VREF VREF sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Gate switches, TRIMk high: Gk to VSS; TRIMk low: Gk to VREF. Two stacked 0.42/4 nfets each.
XSN0A G1 TRIM0 SN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN0B SN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR0A G1 TB0 SR0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR0B SR0 TB0 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1A G2 TRIM1 SN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1B SN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR1A G2 TB1 SR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR1B SR1 TB1 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2A G4 TRIM2 SN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2B SN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR2A G4 TB2 SR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR2B SR2 TB2 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3A G8 TRIM3 SN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3B SN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR3A G8 TB3 SR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSR3B SR3 TB3 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* TRIMB inverters (VDDI): 0.42/0.5 nfet, 1/0.5 pfet.
XTI0N TB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI0P TB0 TRIM0 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI1N TB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI1P TB1 TRIM1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI2N TB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI2P TB2 TRIM2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTI3N TB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTI3P TB3 TRIM3 VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Power-down hold: VREF at VSS while EN is low, so the VDDI edge lifts it from zero, not from a
* stale level [O2]. Two stacked 0.42/4 nfets: its off current in run loads a picoampere node.
XHA VREF ENIB HN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHB HN ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* n-well of the M1 array (on VREF) to the p-substrate: the kit's n-well diode, since the MOS model
* has none. Estimated well: 16 units of 4.1 x 5.1 um plus 1.3 um margin: 440 um2, 85 um perimeter.
XDNW VSS VREF sky130_fd_pr__model__parasitic__diode_pd2nw area=440 perim=85
* VREF capacitor, MIM 2 pF (32 x 32 um): the follower's switches and the enable edge move charge
* of order 1 fC into VREF; on the array's own 0.1 pF that is 10 mV (2%), on 2.1 pF under 0.5 mV.
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Estimated wire load on VREF (routing across the array to M2 and the OTA gate): 20 fF, modelled
* by the kit's poly-over-field-oxide parasitic (0.106 fF/um2), which follows the cap corner.
XCW VREF VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
.ends nb_ref2t
