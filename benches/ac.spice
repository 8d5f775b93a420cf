* ac: differential gain, unity-gain frequency and phase margin of fdfc_ota at the servo's common mode
* The parameters vicm, vcmref_share, cload, fclk and cs come from bench_params.spice, which
* bowstrip netlist writes beside the netlist of each kit.

* SUPPLIES AND CONTROLS
* Both phases are low for the operating point and the gain at 1 Hz; ph2 is
* high for the unity-gain frequency and the phase margin, so that Cs sits
* across Cc as it does for half of each period.
.param ph2_on=0
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vph1 ph1 0 0
vph2 ph2 0 {ph2_on*vdd}
vcmref vcmref 0 {vcmref_share*vdd}

xdut vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb fdfc_ota

* LOADS
* The clocked load 1/(f Cs) of the switched capacitors, from each output to vcmref.
cloadp outp 0 {cload}
cloadn outn 0 {cload}
rclkp outp vcmref {1/(fclk*cs)}
rclkn outn vcmref {1/(fclk*cs)}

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
* 7,000 times less than the clocked load.
.option rshunt=1e12

.control
op
let cm_error_mv = 1000*((v(outp)+v(outn))/2-v(vcmref))
echo "cm_error_mv = $&cm_error_mv"
* bowstrip: operating-point prints

ac dec 20 1 1G
let adiff = db(v(outp)-v(outn))
meas ac gain_db find adiff at=1

alterparam ph2_on=1
reset
ac dec 20 1 1G
let adiff = db(v(outp)-v(outn))
let phase = 180/pi*cph(v(outp)-v(outn))
meas ac ugf when adiff=0 fall=1
meas ac phase_ugf find phase at=ugf
let ugf_mhz = ugf/1e6
let pm_deg = 180+phase_ugf
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
quit
.endc
.end
