// r1bank_model: behavioural model of Albanc's R1 bank as the code logic sees it (bench only).
//
// The bank (spice/r1bank.spice) is a 15-unit base and three segments of 1, 2 and 4 units, each
// shorted by a transmission gate: PMOS gate on S[k], NMOS gate on S_B[k]. S[k] = 1 with S_B[k] = 0
// opens both halves and puts segment k in, so R1 = 15 + S[0] + 2 S[1] + 4 S[2] units.
// A switch whose two gates are not complementary is half on (only one half of its transmission
// gate conducts): the model flags it, since the bank's Ron folding holds only for whole switches.
`timescale 1ns / 1ps

module r1bank_model (
    input  logic [2:0] s,              // segment k in when 1 (PMOS gates)
    input  logic [2:0] s_b,            // complement of s (NMOS gates)
    output logic [4:0] units,          // R1 in rppd units, 15 to 22; X when any S bit is unknown
    output logic       complementary   // 1 only when every S_B[k] is the known complement of S[k]
);

  localparam logic [4:0] BASE = 5'd15;  // R1 at code 0: the base string, every segment shorted

  always_comb begin
    units         = BASE + {2'b00, s};           // the segment weights are the bit weights 1, 2, 4
    complementary = ((s ^ s_b) === 3'b111);      // === so that an X or Z on either line reads 0
  end

endmodule
