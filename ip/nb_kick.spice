* nb_kick: enable kick. An always-on replica 2T on VDD keeps VREP settled. From EN rising until
* release a follower drives VREF to VREP and a start current pulls on VBP, so the V-to-I loop cannot
* rest at zero. Release (REL) needs T1 (minimum kick time), ISOK (loop current) and DONE (the
* follower's output current inside its window) or the backup timer T2; the follower then holds
* VREF, auto-zeroes its offset and lets go at T7.
* Only EN low or a rising supply (RAMP) puts the latch back in kick. In run the timer nodes sit at
* their supply, so SET stays high and run is the latch's only DC state.
* The follower, its bias and the timers draw from VDD, not VDDI: their 7 uA stopping at the end
* of the hold would step VDDI through the header.
* ad, as, pd and ps as drawn: a diffusion that two devices share counts half to each
.subckt nb_kick VDD VDDI VSS VREF ENI ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP ISNS REL VREP
*
* ---- replica 2T on VDD: 2 x the main 2T, unit for unit ------------------------------------------
* Two M2 copies (160/10 lvt each) and 32 M1 units (3/4 each), two per main unit, in the main
* array's groups (2 always on, then 2, 4, 8, 16) with the same gate switches on the same TRIM pins,
* their TRIMB inverters on VDD. The units' n-well is on VREP (see the design notes on the well
* buffer that was tried and withdrawn).
* Each M2 copy as drawn: two 80 um fingers on one drain (as the main's XM2), so VREP carries exactly
* twice VREF's M2 drain junction.
XR2A VREP VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=23.2 as=46.4 pd=160.58 ps=321.16
XR2B VREP VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=23.2 as=46.4 pd=160.58 ps=321.16
XRU0  VSS VSS VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU1  VSS VSS VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU2  VSS RG1 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU3  VSS RG1 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU4  VSS RG2 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU5  VSS RG2 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU6  VSS RG2 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU7  VSS RG2 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU8  VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU9  VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU10 VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU11 VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU12 VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU13 VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU14 VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU15 VSS RG4 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU16 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU17 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU18 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU19 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU20 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU21 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU22 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU23 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU24 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU25 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU26 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU27 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU28 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU29 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU30 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRU31 VSS RG8 VREP VREP sky130_fd_pr__pfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRSN0A RG1 TRIM0 RSN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSN0B RSN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR0A RG1 RTB0 RSR0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR0B RSR0 RTB0 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XRSN1A RG2 TRIM1 RSN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSN1B RSN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR1A RG2 RTB1 RSR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR1B RSR1 RTB1 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XRSN2A RG4 TRIM2 RSN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSN2B RSN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR2A RG4 RTB2 RSR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR2B RSR2 RTB2 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XRSN3A RG8 TRIM3 RSN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSN3B RSN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR3A RG8 RTB3 RSR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XRSR3B RSR3 RTB3 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* bootstraps of the off stacks, as the main 2T's
XRBN0 RSN0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR0 VDD TRIM0 RSR0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN1 RSN1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR1 VDD TRIM1 RSR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN2 RSN2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR2 VDD TRIM2 RSR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN3 RSN3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR3 VDD TRIM3 RSR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTI0N RTB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XRTI0P RTB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTI1N RTB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XRTI1P RTB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTI2N RTB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XRTI2P RTB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTI3N RTB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XRTI3P RTB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VREP capacitor, MIM 4 pF (45 x 45 um): holds VREP against the follower input's charge at enable
* and release (about 1.5 fC, 0.4 mV here, where the replica's own 0.4 pF would move 3.5 mV).
XCREP VREP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
*
* ---- supply-rise detector on VDD: RAMP high while VDD rises, then for 0.5 to 2 ms ---------------
* RAMP forces the latch into kick, empties T1 and T2 and runs the VREP aid, on any rise faster than
* about 60 V/s (ff_hot; slower ones at tt and ss_cold). At rest the sense node sits at VSS and the
* quiet node at VDD: no DC current.
* Sense capacitor, MIM 5 pF: C dVDD/dt into the diode, about 1 nA on a 10 ms ramp
XDC RAMPS VDD sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* Diode 0.5/20: after the rise the current decays as C n UT / t, which sets the tail
XDD RAMPS RAMPS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Copy 30/0.5: gain near 1000 over the diode, a rough ratio
XDO RAMPQ RAMPS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=6.525 as=4.35 pd=46.74 ps=31.16
* Pull-up, six 0.42/20 in series: about 0.1 uA at full supply, off below about 1 V
XDP1 RAMPQ1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XDP2 RAMPQ2 VSS RAMPQ1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XDP3 RAMPQ3 VSS RAMPQ2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XDP4 RAMPQ4 VSS RAMPQ3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XDP5 RAMPQ5 VSS RAMPQ4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XDP6 RAMPQ VSS RAMPQ5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* RAMP and RAMPB
XDI1 RAMP RAMPQ VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XDI2 RAMP RAMPQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XDI3 RAMPB RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XDI4 RAMPB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* VREP aid: 0.42/4 nfet followers pull VREP to about VDD - 0.9 V; nfets keep wells off VREP
XPU1 PUM RAMP VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XPU2 VREP RAMP PUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
*
* ---- release latch on VDD: REL = NOR(RELB, ENIB), RELB = NOR(REL, SET) + RAMP + not T1 -----
* L = 0.5 for leakage (powered in power-down)
XLA1 REL_X RELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
XLA2 REL ENIB REL_X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XLA3 REL RELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XLA4 REL ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XLB1 RELB_X REL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.29 pd=1.29 ps=2.58
XLB2 RELB SET RELB_X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XLB3 RELB REL RELB_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XLB4 RELB SET RELB_N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* RAMP, and T1 low, hold RELB high whatever SET: the latch is bistable only from T1 to release
XLB5 RELB_N RAMPB RELB_M VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XLB6 RELB RAMPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
XLB7 RELB_M T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XLB8 RELB T1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
* Gate capacitors 2/2 on REL and RELB: weight on the latch while it is bistable in kick
XLCA VSS REL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=13.7344 pd=4.58 ps=121.4
XLCB VDD RELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=111.3832 pd=4.58 ps=797.16
*
* ---- kick enable on VDDI: KICK = NOR(REL, ENIB), the start current ------------------------------
* From REL, not RELB, and tripping above half VDD: the start current stops only once REL has passed
* the level at which its causes are read, so DONE and SET, which fall when it stops, hold until then
* (driven from RELB, SET fell at sf_cold with REL still at 0.1 V). lvt series pfets against a 0.42/2
* nfet: trip from REL 0.61 VDD at sf_cold, 0.65 at ss_cold, 0.71 at tt, 0.77 at ff_hot, 0.80 at
* fs_hot (regular pfets tripped at 0.505 VDD at sf_cold, and neither longer nfets nor wider pfets
* gained more than 0.06 VDD there)
XK1 K_X ENIB VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.3654 as=0.7308 pd=2.81 ps=5.62
XK2 KICK REL K_X VDDI sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.3654 pd=5.62 ps=2.81
XK3 KICK REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 KICK ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- hold enable on VDD: KICK2 = AND(ENI, T7B), the follower, its bias and switches ---------------
* On VDD with the bias it switches; L = 0.5 for leakage
XH1 KICK2B ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XH2 KICK2B T7B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XH3 KICK2B ENI H_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XH4 H_X T7B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XH5 KICK2 KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XH6 KICK2 KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
*
* ---- kick bias: (VDD - VGS) / 305 kOhm, about 4 uA while KICK2 is high ----------------------------
* Every threshold below is a ratio of unit devices (nfet 1/2, pfet 1/2) to this current, so its
* +-40% over corners and supply cancels.
XBS KR KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRK1 KR KR1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK2 KR1 KR2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK3 KR2 KR3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK4 KR3 KR4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK5 KR4 KR5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK6 KR5 KN VSS sky130_fd_pr__res_high_po w=0.35 l=50
* KN: 4 nfet units
XKN1 KN KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XKN2 KN KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XKN3 KN KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XKN4 KN KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XKNC KN KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* KP: one nfet unit into 4 pfet units, so a pfet unit carries about 0.2 uA
XKPN KP KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1 KP KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XKP2 KP KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XKP3 KP KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XKP4 KP KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XKPC KP KICK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Start current: 2 nfet units, about 1.6 uA from VBP; XSTK stops it at release (KICK low)
XST1 VBP KN STS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XST2 VBP KN STS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XSTK STS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- follower: auto-zeroed unity-gain buffer, VREP in, output BO and sense SB switched onto VREF ---
* Phases: kick and T3 after release (A) a plain follower; T3 to T6 (B) SB on VREP, the loop closes
* through XFX and its gate H settles to the offset correction; T6 to T7 (C) the nulled follower
* drives VREF. Phase B runs after release, since the start current and the settling loop move VREF.
* Tail: 5 pfet units, about 1 uA
XFT1 FTAIL KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XFT2 FTAIL KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XFT3 FTAIL KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XFT4 FTAIL KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
XFT5 FTAIL KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
* lvt 16/2, well on VDD: 2.7 mV sigma offset; larger pairs move VREP by their gate charge and leakage
XFA FA VREP FTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=2.32 as=3.48 pd=17.16 ps=25.74
* Sense half 8/2; XFB and XFX together match XFA
XFB BO SB FTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Nulling input, XFB's twin: correction range equal to the offset
XFX BO H FTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Hold capacitor, MIM 2 pF: XSH's charge moves H by under 0.5 mV
XCH H VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* H to VREF until T6; minimum for its charge onto H
XSH H HG VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* SB to VREP in phase B; minimum for its charge onto VREP
XSZ SB AZ VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
* Loads 4/8: FA near VREF's level for a small systematic offset; long L for output resistance
XFLA FA FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=0.58 pd=8.58 ps=4.29
XFLB BO FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=0.58 pd=8.58 ps=4.29
* Switches to VREF, 0.42/0.5: little charge at the end of the hold. Outside the hold weak pull-ups
* hold BOM and SB at VDD, so XSO, XSS and XSZ sit at VGS = -VREF or -VREP (at VGS = 0 they sank more
* than the 2T sources at sf, 0 C); the shared gate KICK2 opens the nfets before the pfets conduct.
* XSOB keeps the pull-up off BO, which would back-bias the buffer's pfets and run its loads.
XSO BOM KICK2 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XSOB BO KICK2 BOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XSS SB SSG VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XOP BOM KICK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XSP SB KICK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
*
* ---- output-current window: DONE while the follower sources under +-0.2 uA into VREF -------------
* Copies of XFLA's current against 2 and 3 of the tail's 5 pfet units: FDET high while it is under
* 0.4 of the tail (VREF still low), FDET2 high while under 0.6
XFD1N FDET FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=0.58 pd=8.58 ps=4.29
XFD1PA FDET KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XFD1PB FDET KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XFD2N FDET2 FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=0.58 pd=8.58 ps=4.29
XFD2PA FDET2 KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.145 pd=1.29 ps=1.29
XFD2PB FDET2 KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.145 pd=2.58 ps=1.29
XFD2PC FDET2 KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
XFI1 FDETB FDET VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFI2 FDETB FDET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- loop-current check: one pfet unit (0.2 uA) against ISNS (half the loop current) --------------
* ISOK once the loop carries about 40% of nominal
XIS ISNS KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XII1 ISOK ISNS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XII2 ISOK ISNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- timers T1 and T2: pfet units of KP into MIM capacitors --------------------------------------
* Emptied by ENIB and RAMP; held at VDD in run (XT1H1/XT1H2 and twins, minimum: no DC current), so
* no timer node rests at an inverter threshold and SET stays high.
* T1: 1/4 (about 0.1 uA) into 0.88 pF, about 8 us; one device, since the node between two in series
* rests on leakage in run, and the extracted kick's .op did not converge at the cold corners
XT1I C1N KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1C C1N VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XT1H1 T1H ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT1H2 C1N KICK T1H VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1R C1N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT1P C1N RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT1A T1B C1N VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1B T1B C1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1D T1 T1B VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1E T1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Keeper 0.42/1: T1 pulls T1B down, so T1 runs from the latch's trip to 90% in under 1 ns (7 to
* 23 ns without). Without it T1 crept through the trip (0.58 V at sf_cold), and RELB's fall pulled
* T1 back under half VDD as REL rose. It lets go with C1N below 0.27 V (sf_cold); XT1R and XT1P
* empty C1N to VSS.
XT1F T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* T2: 1/8 (about 0.05 uA) into 2.45 pF, about 45 us; one device, as T1
XT2I C2N KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2C C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XT2H1 T2H ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT2H2 C2N KICK T2H VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2R C2N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT2P C2N RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT2A T2B C2N VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2B T2B C2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2D T2 T2B VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2E T2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- hold sequence on VDD: T3 (loop settling), T6 (auto-zero sample), T7 (end of the hold) --------
* Each starts when the one before has run out (T3 at release); two 0.42/20 pfets with gates at VSS
* charge a MIM capacitor, not KP, which stops with the bias at the end of the hold. Each node is
* held at VSS until its timer starts and rests at VDD in run: one DC state in each mode.
* T3: 0.88 pF, about 5 us at tt, 9 us at ss_cold, 2 us at ff_hot; inverter on VDD, off VDDI
XT3G T3G RELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XT3J T3S VSS T3G VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XT3I C3N VSS T3S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT3C C3N VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XT3R C3N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT3K C3N RELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT3A T3B C3N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XT3N T3B C3N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* T6: 21 x 21 um, as T3: the nulling loop's time constant grows with the 4 pF on VREF
XT6G T6G T3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.145 pd=2.58 ps=1.29
XT6J T6S VSS T6G VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XT6I C6N VSS T6S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT6C C6N VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XT6K C6N T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
* ENIB empties C6N and C7N directly, not one stage after another: a short EN-low pulse
* then resets the whole chain within its minimum width
XT6R C6N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XT6A T6B C6N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XT6N T6B C6N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* T6, and T6D two long inverters later, so XSH opens before XSZ and XSS move
XT6P T6 T6B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XT6Q T6 T6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT6E T6X T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT6F T6X T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT6L T6D T6X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT6M T6D T6X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* T7: as T6
XT7G T7G T6B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7J T7S VSS T7G VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XT7I C7N VSS T7S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XT7C C7N VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XT7K C7N T6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71
XT7R C7N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42
XT7A T7B C7N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XT7N T7B C7N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* HG = NOR(KICK2B, T6): XSH closed from EN until T6
XHGN1 HGN_X KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XHGN2 HG T6 HGN_X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XHGN3 HG KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XHGN4 HG T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* AZ = NOR(T3B, T6D): phase B
XAZN1 AZN_X T3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XAZN2 AZ T6D AZN_X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XAZN3 AZ T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XAZN4 AZ T6D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
* SSG = NOR(KICK2B, AZ): XSS closed in the hold outside phase B, never together with XSZ
XSSN1 SSN_X KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XSSN2 SSG AZ SSN_X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XSSN3 SSG KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
XSSN4 SSG AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71
*
* ---- release condition: SET = ENI . T1 . ISOK . (FDETB . FDET2 + T2) ----------------------------
* ENI first, so that EN falling drops SET within a gate delay, whatever the timers hold
XG0 SETB ENI G_X0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG1 G_X0 T1 G_X1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG2 G_X1 ISOK G_X2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG3 G_X2 FDETB G_X3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG4 G_X3 FDET2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG5 G_X2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XG13 SETB ENI VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG6 SETB T1 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG7 SETB ISOK VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG8 G_Y1 FDETB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG9 G_Y1 FDET2 VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG10 SETB T2 G_Y1 VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG11 SET SETB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG12 SET SETB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nb_kick
