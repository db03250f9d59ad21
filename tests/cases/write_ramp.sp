Write trip by a slow bitline ramp of bitcell
* ==============================================================================
* write_ramp.sp  Bitline falling slowly in a transient until the cell flips
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The word line is high. Cell x1 starts with Q high and sees BL fall, cell x0
* starts with QB high and sees BLB fall, while the other bitline stays at VDD.
* The falling bitline runs from VDD to 0 V in ramp, 1 mV/ns at 1.2 V, slow
* against the cell's own time constants. ramp_trip_mv is the falling
* bitline's voltage where the node that started high crosses its partner,
* printed for x1 and then for x0.

.param vdd=1.2 ramp=1.2u

vdd     vdd    0 {vdd}
vss     vss    0 0
vwl     wl     0 {vdd}
vfall   fall   0 pwl(0 {vdd} {ramp} 0)
vk_ramp k_ramp 0 {ramp}

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------

x1 fall vdd  wl vdd vss bitcell
x0 vdd  fall wl vdd vss bitcell

.nodeset v(x1.q)={vdd} v(x1.qb)=0 v(x0.q)=0 v(x0.qb)={vdd}

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------

.control
op
let ramp = v(k_ramp)
set ramp = "$&ramp"
tran 0.1n $ramp 0 1n
meas tran trip1 find v(fall) when v(x1.q)=v(x1.qb) cross=1
meas tran trip0 find v(fall) when v(x0.qb)=v(x0.q) cross=1
let trip1_mv = trip1 * 1000
let trip0_mv = trip0 * 1000
echo "ramp_trip_mv = $&trip1_mv"
echo "ramp_trip_mv = $&trip0_mv"
.endc
