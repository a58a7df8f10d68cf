* boost_s2d: written by stave.circuits from its PDKMaster circuit
.subckt boost_s2d D Y Y_N PHI PHI_B VDDP VSSP VDD VSS
Xtree_y_n_1 Y_N D foot_y_n VSS sg13_lv_nmos l=1.3e-07 w=2.4e-06
Xfooter_y_n foot_y_n PHI_B VSSP VSS sg13_lv_nmos l=1.3e-07 w=1.2e-05
Xheader_y_n Y_N PHI VDDP VDDP sg13_lv_pmos l=1.3e-07 w=1.6e-06
Xtree_y_1 Y D_N foot_y VSS sg13_lv_nmos l=1.3e-07 w=2.4e-06
Xfooter_y foot_y PHI_B VSSP VSS sg13_lv_nmos l=1.3e-07 w=1.2e-05
Xheader_y Y PHI VDDP VDDP sg13_lv_pmos l=1.3e-07 w=1.6e-06
Xboost_p_y Y Y_N PHI VDDP sg13_lv_pmos l=1.3e-07 w=5e-06
Xboost_n_y Y Y_N PHI_B VSS sg13_lv_nmos l=1.3e-07 w=4e-06
Xboost_p_y_n Y_N Y PHI VDDP sg13_lv_pmos l=1.3e-07 w=5e-06
Xboost_n_y_n Y_N Y PHI_B VSS sg13_lv_nmos l=1.3e-07 w=4e-06
Xinverter_p_d D_N D VDD VDD sg13_lv_pmos l=1.3e-07 w=1.2e-06
Xinverter_n_d D_N D VSS VSS sg13_lv_nmos l=1.3e-07 w=8e-07
.ends boost_s2d
