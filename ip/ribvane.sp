* ribvane: trimmed class-AB output buffer, the top of the hard macro.
*
* Pins: VDD VSS INP INN OUT PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LP
*   VDD, VSS   1.62 to 1.98 V; VSS is the substrate.
*   INP        from the DAC or reference, 0.1 to 0.5 V; a MOS gate.
*   INN        inverting input; tied to OUT at the pad (Kelvin sense) for the follower.
*   OUT        the pin: 10 kOhm and 10 to 50 pF to ground.
*   PD         1 = power-down: bias off, both output devices off, OUT high-impedance.
*   TRIM5..0   sign-magnitude trim: TRIM5 = 1 raises OUT, TRIM4..0 = magnitude in LSBs; 100000 is mid-code.
*   LP         1 = low-power mode: every bias current scaled down together (about a third), one trim code
*              for both modes; the macro always wakes at full speed and rv_bias applies LP after the wake-up.
* Only the blocks and the estimated wire loads between them; the blocks are listed cells of the
* sign-off configuration, whose schematics (or extracted netlists) the benches load, so this file
* includes none of them.
.subckt ribvane VDD VSS INP INN OUT PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 LP
* The core's power-down is PDC and PDCB from rv_bias (released a little after the reference runs);
* WAKEB lifts node A for a moment as the core wakes (see rv_bias).
Xbias VDD VSS PD PDB PB NB PDC PDCB WAKEB LP KB LPC LPIB rv_bias
Xinput VDD VSS INP INN PB NB PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 A D3 WAKEB LPIB KB rv_input
Xcore VDD VSS A D3 OUT PB NB PDC PDCB LPC rv_core
* Estimated wire loads between the blocks (about 0.1 fF/um of metal 1-2 over a ~150 um macro).
* A runs from the input stage into the drawn core and is the high-impedance node, so it is counted.
CWA A VSS 15f
* D3 runs from the twin in the core to the fold in the input stage.
CWD3 D3 VSS 15f
CWPB PB VSS 30f
CWNB NB VSS 30f
* PDC and PDCB run from the bias into the core, WAKEB from the bias into the input stage.
CWPDC PDC VSS 15f
CWPDCB PDCB VSS 10f
CWWK WAKEB VSS 10f
* LPIB and KB run between the bias and the input stage's DAC, LPC from the bias into the core.
CWLPIB LPIB VSS 10f
CWKB KB VSS 10f
CWLPC LPC VSS 15f
* OUT and INN are pad-side nets; their loads are the bench's (10 kOhm, 10 to 50 pF).
CWINN INN VSS 10f
.ends ribvane
