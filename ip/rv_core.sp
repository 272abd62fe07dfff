* rv_core: the drawn core, class-AB control, output stage and compensation
.include rv_classab.sp
.include rv_output.sp
.include rv_comp.sp
.subckt rv_core VDD VSS A D3 OUT PB NB PD PDB LPM LPMB PDEB
Xclassab VDD VSS GP A D3 PB NB PD PDB LPM LPMB PF PDEB rv_classab
Xoutput VDD VSS GP A OUT PD rv_output
Xcomp VDD VSS A OUT PF PD rv_comp
.ends rv_core
