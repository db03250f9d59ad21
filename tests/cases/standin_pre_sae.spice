* standin_pre_sae.spice  Stand-in cell: 10 fF from PRE_N to SAE, 1 Mohm across the supply
.subckt sense_amp BL BLB PRE_N SAE SAE_N Q Q_N VDD VSS
cpin PRE_N SAE 10f
rsup VDD VSS 1meg
eq   Q   VSS SAE VSS 1
eqn  Q_N VSS SAE VSS 1
.ends sense_amp
