Garbled sense bench stand-in
* ==============================================================================
* sweep_garbled.sp  Sense bench stand-in with an unreadable delay
* ==============================================================================

.param vdd=1.2 split=0.1 cload=20f
vsupply supply 0 {vdd}
rload   supply 0 1k

.control
op
echo "delay_ps = 2.5e2x"
echo "delay_ps = 250.0"
echo "energy_fj = 70.0"
echo "energy_fj = 71.0"
.endc
