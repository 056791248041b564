* kick: VREP of nb_kick alone in power-down (EN low) at code 8, VDD at the corner's supply
.include ../ip/nb_kick.spice
Vsup vsup 0 {vdd}
Rsup vsup VDD 10
* power-down as the power gate gives it: ENI low, ENIB on VDD, VDDI discharged
Veni eni 0 0
Reni eni ENI 1k
Venib enib 0 {vdd}
Renib enib ENIB 1k
Rvddi VDDI 0 10k
* the nets that the other blocks hold low in power-down
Rvref VREF 0 1meg
Rvbp VBP 0 1meg
Risns ISNS 0 1meg
Vtr3 tr3 0 {vdd}
Rtr3 tr3 TRIM3 1k
Rtr0 TRIM0 0 1k
Rtr1 TRIM1 0 1k
Rtr2 TRIM2 0 1k
XKICK VDD VDDI 0 VREF ENI ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP ISNS REL VREP nb_kick
* the replica array's n-well diode, which the top level holds (ip/narrowbias.spice)
XRDNW 0 VREP sky130_fd_pr__model__parasitic__diode_pd2nw area=2314.2 perim=193.2
.control
set num_threads=1
* no transient fallback: a failed .op fails the run
optran 1 1 1 0 0 0
op
let vrep = v(VREP)
let rel = v(REL)
echo kick_vrep_v = $&vrep
echo kick_rel_v = $&rel
.endc
.end
