* ==============================================================================
* standin_mux.inc  Read mux of two PMOS in place of the column mux
* ==============================================================================
* One PMOS a sense node, with mismatch only where mux_mm is 1, so that an
* offset search judges the cell's own mismatch.

.param mux_mm=0                               $ read mux mismatch off (Gulrow Architecture, section 3.4)
.param mux_w=1u                               $ read mux PMOS width

.subckt read_mux bl blb sel_n sbl sblb vdd
xmux_bl  bl  sel_n sbl  vdd sg13_lv_pmos w={mux_w} l=0.13u ng=1 mm_ok={mux_mm}
xmux_blb blb sel_n sblb vdd sg13_lv_pmos w={mux_w} l=0.13u ng=1 mm_ok={mux_mm}
.ends read_mux
