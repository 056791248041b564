* nb_pgate: power gate. A pulse stretcher on VDD turns EN into one clean internal enable. An EN-low
* pulse that trips the input empties node P at once, and ENIB then stays high until P has recharged
* through R (0.35 to 0.65 us over corners), so every block that EN resets sees a whole reset; a pulse
* that does not trip it leaves ENIB low. A pfet_01v8 header feeds the gated rail VDDI while ENIB is
* low; an nfet discharges VDDI while it is high.
* Junction geometry: one finger, 0.29 um of diffusion each side: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt nb_pgate VDD VSS EN VDDI ENI ENIB
* EN input: L = 0.5 um, since it stays powered in power-down (leakage at ff, 70 C)
XI1N ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- stretcher: P emptied at once, recharged through R ------------------------------------------
* Discharge 2/0.15: empties P within a few ns. Only a pulse that just reaches the input's trip
* empties P in part and gives a shorter ENIB pulse (0.23 us seen at ff_hot).
XPD P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Recharge switch, on only while EN is high: no current in power-down; its on-resistance is a few
* percent of R
XPC PR ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* R: 8 x 0.35/100 res_high_po, 0.8 MOhm. With XCP it sets the minimum reset, and with it the delay
* from EN rising to ENIB falling. A resistor rather than a starved pfet, since it moves by only
* +-15% over corners and supply.
XRP1 PR  PR1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP2 PR1 PR2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP3 PR2 PR3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP4 PR3 PR4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP5 PR4 PR5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP6 PR5 PR6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP7 PR6 PR7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP8 PR7 P   VSS sky130_fd_pr__res_high_po w=0.35 l=100
* P capacitor, MIM 0.52 pF (16 x 16 um)
XCP P VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
*
* ---- Schmitt inverter on P: ENIB ----------------------------------------------------------------
* Stacks 0.84/0.5 and 2/0.5: drive ENIB about as the single inverter before them did
XSN1 ST_N P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSN2 ENIB P ST_N VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSP1 ST_P P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 ENIB P ST_P VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Feedback 0.42/0.5 on the nfet side only: it lifts the threshold for the slow rise of P, which XPD
* cannot disturb. A pfet twin for the fall gained nothing, since XPD empties P in a few ns, and with
* it the whole circuit's power-down .op failed at ff_hot (source stepping too).
XSNF VDD ENIB ST_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENI
XI2N ENI ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P ENI ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* Header: 8/0.5. At the kick's peak draw (about 10 uA) it drops a few mV; in run (3 uA) under
* 1 mV. L = 0.5 um rather than 0.15 for its off current in power-down at ff, 70 C, 1.98 V.
XHD VDDI ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VDDI discharge in power-down: small, only has to empty the rail's capacitance in a few us.
XDS VDDI ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Estimated wire load: VDDI rail 100 fF, ENIB/ENI 20 fF each (kit poly-over-field-oxide parasitic).
XCW1 VDDI VSS sky130_fd_pr__model__parasitic__cap_p2ps w=10 l=94
XCW2 ENIB VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
XCW3 ENI  VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
.ends nb_pgate
