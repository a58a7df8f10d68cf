* boost_buf lines in the forms that extraction and the schematic writer use
.subckt boost_buf A A_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
X4 foot_y_n A Y_N VSS sg13_lv_nmos ad=0.43075p pd=2.01u as=0.314p ps=1.71u w=1u l=0.13u pre_layout=0
Xtree_y_1 Y A_N foot_y VSS sg13_lv_nmos l=1.3e-07
+ w=1e-06
Cw17 A_N Y 3.4e-17
Rw1 Y Y__1 12.5
ry Y VSS 1meg
.ends boost_buf
