// tb_albanc_ctrl: self-checking bench of Albanc's code logic (architecture, section Logic; design
// review R12), around a behavioural model of the R1 bank (r1bank_model.sv).
//
// Function walk: all 16 combinations of CODE[2:0] and RST_N, 10 ns after each change. Each one
// checks S against the reference S = CODE AND RST_N, S_B against its complement, that the bank sees
// complementary switch gates, and the code law R1 = 15 + n units (n = CODE with RST_N high, 0 with
// it low); then that R1 rises with CODE at every step with RST_N high.
// Reset test: RST_N low with every bit of CODE driven 0, 1, X and Z (64 patterns). Every output must
// be 0 or 1 (each unknown output bit counts in reset_unknown) and equal code 0: S = 000, S_B = 111,
// R1 = 15 units, gates complementary.
//
// Prints `failures = N` (every failed check) and `reset_unknown = N`, and writes the RTL's truth
// table over the 16 combinations to the file given by +table=FILE (bench/logic/run.py compares the
// transistor-level ctrl with it). Ends through $fatal only when the bench itself cannot run.
// Only those two lines have the form `name = N` that signoff reads as figures; messages avoid it.
`timescale 1ns / 1ps

module tb_albanc_ctrl;

  localparam int unsigned SETTLE_NS = 10;  // after each input change; always_comb outputs are X at 0

  logic [2:0] code;
  logic       rst_n;
  logic [2:0] s, s_b;
  logic [4:0] units;
  logic       complementary;

  albanc_ctrl  dut  (.code(code), .rst_n(rst_n), .s(s), .s_b(s_b));
  r1bank_model bank (.s(s), .s_b(s_b), .units(units), .complementary(complementary));

  int unsigned failures      = 0;
  int unsigned reset_unknown = 0;
  int unsigned checks        = 0;

  // One check: counted, and named when it fails.
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // The function walk: 16 combinations, truth table to fd, R1 per code kept for the monotonic check.
  task automatic walk(input int fd);
    logic [2:0] want_s;
    logic [4:0] want_units;
    logic [4:0] units_at[8];
    for (int i = 0; i < 16; i++) begin
      {rst_n, code} = i[3:0];
      #(SETTLE_NS);
      want_s     = code & {3{rst_n}};
      want_units = 5'd15 + {2'b00, want_s};
      check(s === want_s, $sformatf("rst_n=%b code=%0d: s=%b, expected %b", rst_n, code, s, want_s));
      check(s_b === ~want_s, $sformatf("rst_n=%b code=%0d: s_b=%b, expected %b", rst_n, code, s_b, ~want_s));
      check(complementary === 1'b1, $sformatf("rst_n=%b code=%0d: s=%b, s_b=%b not complementary",
                                              rst_n, code, s, s_b));
      check(units === want_units, $sformatf("rst_n=%b code=%0d: R1 is %0d units, expected %0d",
                                            rst_n, code, units, want_units));
      if (rst_n) units_at[code] = units;
      $fdisplay(fd, "%b %b %b %b  %b %b %b  %b %b %b", rst_n, code[2], code[1], code[0],
                s[2], s[1], s[0], s_b[2], s_b[1], s_b[0]);
    end
    for (int c = 1; c < 8; c++)
      check((units_at[c] > units_at[c-1]) === 1'b1,
            $sformatf("R1 not monotonic: code %0d gives %0d units, code %0d gives %0d", c - 1,
                      units_at[c-1], c, units_at[c]));
  endtask

  // The reset test: RST_N low, each CODE bit 0, 1, X or Z.
  task automatic reset_test();
    logic       level[4] = '{1'b0, 1'b1, 1'bx, 1'bz};
    logic [5:0] outs;                         // {s_b, s}: a declared vector for $isunknown
    logic [5:0] want = {3'b111, 3'b000};      // code 0: every segment shorted
    rst_n = 1'b0;
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        for (int c = 0; c < 4; c++) begin
          code = {level[a], level[b], level[c]};
          #(SETTLE_NS);
          outs = {s_b, s};
          for (int k = 0; k < 6; k++) begin
            if ($isunknown(outs[k])) begin
              reset_unknown++;
              $display("UNKNOWN under reset, code=%b: %s[%0d] is %b", code, k < 3 ? "s" : "s_b", k % 3,
                       outs[k]);
            end else begin
              check(outs[k] === want[k], $sformatf("reset, code=%b: %s[%0d] is %b, expected %b (code 0)",
                                                   code, k < 3 ? "s" : "s_b", k % 3, outs[k], want[k]));
            end
          end
          if (!$isunknown(outs)) begin
            check(complementary === 1'b1, $sformatf("reset, code=%b: s=%b, s_b=%b not complementary",
                                                    code, s, s_b));
            check(units === 5'd15, $sformatf("reset, code=%b: R1 is %0d units, expected 15", code, units));
          end
        end
  endtask

  initial begin
    string table_file;
    int    fd;
    if (!$value$plusargs("table=%s", table_file))
      $fatal(1, "tb_albanc_ctrl: no +table=FILE given (where the truth table goes)");
    fd = $fopen(table_file, "w");
    if (fd == 0) $fatal(1, "tb_albanc_ctrl: cannot write %s", table_file);
    $fdisplay(fd, "# rtl/albanc_ctrl.sv in Icarus: rst_n code2 code1 code0  s2 s1 s0  s2_b s1_b s0_b");
    walk(fd);
    $fclose(fd);
    reset_test();
    $display("tb_albanc_ctrl: %0d checks, %0d failed; %0d output bits unknown under reset",
             checks, failures, reset_unknown);
    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
