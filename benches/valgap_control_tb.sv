// Valgap control logic testbench

module valgap_control_tb;

  localparam int REPORT_LIMIT = 20;

  logic       en = 1'b0;
  logic [4:0] trim;
  wire        pdb;
  wire  [4:0] sw;

  int failures = 0;
  int reset_unknown = 0;
  int reported = 0;

  valgap_control dut (
    .EN(en),
    .TRIM0(trim[0]),
    .TRIM1(trim[1]),
    .TRIM2(trim[2]),
    .TRIM3(trim[3]),
    .TRIM4(trim[4]),
    .PDB(pdb),
    .SW0(sw[0]),
    .SW1(sw[1]),
    .SW2(sw[2]),
    .SW3(sw[3]),
    .SW4(sw[4])
  );

  // Expected {PDB, SW4..SW0} from the truth table
  function automatic logic [5:0] model(logic enable, logic [4:0] code);
    if (enable === 1'b1)
      return {1'b1, code};
    return 6'b000000;
  endfunction

  function automatic string output_name(int index);
    if (index == 5)
      return "PDB";
    return $sformatf("SW%0d", index);
  endfunction

  function automatic logic level(int digit);
    case (digit)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic known(logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  task automatic report(string phase, int index, logic seen, logic expected);
    reported++;
    if (reported <= REPORT_LIMIT)
      $display("valgap_control_tb: %s mismatch at EN=%b TRIM=%b: %s is %b, expected %b",
               phase, en, trim, output_name(index), seen, expected);
    else if (reported == REPORT_LIMIT + 1)
      $display("valgap_control_tb: further mismatches are counted but not listed");
  endtask

  // Compare every output with the model while EN is known
  task automatic check_enabled(string phase);
    logic [5:0] seen;
    logic [5:0] expected;
    seen = {pdb, sw};
    expected = model(en, trim);
    for (int index = 0; index < 6; index++)
      if (seen[index] !== expected[index]) begin
        failures++;
        report(phase, index, seen[index], expected[index]);
      end
  endtask

  // Require the disabled state, counting unknown outputs apart
  task automatic check_disabled(string phase);
    logic [5:0] seen;
    seen = {pdb, sw};
    for (int index = 0; index < 6; index++)
      if (!known(seen[index])) begin
        reset_unknown++;
        report(phase, index, seen[index], 1'b0);
      end else if (seen[index] !== 1'b0) begin
        failures++;
        report(phase, index, seen[index], 1'b0);
      end
  endtask

  // Count the unknown outputs, for the log only
  function automatic int unknown_outputs();
    logic [5:0] seen;
    int count;
    seen = {pdb, sw};
    count = 0;
    for (int index = 0; index < 6; index++)
      if (!known(seen[index]))
        count++;
    return count;
  endfunction

  initial begin : stimulus
    int pattern;
    int loose;

    // Power up with EN low and the trims undriven
    #1;
    check_disabled("power-up");
    $display("valgap_control_tb: power-up with TRIM=%b checked, %0d unknown outputs", trim, reset_unknown);

    // Walk all 64 known input combinations
    for (int code = 0; code < 64; code++) begin
      {en, trim} = code[5:0];
      #1;
      check_enabled("truth table");
    end
    $display("valgap_control_tb: 64 input combinations checked, %0d failures so far", failures);

    // Hold EN low under every trim pattern of 0, 1, X and Z
    en = 1'b0;
    for (pattern = 0; pattern < 1024; pattern++) begin
      for (int bit_index = 0; bit_index < 5; bit_index++)
        trim[bit_index] = level((pattern >> (2 * bit_index)) % 4);
      #1;
      check_disabled("disabled");
    end
    $display("valgap_control_tb: 1024 disabled trim patterns checked, %0d unknown outputs so far", reset_unknown);

    // Expect nothing of the outputs while EN is X or Z. Only a known low EN promises known
    // outputs (PDB follows EN itself), so these steps check the return to a known EN.
    loose = 0;
    for (int code = 0; code < 64; code++) begin
      trim = code[4:0];
      en = code[5] ? 1'bz : 1'bx;
      #1;
      loose += unknown_outputs();
      en = 1'b0;
      #1;
      check_disabled("return to low EN");
      en = code[5] ? 1'bx : 1'bz;
      #1;
      loose += unknown_outputs();
      en = 1'b1;
      #1;
      check_enabled("return to high EN");
    end
    $display("valgap_control_tb: 128 unknown EN steps left %0d outputs unknown, not counted", loose);

    $display("failures = %0d", failures);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
