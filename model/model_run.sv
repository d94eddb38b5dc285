// Yerix model run on a code sequence

`timescale 1fs / 1fs

module model_run;

  localparam real PERIOD = 5e6;             // fs, 200 MS/s
  localparam int  POINTS = 16;

  logic       clock = 1'b0;
  logic       reset_n = 1'b0;
  logic [7:0] code = 8'd0;
  real        outp, outn;

  int codes [$];
  int periods, skip, file;
  string codes_path, output_path;

  yerix_model #(.POINTS(POINTS)) model (.CLK(clock), .RST_N(reset_n), .D(code), .outp(outp), .outn(outn));

  // Read the codes and the run length
  initial begin : setup
    int input_file, value;
    if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_run: no +codes=FILE");
    if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model_run: no +output=FILE");
    if (!$value$plusargs("periods=%d", periods)) $fatal(1, "model_run: no +periods=N");
    if (!$value$plusargs("skip=%d", skip)) skip = 0;
    input_file = $fopen(codes_path, "r");
    if (input_file == 0) $fatal(1, "model_run: cannot open %s", codes_path);
    while ($fscanf(input_file, "%d", value) == 1) begin
      if (value < 0 || value > 255) $fatal(1, "model_run: code %0d out of range", value);
      codes.push_back(value);
    end
    $fclose(input_file);
    if (codes.size() == 0) $fatal(1, "model_run: %s holds no code", codes_path);
    file = $fopen(output_path, "w");
    if (file == 0) $fatal(1, "model_run: cannot open %s", output_path);
  end

  // Clock with its rising edges at k x PERIOD, reset released before the first one
  initial begin
    #(PERIOD / 4) reset_n = 1'b1;
  end
  always begin
    #(PERIOD / 2) clock = 1'b1;
    #(PERIOD / 2) clock = 1'b0;
  end

  // Present code k at the falling edge before rising edge k
  initial begin : stimulus
    #0;
    for (int k = 0; k < periods; k++) begin
      code = 8'(codes[k % codes.size()]);
      @(negedge clock);
    end
  end

  // Write each interval's mean once the model has taken it
  initial begin : record
    @(posedge clock);
    @(posedge clock);
    #(PERIOD / POINTS / 2);
    forever begin
      if ($realtime >= (skip + 2) * PERIOD) $fwrite(file, "%.6f %.9e %.9e\n", $realtime * 1e-6, outp, outn);
      if ($realtime >= (periods + 1) * PERIOD) begin
        $fclose(file);
        $finish;
      end
      #(PERIOD / POINTS);
    end
  end

endmodule
