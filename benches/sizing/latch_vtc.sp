Latch inverter transfer curves of sense_amp
* ==============================================================================
* latch_vtc.sp  DC transfer curves of the two latch halves
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* Half 1 is MN1 and MP1 (gate BLB, drain BL), half 2 is MN2 and MP2 (gate BL,
* drain BLB). The loop is opened and both gates are driven by one source, which
* is swept from 0 V to VDD in 1 mV steps. Sources and bodies sit at VDD and
* VSS, as while SAE is high. The curves go to vtc.txt in the run folder, one
* row per step: the sweep, v(sweep), v(bl) and v(blb).

.param vdd=1.2 step=1m
.param nmos1_w=1.5u nmos1_l=0.18u nmos1_ng=1 pmos1_w=0.7u pmos1_l=0.13u pmos1_ng=1
.param nmos2_w=1.5u nmos2_l=0.18u nmos2_ng=1 pmos2_w=0.7u pmos2_l=0.13u pmos2_ng=1

vdd    vdd   0 {vdd}
vss    vss   0 0
vsweep sweep 0 0
vk_step k_step 0 {step}

* ------------------------------------------------------------------------------
* Latch halves
* ------------------------------------------------------------------------------

xmn1 bl  sweep vss vss sg13_lv_nmos w={nmos1_w} l={nmos1_l} ng={nmos1_ng}
xmp1 bl  sweep vdd vdd sg13_lv_pmos w={pmos1_w} l={pmos1_l} ng={pmos1_ng}
xmn2 blb sweep vss vss sg13_lv_nmos w={nmos2_w} l={nmos2_l} ng={nmos2_ng}
xmp2 blb sweep vdd vdd sg13_lv_pmos w={pmos2_w} l={pmos2_l} ng={pmos2_ng}

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
op
let top = v(vdd)
set top = "$&top"
let step = v(k_step)
set step = "$&step"
dc vsweep 0 $top $step
set wr_singlescale
set wr_vecnames
wrdata vtc.txt v(sweep) v(bl) v(blb)
let points = length(v(sweep))
let last = v(sweep)[points - 1]
echo "vtc_points = $&points"
echo "vtc_top = $top"
echo "vtc_last = $&last"
.endc
