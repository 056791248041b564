* startup: start-up time from the enable edge to within 1% of the final current [O1, O2, L3]
* EN (through 1 kOhm, 10 ns edges) rises at 5 us, falls at 35 us, stays low 2 us and rises again at
* 37 us: a short EN-low pulse followed by a rise, which must restart the kick cleanly [L3].
* 1. A transient through both enables. The start-up time is measured from the last rising EN edge
*    (50% of vdd on the pin) to the last time the output current A is outside +-1% of the final
*    current; t_settle_b_us likewise for output B.
* 2. The final current: an .op in run (EN held high, en_dc = 1), with optran off so that a failed
*    operating point fails, nodeset from the end of the transient [L4].
* 3. The figure stands only if the settling is decided: the current is inside the band at the end
*    of the run and stays inside for one more run length at the rate its distance to the final
*    current changed over the last fifth of the run. If not, the run is
*    lengthened (300 us, then 1.5 ms, 4 ms, 40 ms, 400 ms and 3 s after the edge; the longer runs
*    serve `make nokick` and a design that misses, and cost nothing where 300 us decides). If the
*    current is still outside the band at the end of the longest run, the run length is printed as
*    t_settle_us (a lower bound, well above the 100 us row).
* Prints: rel (latch state at the end of the transient and in the .op), the output voltages held,
* the final current, loop_vs_tran_pct (.op against the transient's end), and then t_settle_us and
* t_settle_b_us. No figure if the latch did not release, the .op failed or left the latch in kick, an
* output was not held within 20 mV of 0.8 V, or the current never entered the band.
.include ../ip/narrowbias.spice
.include nb_harness.inc
.control
set num_threads=1
save v(EN) v(XDUT.VREF) v(XDUT.XKICK.VREP) v(XDUT.VDDI) v(XDUT.VBP) v(XDUT.IIN) v(XDUT.ISNS)
+ v(XDUT.REL) v(XDUT.XKICK.RELB) v(XDUT.XKICK.KICK) v(XDUT.XKICK.KICKB) v(XDUT.XVI.VR)
+ v(XDUT.XVI.OG) v(XDUT.XVI.TAIL) v(XDUT.XVI.NA) v(XDUT.XMIR.VCAS) v(XDUT.XMIR.NI)
+ v(XDUT.XKICK.SB) v(XDUT.XKICK.BO) v(XDUT.XKICK.FTAIL) v(XDUT.XKICK.FA) v(TA) v(TB)
+ i(Vma) i(Vmb) v(vsup)
set ton2_s = 37e-6
set done = 0
set tries = 0
foreach trun 300e-6 1.5e-3 4e-3 40e-3 400e-3 3
  if $done eq 0
    let tries = $tries + 1
    set tries = $&tries
    * ---- transient: first enable, short low pulse, second enable ---------------------------
    alterparam en_dc = 0
    alterparam t_on = 5u
    alterparam t_off = 35u
    alterparam t_on2 = 37u
    reset
    let tstop = $ton2_s + $trun
    let tmax = $trun/1000
    set tstop_s = $&tstop
    set tmax_s = $&tmax
    tran 0.1u $tstop_s 0 $tmax_s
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
    * the last rising EN edge at 50% of vdd on the pin
    let enlo = v(EN) lt 0.5*$vdd_s
    let ke = vecmax(enlo*idx)
    let t0 = time[ke] + (0.5*$vdd_s - v(EN)[ke])*(time[ke+1] - time[ke])/(v(EN)[ke+1] - v(EN)[ke])
    set t0_s = $&t0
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
    * (a flat step, as when the output sits at zero, is taken at its start: no division by zero)
    let dd = dev[kk+1] - dev[kk]
    let ts_a = time[kk] - t0
    if dd ne 0
      let ts_a = time[kk] + (edge_a - dev[kk])*(time[kk+1] - time[kk])/dd - t0
    end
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
    let dd = devb[kk+1] - devb[kk]
    let ts_b = time[kk] - t0
    if dd ne 0
      let ts_b = time[kk] + (edge_b - devb[kk])*(time[kk+1] - time[kk])/dd - t0
    end
    let proj_b = abs(devb[n]) + 5*(abs(devb[n]) - abs(devb[k8]))
    let ok_b = (kb lt n) and (proj_b le bandb)
    let decided = ok_a and ok_b
    if decided
      set done = 1
    end
  end
end
* ---- report -------------------------------------------------------------------------------------
let loopdev = 100*abs($ia_end_s - $ia_op_s)/abs($ia_op_s)
let iop_ua = 1e6*$ia_op_s
let iopb_ua = 1e6*$ib_op_s
let trun_us = 1e6*(time[n] - t0)
let tsa_us = 1e6*ts_a
let tsb_us = 1e6*ts_b
let ten_us = 1e6*t0
echo rel_tran = $rel_tran_s
echo rel_op = $rel_op_s
echo v_iouta = $va_s
echo v_ioutb = $vb_s
echo iout_final_ua = $&iop_ua
echo iout_final_b_ua = $&iopb_ua
echo loop_vs_tran_pct = $&loopdev
echo t_en_edge_us = $&ten_us
echo run_after_edge_us = $&trun_us
echo runs = $tries
let good = ($op_len_s eq 1) and ($rel_tran_s gt 0.9*$vdd_s) and ($rel_op_s gt 0.9*$vdd_s)
let good = good and (abs($va_s - 0.8) lt 0.02) and (abs($vb_s - 0.8) lt 0.02)
let good = good and (entered_a gt 0) and (entered_b gt 0)
if good
  if ok_a
    echo t_settle_us = $&tsa_us
  else
    echo output A outside the 1% band at the end of the run, or still moving away: t_settle_us is the run length (a lower bound)
    echo t_settle_us = $&trun_us
  end
  if ok_b
    echo t_settle_b_us = $&tsb_us
  else
    echo output B outside the 1% band at the end of the run, or still moving away: t_settle_b_us is the run length (a lower bound)
    echo t_settle_b_us = $&trun_us
  end
else
  echo bench check failed: no figures (see rel_tran, rel_op, v_iouta, v_ioutb, and whether the current entered the band)
end
.endc
.end
