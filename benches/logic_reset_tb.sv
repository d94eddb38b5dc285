// Logic reset test

`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD = 5.0;
  localparam int  SEED = 7;

  logic        CLK = 1'b0;
  logic        RST_N = 1'bx;
  logic [7:0]  D = 8'bx;
  logic [14:0] ON;
  logic [3:0]  BIN;

  logic [18:0] unknown = '0;
  int checks = 0;
  int seed = SEED;

  yerix_logic dut (
    .CLK  (CLK),
    .RST_N(RST_N),
    .D    (D),
    .ON   (ON),
    .BIN  (BIN)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // Note every output bit that is X or Z
  task automatic check_known(input string when);
    logic [18:0] outputs = {ON, BIN};
    checks++;
    for (int bit_index = 0; bit_index < 19; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
        if (!unknown[bit_index]) begin
          if (bit_index >= 4) $display("logic_reset_tb: UNKNOWN %s ON[%0d] %b", when, bit_index - 4, outputs[bit_index]);
          else                $display("logic_reset_tb: UNKNOWN %s BIN[%0d] %b", when, bit_index, outputs[bit_index]);
        end
        unknown[bit_index] = 1'b1;
      end
  endtask

  initial begin
    // run with RST_N and D unknown, then with random data
    repeat (3) @(negedge CLK);
    repeat (3) begin
      @(negedge CLK);
      D = 8'($random(seed));
    end
    D = 8'bx;

    // assert RST_N with the clock running and D unknown
    @(negedge CLK);
    #0.3 RST_N = 1'b0;
    #0.1 check_known("at reset");
    repeat (2) begin
      @(posedge CLK);
      #1.0 check_known("in reset");
    end

    // release RST_N and clock random codes
    @(negedge CLK);
    #0.3 RST_N = 1'b1;
    D = 8'($random(seed));
    repeat (20) begin
      @(posedge CLK);
      #1.0 check_known("after reset");
      @(negedge CLK);
      D = 8'($random(seed));
    end

    $display("logic_reset_tb: %0d checks, %0d unknown output bits", checks, $countones(unknown));
    $finish(0);
  end

endmodule
