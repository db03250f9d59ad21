Precharge current of one bitline
* ==============================================================================
* precharge_iv.sp  Current of the precharge into one bitline
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Both bitlines are tied to one swept source with PCH_N low, so the equaliser
* carries nothing and each pull-up charges its own line. Half the current
* belongs to one line. The curve goes to precharge_iv.txt in the run folder,
* one row a step: the line voltage, then the current into one line.

.param vdd=1.2

vsupply vdd  0 {vdd}
vline   line 0 0
xdut    line line 0 vdd precharge

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
op
let top = v(vdd)
set top = "$&top"
dc vline 0 $top 1m
let current = i(vline) / 2
wrdata precharge_iv.txt current
let points = length(current)
echo "curve_points = $&points"
.endc
