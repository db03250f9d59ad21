* standin_sae_saen.spice  Stand-in cell: 10 fF from SAE and from SAE_N to VSS, 1 Mohm across the supply
.subckt sense_amp BL BLB PRE_N SAE SAE_N Q Q_N VDD VSS
csae  SAE   VSS 10f
csaen SAE_N VSS 10f
rsup  VDD VSS 1meg
eq    Q   VSS SAE VSS 1
eqn   Q_N VSS SAE VSS 1
.ends sense_amp
