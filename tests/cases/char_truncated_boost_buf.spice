* boost_buf cut off before its .ends
.subckt boost_buf A A_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
Xtree_y_n_1 Y_N A foot_y_n VSS sg13_lv_nmos l=1.3e-07 w=1e-06
Xfooter_y_n foot_y_n PHI_B
