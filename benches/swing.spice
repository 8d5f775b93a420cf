* swing: differential output swing of fdfc_ota, the range of forced differential output over which the gain at 1 Hz stays at or above 60 dB
* The parameters vicm, vcmref_share, cload, fclk and cs come from bench_params.spice, which
* bowstrip netlist writes beside the netlist of each kit. The deck writes one line a step
* to swing.txt, and bowstrip measure-swing reads it and prints swing_vpp.

* SUPPLIES AND CONTROLS
* Both phases are low, as for the gain of the ac bench.
.param vd=0
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vph1 ph1 0 0
vph2 ph2 0 0
vcmref vcmref 0 {vcmref_share*vdd}

xdut vdd vss inp inn outp outn vcmref en ph1 ph2 cmfb fdfc_ota

* LOADS
* The clocked load 1/(f Cs) of the switched capacitors, from each output to
* vcmref, as in use the ph2 switches place Cs on the outputs every period.
cloadp outp 0 {cload}
cloadn outn 0 {cload}
rclkp outp vcmref {1/(fclk*cs)}
rclkn outn vcmref {1/(fclk*cs)}

* DC LOOP
* As in the ac bench, each output feeds the opposite input through 1 GH at the
* input common mode vicm, and the stimulus enters through 1 F. A source of
* vd/2 in series with each inductor makes the loop hold outp - outn at vd
* while the inputs stay at vicm.
bfbp fbp 0 v={vicm}+0.5*(v(outn)-v(outp))
bfbn fbn 0 v={vicm}+0.5*(v(outp)-v(outn))
vforcep fbp fbpf {-0.5*vd}
vforcen fbn fbnf {0.5*vd}
lfbp fbpf inp 1G
lfbn fbnf inn 1G
vstim stim 0 dc 0 ac 1
estp stp 0 stim 0 0.5
estn stn 0 stim 0 -0.5
cstp stp inp 1
cstn stn inn 1

* COMMON-MODE SERVO
* The DC law of the switched-capacitor loop, as in the ac bench.
bservo servo 0 v=v(xdut.vbias)+0.5*(v(outp)+v(outn))-v(vcmref)
lservo servo cmfb 1G

* A DC path for the floating plates of Cs, as in the ac bench.
.option rshunt=1e12

* STEPS
* An .op and one .ac point at 1 Hz a step: first at zero, then outward in
* each direction in steps of 0.5 V of forced differential output until the
* gain falls below 60 dB or the forced value reaches the supply, and then
* three halvings of the last step, so that the two points that bracket
* 60 dB lie 62.5 mV apart. Each line of swing.txt holds the forced value,
* the differential output of the .op and the gain in dB; bowstrip
* measure-swing interpolates each edge in dB between its bracketing points.
.control
* Each analysis makes a new current plot, so the state of the search is
* kept in variables, not vectors.
op
let s0 = v(vdd)
set supply = "$&s0"
echo "supply $supply" > swing.txt
set good = 1
foreach side 0 1 -1
  set low = 0
  set high = -1
  set halvings = 0
  set going = $good
  while $going > 0
    if $side = 0
      let f0 = 0
    else
      if $high < 0
        let f0 = $low + 0.5
        if f0 > $supply
          let f0 = $supply
        end
      else
        let f0 = ($low + $high)/2
        let h0 = $halvings + 1
        set halvings = "$&h0"
      end
    end
    set size = "$&f0"
    let f0 = $side*f0
    set forced = "$&f0"
    let h0 = -0.5*f0
    alter vforcep dc = $&h0
    let h0 = 0.5*f0
    alter vforcen dc = $&h0
    op
    let d0 = v(outp)-v(outn)
    set vdiff = "$&d0"
    ac lin 1 1 1
    let g0 = real(db(v(outp)-v(outn)))
    set gain = "$&g0"
    echo "step $forced $vdiff $gain" >> swing.txt
    if $gain < 60
      set high = $size
      if $side = 0
        set good = 0
      end
    else
      set low = $size
    end
    if $side = 0
      set going = 0
    end
    if $halvings >= 3
      set going = 0
    end
    if $high < 0
      if $size >= $supply
        set going = 0
      end
    end
  end
end
quit
.endc
.end
