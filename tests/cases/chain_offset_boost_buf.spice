* boost_buf in the form that signoff extract writes, with the A device of the true network in two fingers
.subckt boost_buf A A_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
X0 foot_y PHI_B VSSP VSS sg13_lv_nmos w=1.3u l=0.13u pre_layout=0
X1 VSSP PHI_B foot_y VSS sg13_lv_nmos w=1.3u l=0.13u pre_layout=0
X2 Y_N PHI VDDP VDDP sg13_lv_pmos w=0.8u l=0.13u pre_layout=0
X3 foot_y_n PHI_B VSSP VSS sg13_lv_nmos w=1.3u l=0.13u pre_layout=0
X4 foot_y_n A Y_N VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X5 Y_N A foot_y_n VSS sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
X6 Y Y_N PHI VDDP sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X7 foot_y A_N Y VSS sg13_lv_nmos w=1u l=0.13u pre_layout=0
X8 PHI Y Y_N VDDP sg13_lv_pmos w=1.5u l=0.13u pre_layout=0
X9 VDDP PHI Y VDDP sg13_lv_pmos w=0.8u l=0.13u pre_layout=0
X10 Y Y_N PHI_B VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
X11 Y_N Y PHI_B VSS sg13_lv_nmos w=1.2u l=0.13u pre_layout=0
C0 Y VSS 1.0e-15
C1 Y_N VSS 1.0e-15
.ends boost_buf
