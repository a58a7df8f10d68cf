* stand-in for boost_buf with 2 fF on each data pin and nothing else, for hand calculations of charge and energy
.subckt boost_buf A A_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
ca A VSS 2f
ca_n A_N VSS 2f
ry Y VSS 1meg
ry_n Y_N VSS 1meg
.ends boost_buf
