* noise: input-referred noise density of fdfc_ota at 100 kHz, both phases low, at the servo's common mode
* The parameters vicm, vcmref_share and cload come from bench_params.spice, which bowstrip
* netlist writes beside the netlist of each kit.

* SUPPLIES AND CONTROLS
* Both phases are low, so no switch is on: a fully-on nfet_g5v0d10v5 gets
* negative thermal noise from the SKY130 model.
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vph1 ph1 0 0
vph2 ph2 0 0
vcmref vcmref 0 {vcmref_share*vdd}

xdut vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb fdfc_ota

* LOADS
* No clocked load: with both phases low no switch moves charge.
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* DC LOOP
* Each output feeds the opposite input through 1 GH at the input common mode
* vicm; the stimulus enters through 1 F, so the loop is open above a few mHz.
bfbp fbp 0 v={vicm}+0.5*(v(outn)-v(outp))
bfbn fbn 0 v={vicm}+0.5*(v(outp)-v(outn))
lfbp fbp inp 1G
lfbn fbn inn 1G
vstim stim 0 dc 0 ac 1
estp stp 0 stim 0 0.5
estn stn 0 stim 0 -0.5
cstp stp inp 1
cstn stn inn 1

* COMMON-MODE SERVO
* The DC law of the switched-capacitor loop, V(cmfb) = V(vbias) + out_cm - V(vcmref),
* through 1 GH, so that every figure is taken at the common mode the real loop reaches.
bservo servo 0 v=v(xdut.vbias)+0.5*(v(outp)+v(outn))-v(vcmref)
lservo servo cmfb 1G

* With both phases low the plates of Cs float; 1e12 ohm from every node to
* ground gives them a DC path, without which the SG13G2 .op fails to converge
* and ends in the bias loop's zero-current state. It loads each output about
* 7,000 times less than the clocked load of the ac bench; its current noise
* is 1e-16 A/rtHz at 125 C.
.option rshunt=1e12

.control
unset sqrnoise
op
let cm_error_mv = 1000*((v(outp)+v(outn))/2-v(vcmref))
echo "cm_error_mv = $&cm_error_mv"
* bowstrip: operating-point prints

* The input is the differential stimulus, so inoise is referred to it.
noise v(outp,outn) vstim lin 1 100k 100k
let vn_nv = inoise_spectrum*1e9
echo "vn_nv = $&vn_nv"
quit
.endc
.end
