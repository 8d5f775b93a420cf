* startup_op: operating point of fdfc_ota with en high, from the bias loop's zero state
* Test deck of tests/wake.test. The initial guess holds the bias lines at
* zero current (vbp and vbpc at VDD, vbn, vbnc and vbias at ground); a
* loop that can rest there ends there. The common-mode servo of the ac
* bench gives cmfb its DC path; both phases are low.
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vph1 ph1 0 0
vph2 ph2 0 0
vcmref vcmref 0 {vcmref_share*vdd}
xdut vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb fdfc_ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}
bfbp fbp 0 v={vicm}+0.5*(v(outn)-v(outp))
bfbn fbn 0 v={vicm}+0.5*(v(outp)-v(outn))
lfbp fbp inp 1G
lfbn fbn inn 1G
bservo servo 0 v=v(xdut.vbias)+0.5*(v(outp)+v(outn))-v(vcmref)
lservo servo cmfb 1G
.option rshunt=1e12
.nodeset v(xdut.vbp)={vdd} v(xdut.vbpc)={vdd} v(xdut.vbn)=0 v(xdut.vbnc)=0 v(xdut.vbias)=0
.control
op
let idd_ua = -1e6*i(vdd)
echo "idd_ua = $&idd_ua"
echo "vbp_v = $&v(xdut.vbp)"
* bowstrip: operating-point prints
quit
.endc
.end
