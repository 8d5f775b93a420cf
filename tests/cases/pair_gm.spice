gm of M12 by a finite step of its gate
* The test writes corner.spice and pair.spice beside this deck, and the .param line for vtail.
.include corner.spice
.include pair.spice
.include tail.spice

vtail tail 0 {vtail}
vinp inp 0 1.1
vinn inn 0 1.1
vfoldp foldp 0 0.5
vfoldn foldn 0 0.5
xpair tail inp inn foldp foldn ota_pair

.control
set num_threads=1
dc vinp 1.099 1.101 0.002
let step_current = i(vfoldp)[1] - i(vfoldp)[0]
let gm_step_us = -step_current / 0.002 * 1e6
echo "gm_step_us = $&gm_step_us"
.endc
.end
