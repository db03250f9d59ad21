Read-mux probe of sense_amp
* ==============================================================================
* mux_probe.sp  Sense-node split left by the read mux as SAE starts
* ==============================================================================
* The read path is the offset bench's with no split on the bitlines, so the
* sense nodes differ only by what each read-mux device leaves on its node as
* SEL_N rises.

.param vdd=1.2 cload=20f
.include ../../benches/readpath.inc
.include ../../benches/standin_mux.inc
x1 readpath

.control
op
let at = v(k_sae)
set at = "$&at"
let stop = v(k_sae) + 20e-12
set stop = "$&stop"
tran 1p $stop
let split = v(x1.bl) - v(x1.blb)
meas tran node find split at=$at
let node_mv = node * 1000
echo "node_mv = $&node_mv"
.endc
