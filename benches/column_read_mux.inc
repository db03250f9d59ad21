* ==============================================================================
* column_read_mux.inc  Read mux of column_mux with its second column idle
* ==============================================================================
* Column 0 takes the bench's bitlines and SEL_N. Column 1 idles as the
* unselected column of a read does: its bitlines precharged, SEL_N1 high,
* both write selects low and both write lines high.

.subckt read_mux bl blb sel_n sbl sblb vdd
*       BL0 BLB0 BL1 BLB1 SEL_N0 SEL_N1 WSEL0 WSEL1 SBL SBLB WD  WDB VDD VSS
xcolumn bl  blb  vdd vdd  sel_n  vdd    0     0     sbl sblb vdd vdd vdd 0 column_mux
.ends read_mux
