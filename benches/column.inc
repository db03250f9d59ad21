* ==============================================================================
* column.inc  Column pair of the cells with its pin drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Bench inverter
* ------------------------------------------------------------------------------
* The sizes are those of the sense bench's drive, so that each control pin
* sees the same edge as there.

.subckt drive in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends drive

vsupply vdd 0 {vdd}

* ------------------------------------------------------------------------------
* Control pins, each from its input through one bench inverter
* ------------------------------------------------------------------------------

xdrv_pch   pch_in   pch_n  vdd 0 drive
xdrv_pre   pre_in   pre_n  vdd 0 drive
xdrv_sae   sae_in   sae    vdd 0 drive
xdrv_saen  saen_in  sae_n  vdd 0 drive
xdrv_sel0  sel0_in  sel_n0 vdd 0 drive
xdrv_sel1  sel1_in  sel_n1 vdd 0 drive
xdrv_wsel0 wsel0_in wsel0  vdd 0 drive
xdrv_wsel1 wsel1_in wsel1  vdd 0 drive
xdrv_we    we_in    we     vdd 0 drive
xdrv_din   din_in   din    vdd 0 drive

* ------------------------------------------------------------------------------
* Word lines, each from its address through a buffer of two inverters
* ------------------------------------------------------------------------------

xadr0 address0 wl_n0 vdd 0 drive
xadr1 address1 wl_n1 vdd 0 drive
xadr2 address2 wl_n2 vdd 0 drive
xadr3 address3 wl_n3 vdd 0 drive
xadr4 address4 wl_n4 vdd 0 drive
xadr5 address5 wl_n5 vdd 0 drive
xadr6 address6 wl_n6 vdd 0 drive
xadr7 address7 wl_n7 vdd 0 drive
xwl0  wl_n0    wl0   vdd 0 drive
xwl1  wl_n1    wl1   vdd 0 drive
xwl2  wl_n2    wl2   vdd 0 drive
xwl3  wl_n3    wl3   vdd 0 drive
xwl4  wl_n4    wl4   vdd 0 drive
xwl5  wl_n5    wl5   vdd 0 drive
xwl6  wl_n6    wl6   vdd 0 drive
xwl7  wl_n7    wl7   vdd 0 drive

* ------------------------------------------------------------------------------
* Bitcells, rows 0 to 7 of column 0 (BL0, BLB0) and column 1 (BL1, BLB1)
* ------------------------------------------------------------------------------

xc0r0 bl0 blb0 wl0 vdd 0 bitcell
xc0r1 bl0 blb0 wl1 vdd 0 bitcell
xc0r2 bl0 blb0 wl2 vdd 0 bitcell
xc0r3 bl0 blb0 wl3 vdd 0 bitcell
xc0r4 bl0 blb0 wl4 vdd 0 bitcell
xc0r5 bl0 blb0 wl5 vdd 0 bitcell
xc0r6 bl0 blb0 wl6 vdd 0 bitcell
xc0r7 bl0 blb0 wl7 vdd 0 bitcell
xc1r0 bl1 blb1 wl0 vdd 0 bitcell
xc1r1 bl1 blb1 wl1 vdd 0 bitcell
xc1r2 bl1 blb1 wl2 vdd 0 bitcell
xc1r3 bl1 blb1 wl3 vdd 0 bitcell
xc1r4 bl1 blb1 wl4 vdd 0 bitcell
xc1r5 bl1 blb1 wl5 vdd 0 bitcell
xc1r6 bl1 blb1 wl6 vdd 0 bitcell
xc1r7 bl1 blb1 wl7 vdd 0 bitcell

* ------------------------------------------------------------------------------
* Periphery of the pair
* ------------------------------------------------------------------------------
* Each 0 V source carries the sum of the two read-mux devices on its sense
* node (MPR0 and MPR1 on SBL, MPRB0 and MPRB1 on SBLB).

xpch0 bl0 blb0 pch_n vdd precharge
xpch1 bl1 blb1 pch_n vdd precharge
xmux  bl0 blb0 bl1 blb1 sel_n0 sel_n1 wsel0 wsel1 sbl_mux sblb_mux wd wdb vdd 0 column_mux
vsbl  sbl_mux  sbl  0
vsblb sblb_mux sblb 0
xwd   din we wd wdb vdd 0 write_driver
xsa   sbl sblb pre_n sae sae_n q q_n vdd 0 sense_amp
cq    q   0 {cload}
cqn   q_n 0 {cload}
