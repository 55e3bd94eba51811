// albanc_ctrl: the code logic of Albanc (architecture, section Logic).
//
// CODE[2:0] selects how many R1 units the bank adds to its 15-unit base (R1 = 15 + CODE units);
// S[k] = 1 puts segment k (2^k units) in, S_B[k] is its complement for the switches' NMOS gates.
// RST_N low forces code 0 (every segment shorted: S = 0, S_B = 1), so every output is known under
// reset whatever CODE is. Combinational, no state, no clock: C1 blocks DC, so the canceller holds
// nothing that a register would have to keep.
//
// The transistor-level view is spice/ctrl.spice (kit standard cells): S[k] = CODE[k] AND RST_N,
// S_B[k] = NOT S[k]; the logic bench shows the two equal on every input.
`timescale 1ns / 1ps

module albanc_ctrl (
    input  logic [2:0] code,   // R1 code, 0 (least cancellation) to 7 (most)
    input  logic       rst_n,  // active-low reset: forces code 0
    output logic [2:0] s,      // segment k in when 1 (drives the PMOS switch gates)
    output logic [2:0] s_b     // complement of s (drives the NMOS switch gates)
);

  assign s   = code & {3{rst_n}};  // reset forces every segment out: code 0
  assign s_b = ~s;                 // both switch gates from the one decoded code

endmodule
