* nb_kick: the enable kick. An always-on replica 2T (on VDD, twice the main 2T's width, the same
* unit devices and the same trim code) keeps VREP settled through power-down. From EN rising until
* release, a unity-gain follower drives VREF to VREP through a switch, and a start current pulls
* on VBP so the self-biased V-to-I loop cannot rest at zero. Release is in two steps:
*   at release (REL high) the start current stops (KICK low) while the follower still holds VREF
*   (KICK2 high), so the V-to-I loop settles to its own tail current with VREF held;
*   with VREF still held, the follower then auto-zeroes its own offset (see the follower section):
*   T3 (about 5 us at tt, 9 us at ss_cold, 2 us at ff_hot) lets the V-to-I loop settle, the
*   auto-zero sample runs from T3 to T6 (about half of T3), the follower then corrects VREF with its
*   offset held until T7 (as long again), and T7 ends the hold (KICK2 low): the switches open and the
*   follower's bias stops.
* Why the auto-zero: after release the main 2T corrects VREF with a time constant of about 0.7 s at
* ss_cold (5 ms at tt), so VREF must leave the kick within 1% of the main 2T's own settled value.
* The plain follower put VREF +2.5 mV from VREP at ss_cold (its 37-38 dB gain against the different
* drain voltages of its two sides) plus its random offset (2.7 mV sigma for the 16/2 lvt pair):
* startup bench at ss_cold, 8 of 30 mismatch samples never settled and 1 of 30 at tt (1832 us).
* With the auto-zero the follower's offset left at release is +0.45 mV at ss_cold (was +2.5 mV);
* VREF 10 us after the hold against the .op: +0.28% at ss_cold, +0.09% at tt, +0.04% at ff_hot
* (was +0.92%, +0.27%, -0.01%); the rest at ss_cold is the main 2T settling 1.44 mV below the
* replica (loads on VREF that the replica lacks: XSO and XSS 0.5 mV, nb_ref2t's hold switch
* 0.3 mV, the V-to-I OTA's gate 0.1 mV; startup work runs with each removed in turn).
* The first cut stopped both at once: the start current over-biases the OTA tail through VBP (VBP
* near 0.15 V in kick), the tail node fell by 160 mV when it stopped, and it coupled into VREF
* through the 8/16 input pair's gate capacitance after the follower had let go: VREF stepped by
* -16 mV at tt and t_settle ran to the 4 ms run length (startup bench, tt).
* The follower, its bias, the comparator copies and the timers draw from VDD, not VDDI: their
* current (about 7 uA) stops at the end of the hold, and on VDDI it stepped the rail by 20 mV
* through the header (1.776 to 1.797 V), which moved VREF by +2 mV through M2 and the OTA's input
* pair (wells and tail on VDDI) after the switches had opened (startup bench, tt). Release to run
* (REL) needs all of:
*   T1    : a minimum kick time (about 8 us) has passed, blanking the VDDI edge;
*   ISOK  : the loop current on ISNS is above half its nominal value;
*   DONE or T2 : the follower's output current is inside a small window (VREF has reached VREP),
*           or the long timer T2 (about 45 us) has run out.
* The start current stays on until release, and release never comes without ISOK, so the loop is
* running when the kick lets go. An SR latch on VDD holds REL; only EN low (ENIB) resets it.
* In run the follower, comparators and start current have no bias: leakage only. The timer nodes are
* held at VDDI in run, so SET stays asserted while EN is high and in run: with EN high and the loop
* running, run is the latch's only DC state (no metastable .op solution; the latch ignores SET in run).
* Junction geometry: one finger, 0.29 um of diffusion each side: ad = as = 0.29 W, pd = ps = 2 (W + 0.29).
.subckt nb_kick VDD VDDI VSS VREF ENI ENIB TRIM0 TRIM1 TRIM2 TRIM3 VBP ISNS REL
*
* ---- replica 2T on VDD: 2 x the main 2T, unit for unit ------------------------------------------
* Two M2 copies (160/10 lvt each) and 32 M1 units (3/4 each), two per main unit, in the main
* array's groups (2 always on, then 2, 4, 8, 16) with the same gate switches on the same TRIM pins,
* their TRIMB inverters on VDD.
XR2A VREP VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
XR2B VREP VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=10 ad=46.4 as=46.4 pd=320.58 ps=320.58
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
XRSN0A RG1 TRIM0 RSN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN0B RSN0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR0A RG1 RTB0 RSR0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR0B RSR0 RTB0 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN1A RG2 TRIM1 RSN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN1B RSN1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR1A RG2 RTB1 RSR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR1B RSR1 RTB1 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN2A RG4 TRIM2 RSN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN2B RSN2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR2A RG4 RTB2 RSR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR2B RSR2 RTB2 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN3A RG8 TRIM3 RSN3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSN3B RSN3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR3A RG8 RTB3 RSR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRSR3B RSR3 RTB3 VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bootstraps of the off stacks, as the main 2T's
XRBN0 RSN0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR0 VDD TRIM0 RSR0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN1 RSN1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR1 VDD TRIM1 RSR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN2 RSN2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR2 VDD TRIM2 RSR2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBN3 RSN3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRBR3 VDD TRIM3 RSR3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTI0N RTB0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTI0P RTB0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTI1N RTB1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTI1P RTB1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTI2N RTB2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTI2P RTB2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTI3N RTB3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRTI3P RTB3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Replica array n-well (on VREP) to substrate, estimated 880 um2 and 130 um of perimeter (twice
* the main array's well, in one block).
XRDNW VSS VREP sky130_fd_pr__model__parasitic__diode_pd2nw area=880 perim=130
* VREP capacitor, MIM 4 pF (45 x 45 um): holds VREP against the follower input's charge at enable
* and release (about 1.5 fC, 0.4 mV here, where the replica's own 0.4 pF would move 3.5 mV).
XCREP VREP VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* Estimated wire load on VREP: 20 fF (kit poly-over-field-oxide parasitic, 0.106 fF/um2).
XCW1 VREP VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=189
*
* ---- power-up aid on VDD: at a VDD ramp, VREP is pulled above its settled value for about 10 us ----
* The replica charges VREP from zero with its zero-VGS current (about 3e-13 A at ss_cold into 4.4 pF:
* seconds, slew-limited), but it discharges an excess through the M1 array exponentially fast: from
* above, the final approach takes a few of VREP's time constants C n UT / I (about 0.5 s at ss_cold,
* milliseconds at tt) instead of a slew from zero (ramp bench: ss_cold output 84% low after 300 ms
* without the aid; within 0.2% after 3 s with it). A power-on timer (PC, charged from VDD through
* two long pfets into a 1.8 pF MIM capacitor) holds PCB high for about 10 us after the ramp;
* meanwhile two stacked 0.42/4 nfets (source followers) pull VREP up to about VDD - 0.9 V, where the
* M1 array's current balances theirs. When PC crosses the inverter's threshold they turn off; PC then
* rests at VDD, so the aid draws no current afterwards, and run and power-down each have one DC state
* (PC = VDD, PCB = VSS). Nfets, not pfets: with gate VSS and source VREP they are off by -0.43 V, and
* their junctions at VREP are n+ in the substrate with only VREP across them. A pfet pair (0.42/4,
* gates at VDD, junction in the VDD well) raised the settled VREP by 2 mV at ss_cold (7% of the
* replica's current) and made startup at ss_cold miss (+1.4% at release). PC discharges into VDD
* through the pfets' drain junctions when VDD falls, so a later ramp restarts the timer.
XPU1 PUM PCB VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPU2 VREP PCB PUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC1 PCS VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPC2 PC VSS PCS VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPCC PC VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XPI1 PCB PC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPI2 PCB PC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- release latch on VDD: NOR SR latch, REL = NOR(RELB, ENIB), RELB = NOR(REL, SET) ------------
* L = 0.5 um for leakage, since it stays powered in power-down. Skew: a gate capacitor holds REL
* to VSS and one holds RELB to VDD, so that at power-up with EN high the latch starts in kick.
XLA1 REL_X RELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA2 REL ENIB REL_X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLA3 REL RELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLA4 REL ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLB1 RELB_X REL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB2 RELB SET RELB_X VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB3 RELB REL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLB4 RELB SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLCA VSS REL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLCB VDD RELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
*
* ---- kick enable on VDDI: KICKB = NAND(ENI, RELB), KICK = NOT KICKB (the start current) ----------
XK1 KICKB ENI VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2 KICKB RELB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK3 KICKB ENI K_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK4 K_X RELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK5 KICK KICKB VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK6 KICK KICKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- hold enable on VDD: KICK2B = NAND(ENI, T7B), KICK2 = NOT KICK2B (follower, bias, switches) ---
* On VDD, since it switches the bias, which is on VDD; ENI low holds KICK2B at VDD in power-down, so
* the bias pfet XBS is off there. L = 0.5 for leakage, as the latch (powered in power-down).
XH1 KICK2B ENI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH2 KICK2B T7B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH3 KICK2B ENI H_X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH4 H_X T7B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XH5 KICK2 KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XH6 KICK2 KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- kick bias: about 4 uA through a res_high_po string while KICK2 is high --------------------------
* I = (VDD - VGS(KN)) / 305 kOhm. Crude (VDD and corners move it by +-40%), which the start current,
* the follower's bias and the comparator thresholds tolerate: every threshold is a ratio to it.
XBS KR KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRK1 KR KR1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK2 KR1 KR2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK3 KR2 KR3 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK4 KR3 KR4 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK5 KR4 KR5 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XRK6 KR5 KN VSS sky130_fd_pr__res_high_po w=0.35 l=50
* Ratios use identical unit devices (nfet 1/2, pfet 1/2), so no ratio spans two model bins.
* KN: 4 nfet units.
XKN1 KN KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNC KN KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* KP: one nfet unit (a quarter of the bias, about 0.8 uA) into a pfet diode of 4 units, so one
* pfet unit of KP carries about 0.2 uA.
XKPN KP KN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP KP KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPC KP KICK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Start current: 2 nfet units, half the bias, about 1.6 uA pulled from VBP until release [L3].
* XSTK cuts it at release (KICK low) while the bias (KICK2) still runs the follower.
XST VBP KN STS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSTK STS KICK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- follower: auto-zeroed unity-gain buffer, VREP in, output and sense switched onto VREF ----------
* Input pair lvt 16/2 with wells on VDD, not VDDI, so the well does not swing at enable and the
* gate-to-well charge of the VREP input stays put (VREP is a picoampere node).
* 16/2 (32 um2): the pair's VT mismatch (10.9 mV um for lvt) is 2.7 mV sigma, half that of the first
* cut's 4/2 (5.4 mV), and this offset goes straight into VREF at release. Not larger: L stays at 2,
* since the pair's inversion charge, which moves VREP at enable, grows as L^2 (L = 8 moved VREP by
* 2.8 mV at tt); W stays at 16, since its overlap charge grows with W (VREP moves +0.3 mV at ss_cold
* and +0.5 mV at tt with 16/2), and gate leakage of a larger gate shifts VREP at ss, 0 C (a 32/2 pair
* moved VREP by 19 mV in power-down).
* Sense and output reach VREF through separate switches (SB and BO), opened at release, so the
* buffer's bias can collapse afterwards without moving VREF through its gate capacitance.
* Tail: 5 pfet units, about 1 uA, from VDD (as all of the kick's bias: see the header).
XFT FTAIL KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFA FA VREP FTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Auto-zero through a nulling input: the sense side is two 8/2 halves, XFB (gate SB) and XFX (gate
* H, on the hold capacitor XCH), together the width of XFA, so both sides match when H = SB.
*   kick, and T3 after release (phase A): H on VREF (XSH), SB on VREF (XSS): a plain follower.
*   T3 to T6 (phase B): SB on VREP (XSZ; XSS open), so XFA and XFB see the same gate voltage; the
*     loop now closes through XFX alone (VREF -> XSH -> H -> XFX -> BO -> VREF) and settles where the
*     buffer's output current is zero with both main inputs on VREP: H then holds the correction
*     for every offset of the buffer (pair, loads, drain voltages), with BO at VREF's own level.
*   T6: XSH opens (H holds); then (T6D, two long inverters later) XSZ opens and XSS closes again.
*   T6 to T7 (phase C): the nulled follower drives VREF to VREP through XFB.
* The sample is taken on the follower's own nodes (H) and on VREF; VREP only sees XFB's gate,
* which moves from VREF to VREP by the phase-A offset (0.1 pF for 8/2: about 2% of the offset on
* VREP's 4.4 pF) and XSZ's channel charge.
* Phase B after release, not in the kick: sampled before release (work runs, AZ from T1 to a later
* timer from EN), the start current and the still-settling V-to-I loop moved VREF through the OTA's
* gate during the sample, and release coincided with the hold at ff_hot: H stepped by -1.4 mV and
* VREF left the kick +0.21% off at ff_hot (against +0.04% now).
* XFB 8/2 (was 16/2): half of the sense side; the loop gain in phases A and C is that of the sum.
XFB BO SB FTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* XFX: nulling input, XFB's twin, so the correction range is the offset itself (H moves by about
* twice the phase-A offset in phase B) and the hold error at H reaches VREF one to one.
XFX BO H FTAIL VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Hold capacitor, MIM 2 pF (32 x 32 um): XSH's charge at T6 (about 1 fC) moves H by under 0.5 mV.
XCH H VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* XSH: H to VREF until T6 (HG = KICK2 and not T6). Minimum nfet for its charge onto H.
XSH H HG VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* XSZ: SB to VREP in phase B only (AZ). Minimum nfet: its channel charge is VREP's (0.1 mV).
XSZ SB AZ VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nfet loads 4/8: the systematic offset comes from the different drain voltages of the two sides
* (the diode FA near 0.74 V, the output at VREF, 0.44 to 0.60 V). 4/8 rather than the first cut's 1/8
* lowers FA towards VREF: the offset at tt fell from +2.1 to +1.0 mV, at ss_cold from +3.1 to +2.4 mV
* (startup bench, 16/2 pair). Long L for output resistance.
XFLA FA FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFLB BO FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Switches: 0.42/0.5, small for little charge into VREF at release, L = 0.5 for their off current.
* XSO gated by KICK2, XSS by SSG (KICK2 and not AZ): they open at the end of the hold, not at
* release. 0.42/4 switches cut no leakage that mattered (the main 2T's .op VREF moved by 0.06 mV at ss_cold) and injected -2.9 mV.
XSO BOM KICK2 VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSOB BO KICK2 BOM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSS SB SSG VREF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Off-switch bootstraps: weak pull-ups hold BOM and SB at VDD outside the hold, so XSO, XSS and XSZ
* sit at VGS = -VREF or -VREP; the shared gate KICK2 opens the nfets before the pfets conduct.
* BOM, not BO: pulled up, BO back-biased the buffer's pfets and ran its loads at 2.5 uA.
XOP BOM KICK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP SB KICK2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Output-current window: the buffer sources Ib - Ia = Itail - 2 Ia into VREF. Copies of Ia are
* held against 0.4 and 0.6 of the tail (2 and 3 pfet units against the tail's 5): DONE while 0.4 < Ia/Itail < 0.6,
* that is while the output current is within +-0.2 uA.
* FDET is high while Ia < 0.4 Itail (still charging); FDET2 is high while Ia < 0.6 Itail.
* The nfet copies are the loads' twins (4/8), so the ratios hold.
XFD1N FDET FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFD1P FDET KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFD2N FDET2 FA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFD2P FDET2 KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFI1 FDETB FDET VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFI2 FDETB FDET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- loop-current check: ISNS sinks half the loop current (nb_mirror, 0.5 uA nominal); one pfet
* unit of KP (about 0.2 uA) sources into it: ISNS falls once the loop carries about 40% of nominal.
XIS ISNS KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XII1 ISOK ISNS VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XII2 ISOK ISNS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- timers: pfet copies of KP charge nfet gate capacitors; emptied by ENIB in power-down, and held
* at VDD in run (two pfets in series, gated by KICK and ENIB), so that no timer node rests at an
* inverter's threshold (crowbar current) after release, and T1 and T2 stay high in run. The first cut
* emptied them by KICKB in run instead; then SET fell after release, the latch was a bare bistable
* with EN high, and the ff_hot .op in run solved at its metastable point (REL = RELB = 0.83 V).
* The hold pfets are minimum 0.42/0.5: they carry no DC current. The ENIB pfet in series keeps them
* off while EN is low, so that the ENIB nfets empty the timers in any EN-low pulse.
* T1: one pfet unit (about 0.2 uA) through a second in series (about 0.1 uA) into a 0.88 pF MIM
* capacitor: about 8 us to the inverter's threshold.
* T2: four units in series (about 0.05 uA) into a 2.45 pF MIM capacitor: about 45 us.
XT1I C1N KP T1S VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1J T1S KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1C C1N VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XT1H1 T1H ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1H2 C1N KICK T1H VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1R C1N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1A T1B C1N VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1B T1B C1N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT1D T1 T1B VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1E T1 T1B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2I C2N KP T2S1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2J T2S1 KP T2S2 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2K T2S2 KP T2S3 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2L T2S3 KP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2C C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XT2H1 T2H ENIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2H2 C2N KICK T2H VDDI sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2R C2N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2A T2B C2N VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2B T2B C2N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT2D T2 T2B VDDI VDDI sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2E T2 T2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* T3 (V-to-I settling; then the auto-zero chain T6, T7 below): starts at release (XT3G on when RELB
* falls); two long pfets 0.42/20 in series with their gates at VSS (about 0.2 uA at tt, 0.1 uA at
* ss_cold, 0.5 uA at ff_hot) charge a 0.88 pF MIM capacitor: about 5 us at tt, 9 us at ss_cold, 2 us at ff_hot, which the V-to-I loop needs to settle
* after the start current stops (VR settles in about 2 us at tt, startup bench). Not from KP, which
* dies with the bias at the end of the hold: then C3N needed a hold pfet gated by KICK2, T3 was a
* latch of its own in kick, and the follow bench's .op (with gmin stepping) found C3N high with the
* follower off (ss_cold). Here C3N is set by RELB alone: at VDD in run, at VSS in kick and power-down
* (XT3K, XT3R): one DC state in each mode. Its inverter is on VDD: T3B crosses mid-rail inside the
* hold (it ended the hold before the auto-zero), and on VDDI its crowbar current pulled VDDI down by
* 10 mV just before the switches opened.
XT3G T3G RELB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3J T3S VSS T3G VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3I C3N VSS T3S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3C C3N VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21
XT3R C3N ENIB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3K C3N RELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT3A T3B C3N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3N T3B C3N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- auto-zero sequence on VDD (after release, inside the hold) -----------------------------------
* T6 and T7 are T3's twins (two long pfets with gates at VSS into a MIM capacitor, 15 x 15 um, about
* half of T3's): T6 starts when T3 has run out (T3B low) and T7 when T6 has (T6B low). Each timer node
* is held at VSS by the previous timer's output until it starts, and rests at VDD in run: one DC
* state in each mode, and a chain reset from RELB (EN low resets the latch, RELB rises, C3N, C6N and
* C7N empty in turn). Not from KP, which dies with the bias at the end of the hold (see T3).
XT6G T6G T3B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT6J T6S VSS T6G VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6I C6N VSS T6S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6C C6N VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XT6K C6N T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6A T6B C6N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT6N T6B C6N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* T6 = NOT T6B; T6D: T6 through two long (L = 2) inverters, so XSH has opened before XSZ and XSS move.
XT6P T6 T6B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT6Q T6 T6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6E T6X T6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6F T6X T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6L T6D T6X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT6M T6D T6X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* T7: phase C, then the end of the hold (KICK2B = NAND(ENI, T7B)).
XT7G T7G T6B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT7J T7S VSS T7G VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT7I C7N VSS T7S VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT7C C7N VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15
XT7K C7N T6B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XT7A T7B C7N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT7N T7B C7N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HG = NOR(KICK2B, T6): XSH closed from EN until T6.
XHGN1 HGN_X KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHGN2 HG T6 HGN_X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHGN3 HG KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XHGN4 HG T6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* AZ = NOR(T3B, T6D): phase B, from T3 until T6D.
XAZN1 AZN_X T3B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZN2 AZ T6D AZN_X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZN3 AZ T3B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAZN4 AZ T6D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SSG = NOR(KICK2B, AZ): XSS closed in the hold outside phase B; AZ falls before SSG rises and
* rises before SSG falls, so XSS and XSZ never join VREF to VREP.
XSSN1 SSN_X KICK2B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSSN2 SSG AZ SSN_X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSSN3 SSG KICK2B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSSN4 SSG AZ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- release condition: SETB = NOT(ENI . T1 . ISOK . (FDETB . FDET2 + T2)), one complex gate; SET
* to the latch. ENI drops SET within a gate delay of EN falling, whatever the timers hold, so that a
* short EN-low pulse always leaves the latch reset in kick (RELB high) for the next rise.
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
