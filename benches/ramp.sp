* ramp: start-up from a 1 us supply ramp with EN high [design review, case 1 of the second review]
* VDD (10 Ohm source) ramps from 0 to vdd in 1 us from t = 0; EN (through 1 kOhm) and the TRIM pins
* (through 1 kOhm each) ramp with it, as logic on the same supply would drive them. The always-on
* replica starts from zero here; nb_kick's power-up aid pulls VREP above its settled value for about
* 10 us, and VREP (and VREF, copied from it by the kick) then falls to its settled value with the 2T's
* own time constant (milliseconds at tt, about 0.5 s at ss_cold, where the 2T carries picoamperes).
* The product must still end at its final current, never at zero.
* 1. A transient from the ramp, long enough for VREP and the output to settle (300 us, then 3 ms,
*    then 30 ms, then 300 ms, then 3 s, until the settling is decided; a coarse maximum step, a
*    two-thousandth of the run). The 3 s run is there for ss_cold, where the output enters the 1%
*    band about 2 s after the ramp (work runs of this deck, power-up aid in place).
* 2. The final current: an .op in run (VDD at vdd, EN held high), optran off, nodeset from the end of
*    the transient [L4].
* 3. t_settle_us: from the start of the ramp to the last time output A is outside +-1% of the .op's
*    final current. Decided when the current is inside the band at the end of the run and stays
*    inside for one more run length at the rate its distance to the final current changed over the
*    last fifth of the run; if it is still outside at the end of the
*    longest run, the run length is printed as t_settle_us (a lower bound, above the 100 us row).
* Prints: rel (latch state at the end of the transient and in the .op), the output voltages held,
* iout_final_ua (output A at the end of the transient), iout_op_ua (the .op's final current),
* ramp_final_vs_op_pct (the transient's end against the .op), and t_settle_us. No figure if the .op
* failed or left the latch in kick, or an output was not held within 20 mV of 0.8 V; t_settle_us only if
* the latch released in the transient and the current entered the band.
.include ../ip/narrowbias.spice
.include nb_harness.inc
.control
set num_threads=1
save v(EN) v(XDUT.VREF) v(XDUT.XKICK.VREP) v(XDUT.VDDI) v(XDUT.VBP) v(XDUT.IIN) v(XDUT.ISNS)
+ v(XDUT.REL) v(XDUT.XKICK.RELB) v(XDUT.XKICK.KICK) v(XDUT.XKICK.KICKB) v(XDUT.XVI.VR)
+ v(XDUT.XVI.OG) v(XDUT.XVI.TAIL) v(XDUT.XVI.NA) v(XDUT.XMIR.VCAS) v(XDUT.XMIR.NI)
+ v(XDUT.XKICK.SB) v(XDUT.XKICK.BO) v(XDUT.XKICK.FTAIL) v(XDUT.XKICK.FA) v(TA) v(TB)
+ i(Vma) i(Vmb) v(vsup)
* supply and trim levels of the deck as written (VDD at vdd, TRIM at their codes)
let x = @Vsup[dc]
set vdd_nom = $&x
let x = @Vtr0[dc]
set v0_s = $&x
let x = @Vtr1[dc]
set v1_s = $&x
let x = @Vtr2[dc]
set v2_s = $&x
let x = @Vtr3[dc]
set v3_s = $&x
set done = 0
set tries = 0
foreach trun 300e-6 3e-3 30e-3 300e-3 3
  if $done eq 0
    let tries = $tries + 1
    set tries = $&tries
    * ---- transient: VDD, EN and TRIM ramp together from 0 in 1 us ------------------------------
    alterparam en_dc = 0
    reset
    let tstop = $trun
    let tmax = $trun/2000
    set tstop_s = $&tstop
    set tmax_s = $&tmax
    alter @Vsup[pwl] = [ 0 0 1e-6 $vdd_nom ]
    alter @Ven[pwl] = [ 0 0 1e-6 $vdd_nom ]
    alter @Vtr0[pwl] = [ 0 0 1e-6 $v0_s ]
    alter @Vtr1[pwl] = [ 0 0 1e-6 $v1_s ]
    alter @Vtr2[pwl] = [ 0 0 1e-6 $v2_s ]
    alter @Vtr3[pwl] = [ 0 0 1e-6 $v3_s ]
    tran 10n $tstop_s 0 $tmax_s
    set tplot = $curplot
    let n = length(time) - 1
    let vsup = v(vsup)[n]
    set vdd_s = $&vsup
    let rel_tran = v(XDUT.REL)[n]
    set rel_tran_s = $&rel_tran
    let ia_end = i(Vma)[n]
    set ia_end_s = $&ia_end
    let ib_end = i(Vmb)[n]
    set ib_end_s = $&ib_end
    * ---- nodesets for the .op in run, from the end of the transient [L4] ----------------------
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
    * ---- the final current: .op in run ------------------------------------------------------
    alterparam en_dc = 1
    reset
    optran 1 1 1 0 0 0
    op
    * An .op that did not complete leaves no one-point plot: its vectors would be the transient's.
    let op_len = length(i(Vma))
    set op_len_s = $&op_len
    let rel_op = v(XDUT.REL)
    set rel_op_s = $&rel_op
    let ia_op = i(Vma)
    set ia_op_s = $&ia_op
    let ib_op = i(Vmb)
    set ib_op_s = $&ib_op
    let va = v(IOUTA)
    set va_s = $&va
    let vb = v(IOUTB)
    set vb_s = $&vb
    * ---- settling, in the transient's plot ----------------------------------------------------
    setplot $tplot
    let n = length(time) - 1
    let idx = vector(n + 1)
    * the start of the supply ramp
    let t0 = 0
    * output A: last sample outside the band, interpolated to the band edge
    let band = 0.01*abs($ia_op_s)
    let dev = i(Vma) - $ia_op_s
    let outa = (abs(dev) gt band) and (time ge t0)
    let ka = vecmax(outa*idx)
    let ina = (abs(dev) le band) and (time ge t0)
    let entered_a = vecmax(ina)
    let kk = ka
    if ka ge n
      let kk = n - 1
    end
    let edge_a = (dev[kk] gt 0)*band - (dev[kk] le 0)*band
    let ts_a = time[kk] + (edge_a - dev[kk])*(time[kk+1] - time[kk])/(dev[kk+1] - dev[kk]) - t0
    * decided: inside the band at the end, and still inside one run length later if the distance to
    * the final current went on growing as over the last fifth of the run
    let k8 = n
    let t8 = time[n] - 0.2*$trun
    let before8 = time lt t8
    let k8 = vecmax(before8*idx)
    let proj_a = abs(dev[n]) + 5*(abs(dev[n]) - abs(dev[k8]))
    let ok_a = (ka lt n) and (proj_a le band)
    * output B likewise
    let bandb = 0.01*abs($ib_op_s)
    let devb = i(Vmb) - $ib_op_s
    let outb = (abs(devb) gt bandb) and (time ge t0)
    let kb = vecmax(outb*idx)
    let inb = (abs(devb) le bandb) and (time ge t0)
    let entered_b = vecmax(inb)
    let kk = kb
    if kb ge n
      let kk = n - 1
    end
    let edge_b = (devb[kk] gt 0)*bandb - (devb[kk] le 0)*bandb
    let ts_b = time[kk] + (edge_b - devb[kk])*(time[kk+1] - time[kk])/(devb[kk+1] - devb[kk]) - t0
    let proj_b = abs(devb[n]) + 5*(abs(devb[n]) - abs(devb[k8]))
    let ok_b = (kb lt n) and (proj_b le bandb)
    let decided = ok_a
    if decided
      set done = 1
    end
  end
end
* ---- report -------------------------------------------------------------------------------------
let dev_pct = 100*($ia_end_s - $ia_op_s)/abs($ia_op_s)
let iend_ua = 1e6*$ia_end_s
let iop_ua = 1e6*$ia_op_s
let trun_us = 1e6*(time[n] - t0)
let tsa_us = 1e6*ts_a
echo rel_tran = $rel_tran_s
echo rel_op = $rel_op_s
echo v_iouta = $va_s
echo v_ioutb = $vb_s
echo iout_op_ua = $&iop_ua
echo run_us = $&trun_us
echo runs = $tries
let good = ($op_len_s eq 1) and ($rel_op_s gt 0.9*$vdd_s)
let good = good and (abs($va_s - 0.8) lt 0.02) and (abs($vb_s - 0.8) lt 0.02)
if good
  echo iout_final_ua = $&iend_ua
  echo ramp_final_vs_op_pct = $&dev_pct
  if ($rel_tran_s gt 0.9*$vdd_s) and (entered_a gt 0)
    if ok_a
      echo t_settle_us = $&tsa_us
    else
      echo output A outside the 1% band at the end of the run, or still moving away: t_settle_us is the run length (a lower bound)
      echo t_settle_us = $&trun_us
    end
  else
    echo bench check failed: no t_settle_us (the latch did not release in the transient, or output A never entered the band)
  end
else
  echo bench check failed: no figures (see rel_op, v_iouta, v_ioutb)
end
.endc
.end
