* cmfb_leak: a steady current into cmfb that holds the final common mode
* about 13 mV from VCMREF
* Test case of tests/wake.test, which splices these lines into
* benches/wake.spice ahead of its .options card. The loop holds cmfb where
* the sinks balance, so each ph2 takes Cs x error out of cmfb through each
* Cs; a steady 2 Cs x 13 mV x fclk into cmfb balances that with the common
* mode 13 mV below its own final value (case S2 of the design review). A
* first run with Cc/(Cc + Cs) in the current gave 8.9 mV, two thirds of 13.
.param ileak={2*cs*0.013*fclk}
ileak 0 cmfb {ileak}
