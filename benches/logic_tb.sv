// Logic testbench around the model

`timescale 1ns / 1ps

// Icarus passes no parameter into a string parameter below, so the bench
// command gives the model's parameter file as a macro.
`ifndef MODEL_PARAMETERS
`define MODEL_PARAMETERS ""
`endif

module logic_tb #(
  parameter real LSB_VOLTS = 0.0
);

  localparam real PERIOD = 5.0;
  localparam real LOGIC_BUDGET = 2.0;        // ON and BIN settled after the rising edge
  localparam real READ_BEFORE_LAUNCH = 0.5;  // output read before each falling edge
  localparam real TOLERANCE_LSB = 0.01;
  localparam int  BINARY_SITE = 9;           // row 2, column 1

  logic       CLK = 1'b0;
  logic       RST_N = 1'b0;
  logic [7:0] D = 8'd0;
  real        outp, outn;

  int checks = 0;
  int failures = 0;

  yerix_model #(.PARAMETERS(`MODEL_PARAMETERS)) dut (
    .CLK  (CLK),
    .RST_N(RST_N),
    .D    (D),
    .outp (outp),
    .outn (outn)
  );

  // Rising edges at 2.5 ns + k x 5 ns, falling edges at k x 5 ns
  always #(PERIOD / 2) CLK = ~CLK;

  // Code T at which each physical site turns on, row-major. The binary site
  // is never on, so it gets 16.
  function automatic int threshold(input int site);
    case (site)
      0: return 10;  1: return 12;  2: return 9;   3: return 11;
      4: return 2;   5: return 4;   6: return 1;   7: return 3;
      8: return 14;  9: return 16;  10: return 13; 11: return 15;
      12: return 6;  13: return 8;  14: return 5;  15: return 7;
      default: return -1;
    endcase
  endfunction

  function automatic logic [15:0] expected_sites(input logic [7:0] code);
    for (int site = 0; site < 16; site++)
      expected_sites[site] = int'(code[7:4]) >= threshold(site);
  endfunction

  function automatic logic [14:0] expected_on(input logic [7:0] code);
    logic [15:0] sites = expected_sites(code);
    int index = 0;
    for (int site = 0; site < 16; site++)
      if (site != BINARY_SITE) begin
        expected_on[index] = sites[site];
        index++;
      end
  endfunction

  // A row is full once its last site is on, and partial from the code
  // before its first site up to that point.
  function automatic logic [3:0] expected_row_full(input logic [7:0] code);
    for (int row = 0; row < 4; row++) begin
      int last = 0;
      for (int column = 0; column < 4; column++)
        if (threshold(4 * row + column) > last) last = threshold(4 * row + column);
      expected_row_full[row] = int'(code[7:4]) >= last;
    end
  endfunction

  function automatic logic [3:0] expected_row_partial(input logic [7:0] code);
    for (int row = 0; row < 4; row++) begin
      int first = 16;
      int last = 0;
      for (int column = 0; column < 4; column++) begin
        if (threshold(4 * row + column) < first) first = threshold(4 * row + column);
        if (threshold(4 * row + column) > last) last = threshold(4 * row + column);
      end
      expected_row_partial[row] = int'(code[7:4]) >= first - 1 && int'(code[7:4]) < last;
    end
  endfunction

  // A column's rank inside its row is the same in every row, so row 0 gives it.
  function automatic logic [3:0] expected_column_on(input logic [7:0] code);
    for (int column = 0; column < 4; column++)
      expected_column_on[column] = int'(code[5:4]) > (threshold(column) - 1) % 4;
  endfunction

  // Compare one group of selects
  task automatic check_bits(input string name, input int cycle, input logic [7:0] code,
                            input logic [15:0] seen, input logic [15:0] expected);
    checks++;
    if (seen !== expected) begin
      failures++;
      $display("logic_tb: FAIL cycle %0d code %0d %s %b expected %b", cycle, code, name, seen, expected);
    end
  endtask

  // Compare every select of the logic with the reference
  task automatic check_logic(input int cycle, input logic [7:0] code);
    check_bits("ON", cycle, code, {1'b0, dut.logic_core.ON}, {1'b0, expected_on(code)});
    check_bits("BIN", cycle, code, {12'd0, dut.logic_core.BIN}, {12'd0, code[3:0]});
    check_bits("row_full", cycle, code, {12'd0, dut.logic_core.row_full}, {12'd0, expected_row_full(code)});
    check_bits("row_partial", cycle, code, {12'd0, dut.logic_core.row_partial}, {12'd0, expected_row_partial(code)});
    check_bits("column_on", cycle, code, {12'd0, dut.logic_core.column_on}, {12'd0, expected_column_on(code)});
    check_bits("site_on", cycle, code, dut.logic_core.site_on, expected_sites(code));
  endtask

  // Compare the differential output with the ideal level of a code
  task automatic check_level(input int cycle, input logic [7:0] code);
    real expected = (2.0 * code - 255.0) * LSB_VOLTS;
    real error = (outp - outn - expected) / LSB_VOLTS;
    checks++;
    if (!(error <= TOLERANCE_LSB && error >= -TOLERANCE_LSB)) begin
      failures++;
      $display("logic_tb: FAIL cycle %0d code %0d level %.6f V expected %.6f V", cycle, code, outp - outn, expected);
    end
  endtask

  // One cycle from a falling edge to the next. D and RST_N change just after
  // the falling edge, so the code launched on that edge is the one before.
  logic [7:0] registered [$];

  task automatic run_cycle(input logic [7:0] code, input logic reset);
    int cycle = registered.size();
    logic [7:0] expected = reset ? 8'd128 : code;

    #0.1;
    D = code;
    RST_N = !reset;

    // reset takes the register at once
    if (reset) begin
      #0.4;
      check_logic(cycle, 8'd128);
    end

    @(posedge CLK);
    registered.push_back(expected);
    #(LOGIC_BUDGET);
    check_logic(cycle, expected);
    #(PERIOD / 2 - READ_BEFORE_LAUNCH - LOGIC_BUDGET);
    if (cycle > 0) check_level(cycle, registered[cycle - 1]);

    @(negedge CLK);
  endtask

  initial begin
    @(negedge CLK);

    // reset with the clock running
    repeat (3) run_cycle(8'd255, 1'b1);

    // every code in order
    for (int code = 0; code < 256; code++) run_cycle(8'(code), 1'b0);

    // every code again in large steps
    for (int index = 0; index < 256; index++) run_cycle(8'((index * 167 + 89) % 256), 1'b0);

    // reset in the middle of the stream, then steps around it
    run_cycle(8'd0, 1'b1);
    run_cycle(8'd0, 1'b1);
    run_cycle(8'd255, 1'b0);
    run_cycle(8'd127, 1'b0);
    run_cycle(8'd128, 1'b0);
    run_cycle(8'd0, 1'b0);
    run_cycle(8'd15, 1'b0);
    run_cycle(8'd16, 1'b0);
    run_cycle(8'd240, 1'b0);

    $display("logic_tb: %0d checks, %0d failures", checks, failures);
    $finish(0);
  end

endmodule
