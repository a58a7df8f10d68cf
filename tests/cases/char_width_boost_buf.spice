* boost_buf with a transistor whose width has no value
.subckt boost_buf A A_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
X4 foot_y_n A Y_N VSS sg13_lv_nmos ad=0.43075p pd=2.01u as=0.314p ps=1.71u w= l=0.13u pre_layout=0
Cw17 A_N Y 3.4e-17
.ends boost_buf
