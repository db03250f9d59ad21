* coupling_garbled.spice  Symmetric bitline coupling with one garbled value
.subckt sense_amp BL BLB PRE_N SAE SAE_N Q Q_N VDD VSS
X1 tail_n BLB BL VSS sg13_lv_nmos w=1.5u l=0.18u pre_layout=0
X15 BLB BL tail_n VSS sg13_lv_nmos w=1.5u l=0.18u pre_layout=0
X3 tail_n SAE VSS VSS sg13_lv_nmos w=0.38u l=0.13u pre_layout=0
X8 Q BLB VDD VDD sg13_lv_pmos w=1.05u l=0.13u pre_layout=0
X0 VDD BL Q_N VDD sg13_lv_pmos w=1.05u l=0.13u pre_layout=0
Cw0 BL BLB 9.525e-16
Cw1 BL tail_n 4.374e-16
Cw2 BLB tail_n 4.374e-16
Cw3 BL tail_p 1.9643e-16
Cw4 tail_p BLB 1.9643e-16
Cw5 BL SAE 3.666e-17
Cw6 BLB SAE 3.666e-17
Cw7 BL SAE_N 1.3093e-16
Cw8 SAE_N BLB 1.3093e-16
Cw9 BL PRE_N 7.05e-17
Cw10 BLB PRE_N 7.05e-17
Cw11 BL Q 2.88e-18
Cw12 BLB Q_N 2.88e-18
Cw13 BL Q_N 2.0,38e-16
Cw14 BLB Q 2.038e-16
Cw15 BL VDD 3.7324e-16
Cw16 BLB VDD 3.7324e-16
Cw17 BL VSS 5.5397e-16
Cw18 BLB VSS 5.5397e-16
Cw19 SAE VSS 9.383e-16
Cw20 Q Q_N 1.522e-17
.ends sense_amp
