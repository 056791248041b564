* pd: power-down supply current, taken from a transient
* EN rises at 5 us and falls at 100 us (1 kOhm, 10 ns edges): a run, then power-down, as a duty cycle
* goes. In power-down the header cuts VDDI and only the always-on replica, the latch and the gate
* leakage stay on VDD. ipd_na is the mean current from VDD over 180..200 us.
* Prints the latch state rel (reset low by EN low), VDDI, the output currents in power-down and ipd_na;
* ipd_na only if the latch was released in run and reset in power-down.
.include ../ip/narrowbias.spice
.include nb_harness.inc
.param t_off=100u
.control
set num_threads=1
save v(XDUT.REL) v(XDUT.VDDI) v(vsup) i(Vsup) i(Vma) i(Vmb)
tran 0.1u 200u
meas tran isup avg i(Vsup) from=180u to=200u
meas tran vs find v(vsup) at=200u
meas tran rel_run find v(XDUT.REL) at=99u
meas tran rel_pd find v(XDUT.REL) at=200u
meas tran vddi find v(XDUT.VDDI) at=200u
meas tran ia find i(Vma) at=200u
meas tran ib find i(Vmb) at=200u
let ipd = -1e9*isup
let ia_na = 1e9*ia
let ib_na = 1e9*ib
echo rel_run = $&rel_run
echo rel_pd = $&rel_pd
echo vddi_pd = $&vddi
echo iout_a_pd_na = $&ia_na
echo iout_b_pd_na = $&ib_na
let ok = (rel_run gt 0.9*vs) and (rel_pd lt 0.1*vs)
if ok
  echo ipd_na = $&ipd
else
  echo bench check failed: no figure (see rel_run, rel_pd)
end
.endc
.end
