* slice_end: written by stave.circuits from its PDKMaster circuit
.subckt slice_end PHI PHI_B VDDP VSSP VDD VSS
.ends slice_end
