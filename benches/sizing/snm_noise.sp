Latch noise margin by series noise sources of sense_amp
* ==============================================================================
* snm_noise.sp  Series noise in the latch loop raised until it flips
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The latch halves of latch_vtc.sp in a closed loop, with one DC noise source
* in series with each gate. Half 1 sees BLB + sense x noise and half 2 sees
* BL - sense x noise, so that with sense = 1 the state BL high, BLB low is
* pushed towards flipping, and with sense = -1 the other state. The latch is
* set in that state by .nodeset, and the noise is swept up from 0 V to stop.
* The DC sweep starts each point from the last solution, so the latch holds
* its state until that state no longer exists. flip_mv is the noise at which
* BL - BLB changes sign; flipped = 0 is printed when it never does.

.param vdd=1.2 sense=1 stop=0.6 step=0.5m
.param nmos1_w=1.5u nmos1_l=0.18u nmos1_ng=1 pmos1_w=0.7u pmos1_l=0.13u pmos1_ng=1
.param nmos2_w=1.5u nmos2_l=0.18u nmos2_ng=1 pmos2_w=0.7u pmos2_l=0.13u pmos2_ng=1

vdd    vdd   0 {vdd}
vss    vss   0 0
vnoise noise 0 0
vk_stop k_stop 0 {stop}
vk_step k_step 0 {step}

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

e1 gate1 blb   noise 0 {sense}
e2 bl    gate2 noise 0 {sense}

xmn1 bl  gate1 vss vss sg13_lv_nmos w={nmos1_w} l={nmos1_l} ng={nmos1_ng}
xmp1 bl  gate1 vdd vdd sg13_lv_pmos w={pmos1_w} l={pmos1_l} ng={pmos1_ng}
xmn2 blb gate2 vss vss sg13_lv_nmos w={nmos2_w} l={nmos2_l} ng={nmos2_ng}
xmp2 blb gate2 vdd vdd sg13_lv_pmos w={pmos2_w} l={pmos2_l} ng={pmos2_ng}

.nodeset v(bl)={vdd*(1+sense)/2} v(blb)={vdd*(1-sense)/2}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* flip is set to -1 after the sweep, in the sweep's own plot, so that a
* measure that finds no crossing leaves -1 behind.

.control
op
let stop = v(k_stop)
set stop = "$&stop"
let step = v(k_step)
set step = "$&step"
dc vnoise 0 $stop $step
let gap = v(bl) - v(blb)
let first = gap[0]
echo "start_gap = $&first"
let flip = -1
meas dc flip when gap=0 cross=1
if flip > 0
  let flip_mv = flip * 1000
  echo "flip_mv = $&flip_mv"
else
  echo "flipped = 0"
end
.endc
