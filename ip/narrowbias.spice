* narrowbias: 1 uA, two-output, temperature-flat current reference with enable kick (top level)
* Only wires the leaf blocks; every device but the n-well diodes on VW and VREP is in them.
* Port contract: TRIM steady for 2 s before EN rises, and for 12 s at the slow skew (sf, 1.6 V, 0 C),
* where the always-on replica recovers slowest from a code change (trimstep, code 8 to 3: met with
* 12 s of set-up there, missed with 8 s). After a supply ramp faster than about 60 V/s, the kick
* holds until about 0.5 to 2.2 ms after the supply stops rising, also when EN rises in that time.
* After a power-up with EN low, the first EN rise meets the start-up time only from 5 ms after a 1 us
* ramp at ff_hot and fs_hot, 20 ms at tt, 1 s at ss_cold and 8 s at sf_cold (firstedge, extracted
* core; the delay run before each missed), since the replica sheds slowly what the supply-rise
* detector put on VREP. EN may pulse low at any time; each rise kicks, and a pulse too short to trip
* the EN input does nothing.
.subckt narrowbias VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 IOUTA IOUTB
XPG   VDD VSS EN VDDI ENI ENIB nb_pgate
XREF  VDDI VSS VREF ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP VW nb_ref2t
* M1 array's n-well (VW) to the substrate, as drawn: here, since extraction gives ref2t no well diode
XDNW  VSS VW sky130_fd_pr__model__parasitic__diode_pd2nw area=1745.7 perim=168.56
XKICK VDD VDDI VSS VREF ENI ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP ISNS REL VREP nb_kick
* Replica array's n-well (VREP) to the substrate, as drawn: here for the same reason
XRDNW VSS VREP sky130_fd_pr__model__parasitic__diode_pd2nw area=2314.2 perim=193.2
XVI   VDDI VSS VREF VBP IIN nb_vtoi
XMIR  VDDI VSS IIN IOUTA IOUTB VBP ISNS ENIB nb_mirror
.ends narrowbias
