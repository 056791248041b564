* ref2t: VREF of nb_ref2t alone in run (ENIB low) at code 8, VDDI at the corner's supply
.include ../ip/nb_ref2t.spice
Vsup vsup 0 {vdd}
Rsup vsup VDDI 10
Ven en 0 0
Ren en ENIB 1k
Vtr3 tr3 0 {vdd}
Rtr3 tr3 TRIM3 1k
Rtr0 TRIM0 0 1k
Rtr1 TRIM1 0 1k
Rtr2 TRIM2 0 1k
* VBP from the mirror's 1/8 pfet diode at its 0.25 uA
XPB VBP VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibp VBP 0 250n
XREF VDDI 0 VREF ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP VW nb_ref2t
* the M1 array's n-well diode, which the top level holds (ip/narrowbias.spice)
XDNW 0 VW sky130_fd_pr__model__parasitic__diode_pd2nw area=1745.7 perim=168.56
.control
set num_threads=1
* no transient fallback: a failed .op fails the run
optran 1 1 1 0 0 0
op
let vref = v(VREF)
echo ref2t_vref_v = $&vref
.endc
.end
