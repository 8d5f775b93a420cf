first sizes of ota_pair and ota_sinks at the planned branch currents
* The corner file sets .lib, .temp and the supply parameter vdd.
.include corner.spice
.include ../designs/fdfc_ota/sky130/ota_pair.spice
.include ../designs/fdfc_ota/sky130/ota_sinks.spice

.param itail=13u ibranch=13u vfold=0.5 vicm=1.1

vsupply vdd 0 {vdd}
itail vdd tail {itail}
vinp inp 0 {vicm}
vinn inn 0 {vicm}
xpair tail inp inn foldp foldn ota_pair

* fold nodes held where the N cascodes will hold them
vfoldp foldp_hold 0 {vfold}
vfoldn foldn_hold 0 {vfold}
vsensep foldp foldp_hold 0
vsensen foldn foldn_hold 0
vreplica replica 0 {vfold}
vgate vbias 0 1.0
vcmfb cmfb vbias 0
xsinks 0 cmfb vbias foldp foldn replica ota_sinks

.control
set num_threads=1

* vbias that gives the replica a quarter of one sink current
dc vgate 0.6 1.6 0.001
let ireplica = -i(vreplica)
meas dc vbias_v find v(vbias) when ireplica=4.875e-6

set vbias_set = "$&vbias_v"
alter vgate = $vbias_set
op

let id12 = @m.xpair.xm12.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm12 = @m.xpair.xm12.msky130_fd_pr__pfet_g5v0d10v5[gm]
let vsg12 = v(tail) - v(inp)
let vdsat12 = @m.xpair.xm12.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let id20 = @m.xsinks.xm20.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm20 = @m.xsinks.xm20.msky130_fd_pr__nfet_g5v0d10v5[gm]
let vdsat20 = @m.xsinks.xm20.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let idr = @m.xsinks.xmr20.msky130_fd_pr__nfet_g5v0d10v5[id]

let id12_ua = abs(id12) * 1e6
let gm12_us = gm12 * 1e6
let gmid12 = gm12 / abs(id12)
let id20_ua = id20 * 1e6
let gm20_us = gm20 * 1e6
let gmid20 = gm20 / id20
let ratio = id20 / idr
echo "id12_ua = $&id12_ua"
echo "gm12_us = $&gm12_us"
echo "gmid12 = $&gmid12"
echo "vsg12 = $&vsg12"
echo "vdsat12 = $&vdsat12"
echo "vtail = $&v(tail)"
echo "vbias = $vbias_set"
echo "id20_ua = $&id20_ua"
echo "gm20_us = $&gm20_us"
echo "gmid20 = $&gmid20"
echo "vdsat20 = $&vdsat20"
echo "sink_ratio = $&ratio"
.endc
.end
