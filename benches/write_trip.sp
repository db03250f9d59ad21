Write trip bench of bitcell
* ==============================================================================
* write_trip.sp  Bitline voltage that flips the bitcell in a DC sweep
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The word line and both bitlines start at VDD. The first sweep starts with Q
* high and lowers BL, the second starts with QB high and lowers BLB, each from
* VDD to 0 V in 1 mV steps. The DC sweep starts each point from the last
* solution, so the cell keeps its state until that state no longer exists.
* The curves go to write_q.txt and write_qb.txt in the run folder, one row a
* step: the sweep, then the node that starts high and its partner.

.param vdd=1.2 step=1m held=1

vdd     vdd    0 {vdd}
vss     vss    0 0
vwl     wl     0 {vdd}
vbl     bl     0 {vdd}
vblb    blb    0 {vdd}
vk_step k_step 0 {step}

* ------------------------------------------------------------------------------
* Cell
* ------------------------------------------------------------------------------
* held selects the stored value that .nodeset gives the operating point at
* the start of each sweep. alterparam and reset keep the mismatch sample.

xdut bl blb wl vdd vss bitcell
.nodeset v(xdut.q)={held*vdd} v(xdut.qb)={(1-held)*vdd}

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
op
let top = v(vdd)
set top = "$&top"
let step = -v(k_step)
set step = "$&step"
set wr_singlescale
set wr_vecnames

dc vbl $top 0 $step
wrdata write_q.txt v(xdut.q) v(xdut.qb)
let points = length(v(xdut.q))
echo "curve_points = $&points"

alterparam held=0
reset
dc vblb $top 0 $step
wrdata write_qb.txt v(xdut.qb) v(xdut.q)
let points = length(v(xdut.q))
echo "curve_points = $&points"
.endc
