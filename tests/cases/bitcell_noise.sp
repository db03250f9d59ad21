Noise loop of bitcell_noisy
* ==============================================================================
* bitcell_noise.sp  Series noise in the bitcell loop raised until it flips
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* bitcell_noisy is the cell with the gates of each half on a port of its own:
* GQ for the half that Q drives (output QB) and GQB for the half that QB
* drives (output Q). GQ sees Q - sense x noise and GQB sees QB + sense x
* noise, so that with sense = 1 the state Q high is pushed towards flipping,
* and with sense = -1 the state Q low. Both bitlines sit at VDD and the word
* line at wl. The state is set by .nodeset, and the noise is swept up from
* 0 V to stop. flip_mv is the noise at which Q - QB changes sign; flipped = 0
* is printed when it never does.

.param vdd=1.2 wl=0 sense=1 stop=0.6 step=0.1m

vdd     vdd    0 {vdd}
vss     vss    0 0
vwl     wl     0 {wl}
vbl     bl     0 {vdd}
vblb    blb    0 {vdd}
vnoise  noise  0 0
vk_stop k_stop 0 {stop}
vk_step k_step 0 {step}

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

xdut bl blb wl vdd vss gq gqb bitcell_noisy
eq  xdut.q gq      noise 0 {sense}
eqb gqb    xdut.qb noise 0 {sense}

.nodeset v(xdut.q)={vdd*(1+sense)/2} v(xdut.qb)={vdd*(1-sense)/2}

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
let gap = v(xdut.q) - v(xdut.qb)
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
