* boost_buf with a line that is no element
.subckt boost_buf A A_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
Xtree_y_n_1 Y_N A foot_y_n VSS sg13_lv_nmos l=1.3e-07 w=1e-06
@@ 0x7f3a garbage
.ends boost_buf
