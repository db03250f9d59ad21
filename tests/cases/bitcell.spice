* bitcell.spice  Schematic stand-in of the 6T bitcell
.subckt bitcell BL BLB WL VDD VSS
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPG1 BL WL Q VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPG2 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends bitcell
