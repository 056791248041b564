* NarrowBias bench harness: the device under test with its bench surroundings, shared by the decks.
* What the bench supplies (architecture, Loads [L5]):
*   - VDD from a source with 10 Ohm series resistance;
*   - EN through 1 kOhm with 10 ns edges: low until t_on, high until t_off, low until t_on2, high after
*     (t_off and t_on2 beyond the run give a single rise); en_dc lifts EN high for the .op in run;
*   - TRIM3..TRIM0 = code bits b3..b0 through 1 kOhm each;
*   - each output loaded by the next stage: an nfet_01v8 pair with its body on its common source
*     (isolated p-well) and res_high_po loads on a separate supply VDDL (so that I(VDD) excludes the
*     outputs), its gates driven through 10 kOhm from a bench source that holds its tail at 0.8 V;
*     or, for the compliance points, held at v_smu by a bench source (r_pair = 1e12, r_smu = 1).
* Bench parameters and their defaults:
.param t_on=5u t_off=1 t_on2=2 en_dc=0
.param b0=0 b1=0 b2=0 b3=1
.param r_pair=1 r_smu=1e12 v_smu=0.8
Vsup vsup 0 {vdd}
Rsup vsup VDD 10
Ven enp 0 pwl(0 0 {t_on} 0 {t_on+10n} {vdd} {t_off} {vdd} {t_off+10n} 0 {t_on2} 0 {t_on2+10n} {vdd})
Vend en2 enp {en_dc*vdd}
Ren en2 EN 1k
Vtr0 tr0 0 {b0*vdd}
Rtr0 tr0 TRIM0 1k
Vtr1 tr1 0 {b1*vdd}
Rtr1 tr1 TRIM1 1k
Vtr2 tr2 0 {b2*vdd}
Rtr2 tr2 TRIM2 1k
Vtr3 tr3 0 {b3*vdd}
Rtr3 tr3 TRIM3 1k
XDUT VDD 0 EN TRIM0 TRIM1 TRIM2 TRIM3 IOUTA IOUTB narrowbias
* Output ammeters: i(Vma), i(Vmb) are the currents sunk by IOUTA, IOUTB.
Vma OA IOUTA 0
Vmb OB IOUTB 0
* Next stage of output A (and likewise B).
Vddl vddl 0 1.8
Rpa OA TA {r_pair}
XPA1 DA1 GA TA TA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 DA2 GA TA TA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLA1 vddl DA1 0 sky130_fd_pr__res_high_po w=0.35 l=100
XLA2 vddl DA2 0 sky130_fd_pr__res_high_po w=0.35 l=100
Bga gsa 0 V = max(0, min(2.5, 1.3 + 50*(0.8 - v(TA))))
Rga gsa GA 10k
Rpb OB TB {r_pair}
XPB1 DB1 GB TB TB sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB2 DB2 GB TB TB sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLB1 vddl DB1 0 sky130_fd_pr__res_high_po w=0.35 l=100
XLB2 vddl DB2 0 sky130_fd_pr__res_high_po w=0.35 l=100
Bgb gsb 0 V = max(0, min(2.5, 1.3 + 50*(0.8 - v(TB))))
Rgb gsb GB 10k
* Compliance source (source-measure unit) for 0.5 and 1.2 V.
Vsmu smu 0 {v_smu}
Rsma smu OA {r_smu}
Rsmb smu OB {r_smu}
* Nodesets for the .op in run, filled from a settled transient (alterparam ns_...): the loop and kick
* nodes.
.param ns_vref=0 ns_vrep=0.5 ns_vddi=0 ns_vbp=0 ns_iin=0 ns_isns=0 ns_rel=0 ns_relb=1.8 ns_kick=0
.param ns_vr=0 ns_og=0 ns_tail=0 ns_na=0 ns_vcas=0 ns_ni=0 ns_sb=0 ns_bo=0 ns_ftail=0 ns_fa=0
.param ns_ta=0.8 ns_tb=0.8
.nodeset v(XDUT.VREF)={ns_vref} v(XDUT.VREP)={ns_vrep} v(XDUT.VDDI)={ns_vddi} v(XDUT.VBP)={ns_vbp}
.nodeset v(XDUT.IIN)={ns_iin} v(XDUT.ISNS)={ns_isns} v(XDUT.REL)={ns_rel} v(XDUT.XKICK.RELB)={ns_relb}
.nodeset v(XDUT.XKICK.KICK)={ns_kick} v(XDUT.XVI.VR)={ns_vr}
.nodeset v(XDUT.XVI.OG)={ns_og} v(XDUT.XVI.TAIL)={ns_tail} v(XDUT.XVI.NA)={ns_na} v(XDUT.XMIR.VCAS)={ns_vcas}
.nodeset v(XDUT.XMIR.NI)={ns_ni} v(XDUT.XKICK.SB)={ns_sb}
.nodeset v(XDUT.XKICK.BO)={ns_bo} v(XDUT.XKICK.FTAIL)={ns_ftail} v(XDUT.XKICK.FA)={ns_fa}
.nodeset v(TA)={ns_ta} v(TB)={ns_tb}
