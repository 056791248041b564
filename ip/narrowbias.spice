* narrowbias: 1 uA, two-output, temperature-flat current reference with enable kick (top level).
* Only wires the leaf blocks; every device but the two 2T arrays' well diodes is in them.
* Ports: VDD VSS EN TRIM0..TRIM3 (1.8 V CMOS; default code 8 = TRIM3 high) IOUTA IOUTB (1 uA sinks,
* each from a node held at 0.5 to 1.2 V).
* Port contract: TRIM must be steady for 2 s before EN rises (a code change in power-down moves the
* always-on replica, which recovers slowly at ss, 0 C: trimstep bench); after power-up with EN high
* the current settles in about 1 s at ss, 0 C (ramp bench). EN may pulse low at any time; each rise
* kicks again.
.subckt narrowbias VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUTA IOUTB
XPG   VDD VSS EN VDDI ENI ENIB nb_pgate
XREF  VDDI VSS VREF ENIB TRIM0 TRIM1 TRIM2 TRIM3 nb_ref2t
* M1 array's n-well (VREF) to the substrate, as drawn: here, since extraction gives ref2t no well diode
XDNW  VSS VREF sky130_fd_pr__model__parasitic__diode_pd2nw area=1745.7 perim=168.56
XKICK VDD VDDI VSS VREF ENI ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP ISNS REL VREP nb_kick
* Replica array's n-well (VREP) to the substrate, as drawn: here for the same reason
XRDNW VSS VREP sky130_fd_pr__model__parasitic__diode_pd2nw area=2314.2 perim=193.2
XVI   VDDI VSS VREF VBP IIN nb_vtoi
XMIR  VDDI VSS IIN IOUTA IOUTB VBP ISNS ENIB nb_mirror
.ends narrowbias
