* a DCVSL-style XOR2 whose two networks share the nodes n1 and n2, which DR-14 forbids
.subckt shared_tree_xor2 A A_N B B_N Y Y_N PHI PHI_B VDDP VSSP VDD VSS
Xa_n Y_N A n1 VSS sg13_lv_nmos w=1u l=0.13u
Xa_y Y A_N n2 VSS sg13_lv_nmos w=1u l=0.13u
Xb1 n1 B_N foot VSS sg13_lv_nmos w=1u l=0.13u
Xb2 n2 B foot VSS sg13_lv_nmos w=1u l=0.13u
Xb3 n1 B n2 VSS sg13_lv_nmos w=1u l=0.13u
Xfooter foot PHI_B VSSP VSS sg13_lv_nmos w=1u l=0.13u
.ends shared_tree_xor2
