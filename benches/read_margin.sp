Read margin bench of bitcell
* ==============================================================================
* read_margin.sp  Read butterfly of the bitcell, word line high
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The word line is high and both bitlines sit at VDD. Two DC sweeps from 0 V to
* VDD in 1 mV steps each force one internal node of the cell and read the
* other: the first forces Q and reads QB, the second forces QB and reads Q.
* The forcing source takes the output current of the half that drives the
* forced node, so the loop stays whole. The curves go to butterfly_q.txt and
* butterfly_qb.txt in the run folder, one row a step: the sweep and the node
* read.

.param vdd=1.2 step=1m

vdd     vdd    0 {vdd}
vss     vss    0 0
vwl     wl     0 {vdd}
vbl     bl     0 {vdd}
vblb    blb    0 {vdd}
vsweep  sweep  0 0
vk_step k_step 0 {step}

* ------------------------------------------------------------------------------
* Cell and forcing
* ------------------------------------------------------------------------------
* The sweep reaches each internal node through a resistor that is 1 mOhm while
* that node is forced and 1 TOhm otherwise. The resistors are altered between
* the sweeps rather than reparsed, so one mismatch sample serves both.

xdut bl blb wl vdd vss bitcell
rforce_q  sweep xdut.q  1m
rforce_qb sweep xdut.qb 1T

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------

.control
op
let top = v(vdd)
set top = "$&top"
let step = v(k_step)
set step = "$&step"
set wr_singlescale
set wr_vecnames

dc vsweep 0 $top $step
wrdata butterfly_q.txt v(xdut.qb)
let points = length(v(sweep))
echo "curve_points = $&points"

alter rforce_q = 1T
alter rforce_qb = 1m
dc vsweep 0 $top $step
wrdata butterfly_qb.txt v(xdut.q)
let points = length(v(sweep))
echo "curve_points = $&points"
.endc
