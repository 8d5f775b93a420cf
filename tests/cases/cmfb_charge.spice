* cmfb_charge: a charge packet onto cmfb, 2 us after the en edge
* Test case of tests/wake.test, which splices these lines into
* benches/wake.spice ahead of its .options card and sets qscale. The packet
* is qscale x 10 mV x (Cc1 + Cc2), with Cc as sized (bench_params.spice),
* given as a current pulse of 10 ns (its ramps of 1 ns included). Through
* Cc it moves the output common mode by about qscale x 10 mV, and the
* refresh takes a third of that out each period.
.param tinj={ten+2u} twidth=10n
iinj 0 cmfb pulse(0 {qscale*0.01*2*cc/twidth} {tinj} 1n 1n {twidth-1n} 1)
