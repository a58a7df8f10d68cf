* boost_xor2: written by stave.circuits from its PDKMaster circuit
.subckt boost_xor2 A A_N B B_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
Xtree_y_n_1 Y_N A tree_y_n_n1 VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xtree_y_n_2 tree_y_n_n1 B_N foot_y_n VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xtree_y_n_3 Y_N A_N tree_y_n_n3 VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xtree_y_n_4 tree_y_n_n3 B foot_y_n VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xfooter_y_n foot_y_n PHI_B VSSP VSS sg13_lv_nmos l=1.3e-07 w=1.4e-05
Xheader_y_n Y_N PHI VDDP VDDP sg13_lv_pmos l=1.3e-07 w=1.5e-06
Xtree_y_1 Y A tree_y_n1 VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xtree_y_2 tree_y_n1 B foot_y VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xtree_y_3 Y A_N tree_y_n3 VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xtree_y_4 tree_y_n3 B_N foot_y VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xfooter_y foot_y PHI_B VSSP VSS sg13_lv_nmos l=1.3e-07 w=1.4e-05
Xheader_y Y PHI VDDP VDDP sg13_lv_pmos l=1.3e-07 w=1.5e-06
Xboost_p_y Y Y_N PHI VDDP sg13_lv_pmos l=1.3e-07 w=4e-06
Xboost_n_y Y Y_N PHI_B VSS sg13_lv_nmos l=1.3e-07 w=3e-06
Xboost_p_y_n Y_N Y PHI VDDP sg13_lv_pmos l=1.3e-07 w=4e-06
Xboost_n_y_n Y_N Y PHI_B VSS sg13_lv_nmos l=1.3e-07 w=3e-06
.ends boost_xor2
