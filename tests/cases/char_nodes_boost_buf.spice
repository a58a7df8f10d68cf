* boost_buf with a transistor that has lost its bulk node
.subckt boost_buf A A_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
X4 foot_y_n A Y_N sg13_lv_nmos ad=0.43075p pd=2.01u as=0.314p ps=1.71u w=1u l=0.13u pre_layout=0
.ends boost_buf
