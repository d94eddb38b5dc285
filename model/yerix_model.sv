// Yerix real-number model

`timescale 1fs / 1fs

module yerix_model #(
  parameter string PARAMETERS = "model_parameters.txt",   // a +model_parameters=FILE plusarg wins
  parameter int    POINTS     = 16          // output points a clock period
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic [7:0] D,
  output real        outp,                  // volts, each point the mean over its interval
  output real        outn
);

  // Keep the time unit at 1 fs, because Verilator rounds $realtime to whole units
  localparam real TIME_UNIT = 1e-15;

  localparam int CELLS = 19;                // ON0..ON14, then BIN0..BIN3
  localparam int TYPES = 5;                 // unary, bin0..bin3
  localparam int ENTRIES = 2 + CELLS + 2 * TYPES + 2 * TYPES + 2;

  logic [14:0] on;
  logic [3:0]  bin;

  yerix_logic logic_core (.CLK(CLK), .RST_N(RST_N), .D(D), .ON(on), .BIN(bin));

  // Parameters from the block runs
  real load_ohm [2];                        // 0 is OUTP, 1 is OUTN
  real load_tau [2];
  real cell_current [CELLS];                // at 0 V on its output
  real cell_conductance [CELLS];
  real step_delay [TYPES][2];               // [type][0 up to OUTP, 1 down to OUTN], from the falling CLK edge
  real step_tau [TYPES][2];
  real step_slow [TYPES][2];                // share of the step that settles with the slow time constant
  real step_slow_tau [TYPES][2];
  real kick_gain [TYPES][2];                // charge a unit into the side the k moves to
  real kick_loss [TYPES][2];                // and into the side it leaves
  real bias_per_unit, bias_onset, bias_tau; // full-scale change a switched unit, from the falling CLK edge
  real master_held, master_other;           // charge a unit when the master follows a new bit
  real master_delay, master_tau;            // from the rising CLK edge

  function automatic int cell_type(int k);
    return k < 15 ? 0 : k - 14;
  endfunction

  function automatic real cell_units(int k);
    return k < 15 ? 16.0 : real'(1 << (k - 15));
  endfunction

  function automatic int cell_index(string name);
    int number;
    if ($sscanf(name, "ON%d", number) == 1 && number >= 0 && number < 15) return number;
    if ($sscanf(name, "BIN%d", number) == 1 && number >= 0 && number < 4) return 15 + number;
    return -1;
  endfunction

  function automatic int type_index(string name);
    if (name == "unary") return 0;
    if (name == "bin0") return 1;
    if (name == "bin1") return 2;
    if (name == "bin2") return 3;
    if (name == "bin3") return 4;
    return -1;
  endfunction

  function automatic int direction_index(string name);
    if (name == "up") return 0;
    if (name == "down") return 1;
    return -1;
  endfunction

  // Split a line at blanks into words. Icarus takes "\r" for a plain r and
  // crashes on a string cast of one character, so the carriage return is
  // given as a number and each word grows by substr.
  string words [8];
  bit    garbled;

  function automatic int split(string line);
    int count;
    string word;
    count = 0;
    word = "";
    if (line.len() > 0 && line[0] == "#") return 0;
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == 8'd13) begin
        if (word.len() > 0) begin
          if (count < 8) words[count] = word;
          count++;
          word = "";
        end
      end else begin
        word = {word, line.substr(i, i)};
      end
    end
    if (word.len() > 0) begin
      if (count < 8) words[count] = word;
      count++;
    end
    return count;
  endfunction

  function automatic real number(string word);
    real parsed;
    string rest;
    int count;
    parsed = 0.0;
    rest = "";

    // a word that ends after its number counts -1 in Verilator
    count = $sscanf(word, "%f%s", parsed, rest);
    if (count == 0 || rest.len() > 0) garbled = 1'b1;
    return parsed;
  endfunction

  // Read every entry exactly once, and stop on anything else
  initial begin : read_parameters
    int file, fields, seen, index, direction, first, entry;
    int taken [ENTRIES];
    string line, path;
    real value [4];

    path = PARAMETERS;
    void'($value$plusargs("model_parameters=%s", path));
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    seen = 0;
    for (int i = 0; i < ENTRIES; i++) taken[i] = 0;
    while ($fgets(line, file) > 0) begin
      fields = split(line);
      if (fields == 0) continue;
      if (fields > 7) $fatal(1, "model: too many fields: %s", line);

      // numbers follow the group and one or two names
      first = (words[0] == "step" || words[0] == "kick") ? 3 : 2;
      if (fields < first) $fatal(1, "model: short entry: %s", line);
      garbled = 1'b0;
      for (int i = first; i < fields; i++) value[i - first] = number(words[i]);
      if (garbled) $fatal(1, "model: not a number in: %s", line);
      fields -= first;

      if (words[0] == "step" || words[0] == "kick") begin
        index = type_index(words[1]);
        direction = direction_index(words[2]);
        if (index < 0 || direction < 0) $fatal(1, "model: bad %s entry: %s", words[0], line);
        entry = 2 + CELLS + (words[0] == "step" ? 0 : 2 * TYPES) + 2 * index + direction;
        if (words[0] == "step") begin
          if (fields != 4) $fatal(1, "model: step needs four values: %s", line);
          if (value[1] <= 0.0 || value[3] <= 0.0) $fatal(1, "model: time constants must be positive: %s", line);
          step_delay[index][direction] = value[0];
          step_tau[index][direction] = value[1];
          step_slow[index][direction] = value[2];
          step_slow_tau[index][direction] = value[3];
        end else begin
          if (fields != 2) $fatal(1, "model: kick needs two values: %s", line);
          kick_gain[index][direction] = value[0];
          kick_loss[index][direction] = value[1];
        end
      end else if (words[0] == "load") begin
        index = words[1] == "outp" ? 0 : words[1] == "outn" ? 1 : -1;
        if (index < 0 || fields != 2) $fatal(1, "model: bad load entry: %s", line);
        if (value[0] <= 0.0 || value[1] <= 0.0) $fatal(1, "model: load values must be positive: %s", line);
        entry = index;
        load_ohm[index] = value[0];
        load_tau[index] = value[1];
      end else if (words[0] == "cell") begin
        index = cell_index(words[1]);
        if (index < 0 || fields != 2) $fatal(1, "model: bad cell entry: %s", line);
        entry = 2 + index;
        cell_current[index] = value[0];
        cell_conductance[index] = value[1];
      end else if (words[0] == "bias" && words[1] == "recovery") begin
        if (fields != 3 || value[2] <= 0.0) $fatal(1, "model: bad bias entry: %s", line);
        entry = ENTRIES - 2;
        bias_per_unit = value[0];
        bias_onset = value[1];
        bias_tau = value[2];
      end else if (words[0] == "master" && words[1] == "kick") begin
        if (fields != 4 || value[3] <= 0.0) $fatal(1, "model: bad master entry: %s", line);
        entry = ENTRIES - 1;
        master_held = value[0];
        master_other = value[1];
        master_delay = value[2];
        master_tau = value[3];
      end else begin
        $fatal(1, "model: unknown entry: %s", line);
      end
      if (taken[entry] != 0) $fatal(1, "model: entry given twice: %s", line);
      taken[entry] = 1;
      seen++;
    end
    $fclose(file);
    if (seen != ENTRIES) $fatal(1, "model: %s holds %0d of %0d entries", path, seen, ENTRIES);
  end

  // State of each cell's last transition, times in seconds
  logic [CELLS-1:0] latched;
  real share_from [CELLS];                  // share on OUTP before the transition
  real share_to [CELLS];
  real onset [CELLS];
  int  moving_type [CELLS];
  int  moving_direction [CELLS];
  real kick_onset [CELLS];
  real kick_charge [CELLS][2];              // into OUTP and OUTN
  real master_onset [CELLS];
  real master_charge [CELLS][2];
  real bias_level, bias_time;

  logic [CELLS-1:0] selects;
  assign selects = {bin, on};

  // share of a step still to come at time t
  function automatic real remaining(int k, real t);
    real age;
    int kind, direction;
    kind = moving_type[k];
    direction = moving_direction[k];
    age = t - onset[k];
    if (age <= 0.0) return 1.0;
    return (1.0 - step_slow[kind][direction]) * $exp(-age / step_tau[kind][direction])
         + step_slow[kind][direction] * $exp(-age / step_slow_tau[kind][direction]);
  endfunction

  // integral of the same over [a, b]
  function automatic real remaining_integral(int k, real a, real b);
    real lead, age, fast_tau, slow_tau, slow_share;
    int kind, direction;
    kind = moving_type[k];
    direction = moving_direction[k];
    if (b <= onset[k]) return b - a;
    lead = 0.0;
    age = a - onset[k];
    if (age < 0.0) begin
      lead = -age;
      age = 0.0;
    end
    fast_tau = step_tau[kind][direction];
    slow_tau = step_slow_tau[kind][direction];
    slow_share = step_slow[kind][direction];
    return lead
         + (1.0 - slow_share) * fast_tau * ($exp(-age / fast_tau) - $exp(-(b - onset[k]) / fast_tau))
         + slow_share * slow_tau * ($exp(-age / slow_tau) - $exp(-(b - onset[k]) / slow_tau));
  endfunction

  // charge of a pulse q / tau exp(-(t - t0) / tau) that falls in [a, b]
  function automatic real pulse_charge(real charge, real t0, real tau, real a, real b);
    if (b <= t0 || charge == 0.0) return 0.0;
    if (a < t0) a = t0;
    return charge * ($exp(-(a - t0) / tau) - $exp(-(b - t0) / tau));
  endfunction

  function automatic real share_now(int k, real t);
    return share_to[k] + (share_from[k] - share_to[k]) * remaining(k, t);
  endfunction

  // Start every k settled at its power-up state, steered to OUTN
  initial begin
    for (int k = 0; k < CELLS; k++) begin
      latched[k] = 1'b0;
      share_from[k] = 0.0;
      share_to[k] = 0.0;
      onset[k] = 0.0;
      moving_type[k] = cell_type(k);
      moving_direction[k] = 1;
      kick_onset[k] = 0.0;
      kick_charge[k][0] = 0.0;
      kick_charge[k][1] = 0.0;
      master_onset[k] = 0.0;
      master_charge[k][0] = 0.0;
      master_charge[k][1] = 0.0;
    end
    bias_level = 0.0;
    bias_time = 0.0;
  end

  // Launch on the falling CLK edge
  always @(negedge CLK) begin : launch
    real now, units, start;
    int kind, direction;
    now = $realtime * TIME_UNIT;
    units = 0.0;
    for (int k = 0; k < CELLS; k++) begin
      if (selects[k] !== latched[k] && !$isunknown(selects[k])) begin
        kind = cell_type(k);
        direction = selects[k] ? 0 : 1;
        start = now + step_delay[kind][direction];
        share_from[k] = share_now(k, start);
        share_to[k] = selects[k] ? 1.0 : 0.0;
        onset[k] = start;
        moving_type[k] = kind;
        moving_direction[k] = direction;

        // gate kick at the start of the transition
        kick_onset[k] = start;
        kick_charge[k][direction] = kick_gain[kind][direction] * cell_units(k);
        kick_charge[k][1 - direction] = kick_loss[kind][direction] * cell_units(k);
        latched[k] = selects[k];
        units += cell_units(k);
      end
    end

    // VBC and VBP take up the disturbance of the switched units
    if (units > 0.0) begin
      start = now + bias_onset;
      bias_level = bias_level * $exp(-(start - bias_time) / bias_tau) + bias_per_unit * units;
      bias_time = start;
    end
  end

  // Masters follow a new code on the rising edge
  always @(posedge CLK) begin : follow
    real now;
    #1000;
    now = $realtime * TIME_UNIT - 1e-12;
    for (int k = 0; k < CELLS; k++) begin
      if (selects[k] !== latched[k] && !$isunknown(selects[k])) begin
        master_onset[k] = now + master_delay;
        master_charge[k][latched[k] ? 0 : 1] = master_held * cell_units(k);
        master_charge[k][latched[k] ? 1 : 0] = master_other * cell_units(k);
      end
    end
  end

  // Output, the mean of each side over every interval of period / POINTS
  real interval, volts [2];
  real period_seconds;

  initial begin : output_loop
    real a, b, charge [2], share, bias, decay;
    volts[0] = 0.0;
    volts[1] = 0.0;
    outp = 0.0;
    outn = 0.0;

    // wait for two clock edges to learn the period
    @(posedge CLK);
    a = $realtime;
    @(posedge CLK);
    period_seconds = ($realtime - a) * TIME_UNIT;
    interval = period_seconds / POINTS;
    a = $realtime * TIME_UNIT;
    forever begin
      #(interval / TIME_UNIT);
      b = $realtime * TIME_UNIT;
      charge[0] = 0.0;
      charge[1] = 0.0;

      // bias recovery, mean over the interval
      if (b <= bias_time) bias = 0.0;
      else bias = bias_level * bias_tau
                  * ($exp(-(a > bias_time ? a - bias_time : 0.0) / bias_tau) - $exp(-(b - bias_time) / bias_tau))
                  / (b - a);
      for (int k = 0; k < CELLS; k++) begin
        share = share_to[k] * (b - a) + (share_from[k] - share_to[k]) * remaining_integral(k, a, b);
        charge[0] += share * (cell_current[k] - cell_conductance[k] * volts[0]) * (1.0 + bias);
        charge[1] += ((b - a) - share) * (cell_current[k] - cell_conductance[k] * volts[1]) * (1.0 + bias);
        for (int side = 0; side < 2; side++) begin
          charge[side] += pulse_charge(kick_charge[k][side], kick_onset[k], step_tau[moving_type[k]][moving_direction[k]], a, b);
          charge[side] += pulse_charge(master_charge[k][side], master_onset[k], master_tau, a, b);
        end
      end

      // single-pole load on each side
      for (int side = 0; side < 2; side++) begin
        decay = $exp(-(b - a) / load_tau[side]);
        volts[side] = volts[side] * decay + (1.0 - decay) * load_ohm[side] * charge[side] / (b - a);
      end
      outp = volts[0];
      outn = volts[1];
      a = b;
    end
  end

endmodule
