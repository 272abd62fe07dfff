* ribvane: trimmed class-AB output buffer
.subckt ribvane VDD VSS INP INN OUT PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LP
* --- blocks ---
* The core's mode input takes the slow line LPS; its LPMB input is unused.
Xbias VDD VSS PD PDB PB NB PDC PDCB WAKEB LP LPM LPMB LPS rv_bias
Xinput VDD VSS INP INN PB NB PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A D3 WAKEB LPM LPMB LPS rv_input
Xcore VDD VSS A D3 OUT PB NB PDC PDCB LPS LPMB PDB rv_core
* --- estimated wire loads between the blocks, about 0.1 fF/um over a 150 um macro ---
* A and D3 run between the input stage and the core.
CWA A VSS 15f
CWD3 D3 VSS 15f
* Bias lines from rv_bias to both blocks.
CWPB PB VSS 30f
CWNB NB VSS 30f
* Power-down and lift lines from rv_bias.
CWPDC PDC VSS 15f
CWPDCB PDCB VSS 10f
CWWK WAKEB VSS 10f
* Mode lines from rv_bias to both blocks.
CWLPM LPM VSS 30f
CWLPMB LPMB VSS 30f
CWLPS LPS VSS 30f
* INN is a pad-side net; OUT's load is the bench's.
CWINN INN VSS 10f
.ends ribvane
