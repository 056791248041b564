* iq: quiescent supply current in run, outputs excluded, taken from a transient
* EN rises at 5 us (1 kOhm, 10 ns edge); the run goes to 150 us, through the kick and its release.
* The outputs' current comes from the next stage's own supply (VDDL of the harness), so the current
* drawn from VDD (through its 10 Ohm) is the block's alone: its mean over 130..150 us is iq_ua.
* Prints the latch state rel and the output voltages held; iq_ua only if the latch has released and the
* outputs sit within 20 mV of 0.8 V.
.include ../ip/narrowbias.spice
.include nb_harness.inc
.control
set num_threads=1
save v(XDUT.REL) v(IOUTA) v(IOUTB) v(vsup) i(Vsup) i(Vma) i(Vmb)
tran 0.1u 150u
meas tran isup avg i(Vsup) from=130u to=150u
meas tran vs find v(vsup) at=150u
meas tran rel find v(XDUT.REL) at=150u
meas tran va find v(IOUTA) at=150u
meas tran vb find v(IOUTB) at=150u
meas tran ia find i(Vma) at=150u
let iq = -1e6*isup
let iaua = 1e6*ia
echo rel = $&rel
echo v_iouta = $&va
echo v_ioutb = $&vb
echo iout_a_ua_end = $&iaua
let ok = (rel gt 0.9*vs) and (abs(va - 0.8) lt 0.02) and (abs(vb - 0.8) lt 0.02)
if ok
  echo iq_ua = $&iq
else
  echo bench check failed: no figure (see rel, v_iouta, v_ioutb)
end
.endc
.end
