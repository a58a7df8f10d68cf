* boost_buf with its outputs in the wrong order
.subckt boost_buf A A_N Y_N Y PHI PHI_B VDDP VSSP VDD VSS
ca A VSS 2f
.ends boost_buf
