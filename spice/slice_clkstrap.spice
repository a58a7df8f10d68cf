* slice_clkstrap: written by stave.circuits from its PDKMaster circuit
.subckt slice_clkstrap PHI PHI_B VDDP VSSP VDD VSS
.ends slice_clkstrap
