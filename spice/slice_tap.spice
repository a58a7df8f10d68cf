* slice_tap: written by stave.circuits from its PDKMaster circuit
.subckt slice_tap PHI PHI_B VDDP VSSP VDD VSS
.ends slice_tap
