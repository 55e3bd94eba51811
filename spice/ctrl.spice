* albanc_ctrl: code logic of Albanc, kit standard cells only (sg13g2_stdcell)
*
* Architecture, section Logic: S_k = CODE_k AND RST_N, S_k_B = NOT S_k (k = 0..2).
* S = 1 puts a segment of the R1 bank in; RST_N low forces code 0 (every segment shorted,
* S = 0, S_B = 1) whatever CODE is, so every output is known under reset.
* Combinational, no state. The kit's cells are not included here: the sign-off command
* brings them in.
*
* Per bit: nand2 gives NOT S_k; an inverter sized for the PMOS gates drives S_k; a
* buffer from the same nand output drives S_k_B (the small NMOS gates).
* Loads (albanc_r1bank, L = 0.13 um, gate plus overlaps about 1.7 fF/um):
*   S0: PMOS 380 um, about 0.65 pF   -> inv_8  (about 1 ns edges)
*   S1: PMOS 211 um, about 0.36 pF   -> inv_4
*   S2: PMOS 165 um, about 0.28 pF   -> inv_4
*   S_k_B: NMOS 21-48 um, 35-80 fF   -> buf_2
*
* Ports: CODE0 CODE1 CODE2 RST_N S0 S1 S2 S0_B S1_B S2_B VDD VSS

.subckt albanc_ctrl CODE0 CODE1 CODE2 RST_N S0 S1 S2 S0_B S1_B S2_B VDD VSS

* bit 0 (dR segment)
XNA0 nb0 CODE0 RST_N VDD VSS sg13g2_nand2_2   ; nb0 = NOT (CODE0 AND RST_N); _2 to drive inv_8 + buf_2
XIS0 S0  nb0         VDD VSS sg13g2_inv_8     ; S0 into 0.65 pF of PMOS gate (dR switch)
XBB0 S0_B nb0        VDD VSS sg13g2_buf_2     ; S0_B into 80 fF of NMOS gate

* bit 1 (2dR segment)
XNA1 nb1 CODE1 RST_N VDD VSS sg13g2_nand2_1   ; nb1 = NOT (CODE1 AND RST_N)
XIS1 S1  nb1         VDD VSS sg13g2_inv_4     ; S1 into 0.36 pF of PMOS gate (2dR switch)
XBB1 S1_B nb1        VDD VSS sg13g2_buf_2     ; S1_B into 45 fF of NMOS gate

* bit 2 (4dR segment)
XNA2 nb2 CODE2 RST_N VDD VSS sg13g2_nand2_1   ; nb2 = NOT (CODE2 AND RST_N)
XIS2 S2  nb2         VDD VSS sg13g2_inv_4     ; S2 into 0.28 pF of PMOS gate (4dR switch)
XBB2 S2_B nb2        VDD VSS sg13g2_buf_2     ; S2_B into 35 fF of NMOS gate

.ends albanc_ctrl
