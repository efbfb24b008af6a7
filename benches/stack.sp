ember-bridge current from the INN feedback stack into VREF with OUT from rail to rail
vdd vdd 0 {vdd}

* the INN stack alone, against a VREF source of its own, with its well at the far end on OUT
vstkref stkref 0 {vdd/2}
vstkin stkin 0 {vdd/2}
vstkout stkout 0 {vdd/2}
xstk stkin stkout stkref stkout 0 ember_fb_stack

* the network that holds the stack, every port on a source and the ties released; the stack's
* subcircuit comes with it, and a sweep of this small deck takes a fraction of one of the whole
* front end
vmid mid 0 {vdd/2}
xbias vdd 0 pbias nbias ember_bias
xfb mid mid mid mid mid mid vdd pbias 0 0 vdd ember_fb

.control
op
let supply = v(vdd)
set supply = "$&supply"
let sweep_step = v(vdd)/10
set sweep_step = "$&sweep_step"

* OUT from rail to rail in tenths of the supply
dc vstkout 0 $supply $sweep_step
let stack_vref = abs(i(vstkref))
let stack_vref_pa = 1e12*vecmax(stack_vref)
echo "stack_vref_pa = $&stack_vref_pa"
.endc
.end
