* slice_tap stand-in: 1 fF from PHI to VSS, 0.5 fF from PHI to VDDP, 0.25 fF from PHI_B to VSSP
.subckt slice_tap PHI PHI_B VDDP VSSP VDD VSS
c1 PHI VSS 1f
c2 PHI VDDP 0.5f
c3 PHI_B VSSP 0.25f
.ends slice_tap
