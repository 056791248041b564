* vtoi: nb_vtoi alone with its loop closed at the corner's VREF: the OTA's offset VR - VREF and the copy IIN
* VBP comes from the mirror's 1/8 pfet diode biased near 0.25 uA by a bench resistor; IIN sinks into a
* 2/16 nfet diode, the size of the mirror's input. vr_err_mv only if IIN carries between 0.5 and 1.5 uA.
.include ../ip/nb_vtoi.spice
Vsup vsup 0 {vdd}
Rsup vsup VDDI 10
Vref vrefs 0 {vref}
Rref vrefs VREF 10k
XPB VBP VBP VDDI VDDI sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Rbias VBP 0 3.6Meg
XVI VDDI 0 VREF VBP IIN nb_vtoi
Vmi IIN NI 0
XMI NI NI 0 0 sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let err = 1000*(v(XVI.VR) - v(VREF))
let iin = 1e6*i(Vmi)
let og = v(XVI.OG)
echo iin_ua = $&iin
echo og_v = $&og
if (iin gt 0.5) and (iin lt 1.5)
  echo vr_err_mv = $&err
else
  echo bench check failed: no figure (IIN out of range)
end
.endc
.end
