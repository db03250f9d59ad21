Charge check of the column pair
* ==============================================================================
* column_charge.sp  Bitline and sense-node capacitance of the column pair
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The column pair of the column bench is held with its precharge off, PRE_N
* high, SEL_N0 low and every word line low, so that BL0 and SBL form one node
* as in a read of column 0, while SEL_N1 is high and BL1 stands alone. A known
* current drawn from BL0 and from BL1 gives the capacitance of each node from
* its slope.

.param vdd=1.2 cload=20f drawn=10u
.include ../../benches/column.inc

vpch_in   pch_in   0 0
vpre_in   pre_in   0 0
vsae_in   sae_in   0 {vdd}
vsaen_in  saen_in  0 0
vsel0_in  sel0_in  0 {vdd}
vsel1_in  sel1_in  0 0
vwsel0_in wsel0_in 0 {vdd}
vwsel1_in wsel1_in 0 {vdd}
vwe_in    we_in    0 {vdd}
vdin_in   din_in   0 {vdd}
vadr0 address0 0 0
vadr1 address1 0 0
vadr2 address2 0 0
vadr3 address3 0 0
vadr4 address4 0 0
vadr5 address5 0 0
vadr6 address6 0 0
vadr7 address7 0 0

idrawn0 bl0 0 pwl(0 0 50p 0 60p {drawn})
idrawn1 bl1 0 pwl(0 0 50p 0 60p {drawn})

.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(sbl)={vdd} v(sblb)={vdd}
.ic v(xc0r0.q)=0 v(xc0r0.qb)={vdd} v(xc1r0.q)=0 v(xc1r0.qb)={vdd}
.ic v(xc0r1.q)=0 v(xc0r1.qb)={vdd} v(xc1r1.q)=0 v(xc1r1.qb)={vdd}
.ic v(xc0r2.q)=0 v(xc0r2.qb)={vdd} v(xc1r2.q)=0 v(xc1r2.qb)={vdd}
.ic v(xc0r3.q)=0 v(xc0r3.qb)={vdd} v(xc1r3.q)=0 v(xc1r3.qb)={vdd}
.ic v(xc0r4.q)=0 v(xc0r4.qb)={vdd} v(xc1r4.q)=0 v(xc1r4.qb)={vdd}
.ic v(xc0r5.q)=0 v(xc0r5.qb)={vdd} v(xc1r5.q)=0 v(xc1r5.qb)={vdd}
.ic v(xc0r6.q)=0 v(xc0r6.qb)={vdd} v(xc1r6.q)=0 v(xc1r6.qb)={vdd}
.ic v(xc0r7.q)=0 v(xc0r7.qb)={vdd} v(xc1r7.q)=0 v(xc1r7.qb)={vdd}

vk_vdd    k_vdd    0 {vdd}
vk_drawn  k_drawn  0 {drawn}

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Each slope is read between 50 mV and 250 mV below VDD.

.control
tran 1p 1n
let supply = v(k_vdd)[0]
let drawn = v(k_drawn)[0]
let upper = supply - 0.05
let lower = supply - 0.25
meas tran node_upper when v(sbl)=$&upper fall=1
meas tran node_lower when v(sbl)=$&lower fall=1
let node_ff = drawn * (node_lower - node_upper) / 0.2 * 1e15
meas tran line_upper when v(bl1)=$&upper fall=1
meas tran line_lower when v(bl1)=$&lower fall=1
let line_ff = drawn * (line_lower - line_upper) / 0.2 * 1e15
echo "node_ff = $&node_ff"
echo "line_ff = $&line_ff"
.endc
