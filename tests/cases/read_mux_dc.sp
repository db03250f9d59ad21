Read-mux device at one bias
* ==============================================================================
* read_mux_dc.sp  One read-mux PMOS at fixed terminal voltages
* ==============================================================================

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The device is drawn as in the schematic column mux, from the sense node to
* the bitline with its body on VDD. The test sets the three voltages from a
* transient point of the column bench.

.param vdd=1.2 v_gate=0 v_sense=1.2 v_line=0

vsupply vdd   0 {vdd}
vgate   gate  0 {v_gate}
vsense  sense 0 {v_sense}
vline   line  0 {v_line}
xdevice sense gate line vdd sg13_lv_pmos w=1u l=0.13u ng=1

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------

.control
op
let device_ua = abs(i(vline)) * 1e6
echo "device_ua = $&device_ua"
.endc
