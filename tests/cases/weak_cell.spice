* weak_cell.spice  Stand-in cell that decides only for splits beyond 50 mV
.subckt sense_amp BL BLB PRE_N SAE SAE_N Q Q_N VDD VSS
cbl  BL  VSS 10f
cblb BLB VSS 10f
bq   Q   VSS v = v(VDD, VSS) * 0.5 * (1 + tanh((v(SAE, VSS) - 0.6) * 50)) * 0.5 * (1 + tanh((v(BL, BLB) - 0.05) * 500))
bqn  Q_N VSS v = v(VDD, VSS) * 0.5 * (1 + tanh((v(SAE, VSS) - 0.6) * 50)) * 0.5 * (1 + tanh((v(BLB, BL) - 0.05) * 500))
.ends sense_amp
