* wake: output common-mode settling and supply current of fdfc_ota after power gating
* The block starts fully discharged with en low; en rises at 1 us with the
* clocks already running. The parameters vicm, vcmref_share, cload and fclk
* come from bench_params.spice, which bowstrip netlist writes beside the
* netlist of each kit. The measurement is the project's own (bowstrip
* measure-wake, the bench's post script), on the waveforms this deck writes.

* TIMING
* en rises at ten; the run lasts 12 clock periods after it. Clocks are
* non-overlapping with a gap of 0.5 us on each side of each phase.
.param ten=1u tedge=2n period={1/fclk} gap=0.5u
.param tstop={ten+12*period}
.param clock_start=0.25u

* SUPPLIES AND CONTROLS
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pulse(0 {vdd} {ten-tedge/2} {tedge} {tedge} 1 2)
vph1 ph1 0 pulse(0 {vdd} {clock_start} 10n 10n {period/2-2*gap} {period})
vph2 ph2 0 pulse(0 {vdd} {clock_start+period/2} 10n 10n {period/2-2*gap} {period})
vcmref vcmref 0 {vcmref_share*vdd}

xdut vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb fdfc_ota

* LOADS
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* ARMS
* Each input sits between an ideal source and the opposite output, through
* equal arms of 10 Mohm and 0.5 pF, so the closed-loop gain is -1 at every
* frequency. The sources step by the 1 V differential target at the en edge
* and hold their common mode at 2 vicm - vcmref, which puts the inputs at
* vicm. The arms' DC current, (vcmref - vicm)/10 Mohm, moves the common mode
* by about 0.3 mV through the sinks' gm.
.param target=1 rarm=10meg carm=0.5p
.param vsrc={2*vicm-vcmref_share*vdd}
vsp sp 0 pwl(0 {vsrc} {ten-tedge/2} {vsrc} {ten+tedge/2} {vsrc+target/2})
vsn sn 0 pwl(0 {vsrc} {ten-tedge/2} {vsrc} {ten+tedge/2} {vsrc-target/2})
rsp sp inp {rarm}
csp sp inp {carm}
rsn sn inn {rarm}
csn sn inn {carm}
rfp outn inp {rarm}
cfp outn inp {carm}
rfn outp inn {rarm}
cfn outp inn {carm}

* The void rules read period means to 1 mV, about 4 fC on the loads; the
* default charge tolerance of 10 fC let the SG13G2 means wander by 0.5 mV
* from period to period and once stopped the run, so it is set to 0.1 fC.
.options method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-16
* the block starts fully discharged: no initial operating point
.tran 5n {tstop} 0 20n uic

.control
run
set wr_singlescale
set wr_vecnames
* Steps of a few 0.1 fs late in a run print as repeated times at 10 digits
* (the SG13G2 leak case of tests/wake.test), so 15 are written.
option numdgt=15
wrdata wake.txt v(en) v(outp) v(outn) v(inp) v(inn) v(vcmref) v(cmfb) i(vdd) v(xdut.ready) v(xdut.tcap) v(xdut.vbias) v(xdut.vbp) v(xdut.vbn) v(xdut.vbpc) v(xdut.vbnc)
quit
.endc
.end
