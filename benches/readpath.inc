* ==============================================================================
* readpath.inc  Bitlines, control drivers and load of sense_amp
* ==============================================================================

* ------------------------------------------------------------------------------
* Read-cycle schedule (s)
* ------------------------------------------------------------------------------

.param t_pre=0.1n  e_pre=20p                  $ PRE_N rises, precharge ends
.param t_split=0.1n e_split=200p              $ bitline split develops
.param t_sel=0.35n e_sel=50p                  $ read mux off
.param e_sae=50p                              $ SAE and SAE_N edge
.param t_sae='t_sel+e_sel+e_sae'              $ one SAE edge after the mux is off
.param t_hold=3.2n                            $ SAE high
.param t_back=3.7n                            $ bitlines back to VDD, mux still off
.param t_fall='t_sae+t_hold+0.2n'             $ PRE_N falls after SAE
.param t_on='t_fall+0.45n'                    $ read mux on once the trio has restored
.param t_precharge=1.25n                      $ PRE_N low before the next cycle
.param t_next='t_fall+t_precharge'
.param t_low='t_next+t_sae-t_pre'             $ SAE_N lowered in the next cycle
.param t_step='t_sae+e_sae/2'                 $ supply step centred on SAE
.param e_step=100p
.param static_amp=0                           $ 1 holds the read mux on for a static amplifier
.param t_decide=2n                            $ offset decision read after SAE
.param bisections=11                          $ halvings of the offset bracket

* ------------------------------------------------------------------------------
* Control pin driver
* ------------------------------------------------------------------------------

.subckt drive in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn out in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends drive

* ------------------------------------------------------------------------------
* One read path
* ------------------------------------------------------------------------------
* Each bitline drops by its own amount from t_split. The cell and its drivers
* share one supply, which steps by rise volts around t_step. The cell's VDD
* is counted whole; the drivers' own supply is not the cell's. Each driver
* feeds its pin through a 0 V source, so that each pin's charge is read at
* VDD, and the read mux and the loads are read through 0 V sources too.

.subckt readpath bl_drop=0 blb_drop=0 rise=0
vcell vdd_cell 0 pwl(0 {vdd} {t_step-e_step/2} {vdd} {t_step+e_step/2} {vdd+rise})
vdrv  vdd_drv  0 pwl(0 {vdd} {t_step-e_step/2} {vdd} {t_step+e_step/2} {vdd+rise})

vbl  bl_src  0 pwl(0 {vdd} {t_split} {vdd} {t_split+e_split} {vdd-bl_drop} {t_back} {vdd-bl_drop} {t_back+e_split} {vdd})
vblb blb_src 0 pwl(0 {vdd} {t_split} {vdd} {t_split+e_split} {vdd-blb_drop} {t_back} {vdd-blb_drop} {t_back+e_split} {vdd})
cbl  bl_src  0 25f
cblb blb_src 0 25f
* A static amplifier's input gates follow its tail when SAE rises and cannot
* hold the split alone, so static_amp=1 keeps its read mux on all cycle.
vsel sel_n 0 pwl(0 0 {t_sel} 0 {t_sel+e_sel} {vdd*(1-static_amp)} {t_on} {vdd*(1-static_amp)} {t_on+e_sel} 0)
vin_bl  bl_mux  bl  0
vin_blb blb_mux blb 0

vpre_in  pre_in  0 pwl(0 {vdd} {t_pre} {vdd} {t_pre+e_pre} 0 {t_fall} 0 {t_fall+e_pre} {vdd} {t_next} {vdd} {t_next+e_pre} 0)
vsae_in  sae_in  0 pwl(0 {vdd} {t_sae} {vdd} {t_sae+e_sae} 0 {t_sae+t_hold} 0 {t_sae+t_hold+e_sae} {vdd})
vsaen_in saen_in 0 pwl(0 0 {t_sae} 0 {t_sae+e_sae} {vdd} {t_sae+t_hold} {vdd} {t_sae+t_hold+e_sae} 0 {t_low} 0 {t_low+e_sae} {vdd})
xdrv_pre  pre_in  pre_drv  vdd_drv 0 drive
xdrv_sae  sae_in  sae_drv  vdd_drv 0 drive
xdrv_saen saen_in saen_drv vdd_drv 0 drive
vpin_pre  pre_drv  pre_n 0
vpin_sae  sae_drv  sae   0
vpin_saen saen_drv sae_n 0

xdut bl blb pre_n sae sae_n q q_n vdd_cell vss_cell sense_amp
vvss vss_cell 0 0

* The mux follows the cell, because mismatch is drawn in instance order, so
* that the mux's own draws leave the cell's sample as it is. Each bench
* includes the read_mux that it judges.
xmux bl_src blb_src sel_n bl_mux blb_mux vdd_drv read_mux
cq  q   q_load  {cload}
cqn q_n qn_load {cload}
vq  q_load  0 0
vqn qn_load 0 0
.ends readpath

* ------------------------------------------------------------------------------
* Schedule read back in a control section
* ------------------------------------------------------------------------------
* Each time is carried by a source, so that the schedule is written once.

vk_pre  k_pre  0 {t_pre}
vk_next k_next 0 {t_next}
vk_fall k_fall 0 {t_fall}
vk_sae  k_sae  0 {t_sae}
vk_hold k_hold 0 {t_sae+t_hold}
vk_low  k_low  0 {t_low}
vk_on   k_on   0 {t_on+e_sel/2}
vk_vdd  k_vdd  0 {vdd}
vk_static k_static 0 {static_amp}
vk_decide k_decide 0 {t_decide}
vk_bisections k_bisections 0 {bisections}
