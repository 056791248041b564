* nb_pgate: power gate. EN buffers on VDD give ENIB (low in run) and ENI; a pfet_01v8 header
* feeds the gated rail VDDI while EN is high; an nfet discharges VDDI while EN is low.
* Junction geometry: one finger, 0.29 um of diffusion each side: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt nb_pgate VDD VSS EN VDDI ENI ENIB
* EN buffers: L = 0.5 um, since they stay powered in power-down (leakage at ff, 70 C).
XI1N ENIB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P ENIB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N ENI ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P ENI ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
