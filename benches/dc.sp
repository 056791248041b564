* dc: settled output currents at the default code (8), from the power-down state
* 1. A transient from power-down (EN rises at 5 us) to 150 us, through the kick, with the outputs on
*    the next stage at 0.8 V. The latch must have released (rel high).
* 2. An .op in run (EN held high), with optran off so that a failed operating point fails, nodeset
*    from the end of that transient [L4]. The op's current must agree with the transient's within 2%.
* 3. The same .op with each output held at 0.5, 0.8 and 1.2 V by a bench source.
* Prints: rel, the output voltages held, the OTA output's margins to its range [O3], and the figures
* iout_a_ua, iout_b_ua (next stage, 0.8 V), iout_lo_ua, iout_hi_ua (both outputs, 0.5/0.8/1.2 V).
.include ../ip/narrowbias.spice
.include nb_harness.inc
.control
set num_threads=1
save v(XDUT.VREF) v(XDUT.XKICK.VREP) v(XDUT.VDDI) v(XDUT.VBP) v(XDUT.IIN) v(XDUT.ISNS) v(XDUT.REL)
+ v(XDUT.XKICK.RELB) v(XDUT.XKICK.KICK) v(XDUT.XKICK.KICKB) v(XDUT.XVI.VR) v(XDUT.XVI.OG)
+ v(XDUT.XVI.TAIL) v(XDUT.XVI.NA) v(XDUT.XMIR.VCAS) v(XDUT.XMIR.NI)
+ v(XDUT.XKICK.SB) v(XDUT.XKICK.BO) v(XDUT.XKICK.FTAIL) v(XDUT.XKICK.FA) v(TA) v(TB)
+ i(Vma) i(Vmb) v(vsup)
tran 0.1u 150u
let n = length(time) - 1
let rel_tran = v(XDUT.REL)[n]
let vsup = v(vsup)[n]
set vdd_s = $&vsup
let ia_tran = i(Vma)[n]
echo rel_tran = $&rel_tran
set rel_tran_s = $&rel_tran
set ia_tran = $&ia_tran
* nodesets for the .op in run, from the end of the transient
let x = v(XDUT.VREF)[n]
alterparam ns_vref = $&x
let x = v(XDUT.XKICK.VREP)[n]
alterparam ns_vrep = $&x
let x = v(XDUT.VDDI)[n]
alterparam ns_vddi = $&x
let x = v(XDUT.VBP)[n]
alterparam ns_vbp = $&x
let x = v(XDUT.IIN)[n]
alterparam ns_iin = $&x
let x = v(XDUT.ISNS)[n]
alterparam ns_isns = $&x
let x = v(XDUT.REL)[n]
alterparam ns_rel = $&x
let x = v(XDUT.XKICK.RELB)[n]
alterparam ns_relb = $&x
let x = v(XDUT.XKICK.KICK)[n]
alterparam ns_kick = $&x
let x = v(XDUT.XKICK.KICKB)[n]
alterparam ns_kickb = $&x
let x = v(XDUT.XVI.VR)[n]
alterparam ns_vr = $&x
let x = v(XDUT.XVI.OG)[n]
alterparam ns_og = $&x
let x = v(XDUT.XVI.TAIL)[n]
alterparam ns_tail = $&x
let x = v(XDUT.XVI.NA)[n]
alterparam ns_na = $&x
let x = v(XDUT.XMIR.VCAS)[n]
alterparam ns_vcas = $&x
let x = v(XDUT.XMIR.NI)[n]
alterparam ns_ni = $&x
let x = v(XDUT.XKICK.SB)[n]
alterparam ns_sb = $&x
let x = v(XDUT.XKICK.BO)[n]
alterparam ns_bo = $&x
let x = v(XDUT.XKICK.FTAIL)[n]
alterparam ns_ftail = $&x
let x = v(XDUT.XKICK.FA)[n]
alterparam ns_fa = $&x
let x = v(TA)[n]
alterparam ns_ta = $&x
let x = v(TB)[n]
alterparam ns_tb = $&x
alterparam en_dc = 1
reset
optran 1 1 1 0 0 0
op
let rel_op = v(XDUT.REL)
let ia = i(Vma)
let ib = i(Vmb)
let va = v(IOUTA)
let vb = v(IOUTB)
let og_lo = v(XDUT.XVI.OG)
let og_hi = v(XDUT.XVI.TAIL) - v(XDUT.XVI.OG)
let loopdev = 100*abs(ia - $ia_tran)/ia
echo rel_op = $&rel_op
echo v_iouta = $&va
echo v_ioutb = $&vb
echo ota_margin_lo_v = $&og_lo
echo ota_margin_hi_v = $&og_hi
echo loop_vs_tran_pct = $&loopdev
set rel_op_s = $&rel_op
set loopdev_s = $&loopdev
set va_s = $&va
set vb_s = $&vb
set ia_op = $&ia
set ib_op = $&ib
alterparam r_pair = 1e12
alterparam r_smu = 1
alterparam v_smu = 0.5
reset
op
set i05a = $&i(Vma)
set i05b = $&i(Vmb)
set v05 = $&v(IOUTA)
alterparam v_smu = 1.2
reset
op
let rel_tran = $rel_tran_s
let iall = 1e6*vector(6)
let iall[0] = 1e6*$ia_op
let iall[1] = 1e6*$ib_op
let iall[2] = 1e6*$i05a
let iall[3] = 1e6*$i05b
let iall[4] = 1e6*i(Vma)
let iall[5] = 1e6*i(Vmb)
let v12 = v(IOUTA)
let lo = vecmin(iall)
let hi = vecmax(iall)
let iaua = iall[0]
let ibua = iall[1]
echo v_smu_lo = $v05
echo v_smu_hi = $&v12
* The figures stand only on a good run: released in the transient and in the .op, the .op within 2%
* of the transient's current, the next stage holding the outputs within 20 mV of 0.8 V.
let ok = (rel_tran gt 0.9*$vdd_s) and ($rel_op_s gt 0.9*$vdd_s) and ($loopdev_s lt 2)
let ok = ok and (abs($va_s - 0.8) lt 0.02) and (abs($vb_s - 0.8) lt 0.02)
if ok
  echo iout_a_ua = $&iaua
  echo iout_b_ua = $&ibua
  echo iout_lo_ua = $&lo
  echo iout_hi_ua = $&hi
else
  echo bench check failed: no figures (see rel_tran, rel_op, loop_vs_tran_pct, v_iouta, v_ioutb)
end
.endc
.end
