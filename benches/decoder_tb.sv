`timescale 1ns / 1ps

module decoder_tb;

  // gieflashselect.logic sets this to the decoder's own LATENCY
  parameter int LATENCY = 5;

  localparam int INPUTS = 60;
  localparam int SEED = 1;
  localparam int RANDOM_VECTORS = 4000;
  localparam int COMPLEMENT_PAIRS = 500;
  localparam int REPORTED = 10;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [59:0] q;
  logic [5:0]  code;

  decoder dut (.clk(clk), .rst_n(rst_n), .q(q), .code(code));

  always #1 clk = ~clk;

  function automatic logic [5:0] ones(logic [59:0] vector);
    int total = 0;
    for (int i = 0; i < INPUTS; i++)
      total += vector[i];
    return total;
  endfunction

  function automatic logic [59:0] thermometer(int count);
    logic [59:0] vector = '0;
    for (int i = 0; i < count; i++)
      vector[i] = 1'b1;
    return vector;
  endfunction

  // reference model
  logic [LATENCY:0][5:0] expected;
  logic [LATENCY:0]      valid;
  logic                  streaming = 1'b0;

  always @(posedge clk)
    if (!rst_n) begin
      expected <= '0;
      valid <= '0;
    end else begin
      expected <= {expected[LATENCY-1:0], ones(q)};
      valid <= {valid[LATENCY-1:0], streaming};
    end

  // comparison on every falling edge once reset has cleared both pipelines
  logic        checking = 1'b0;
  int          failures = 0;
  int          checked = 0;
  logic [60:0] seen = '0;

  always @(negedge clk)
    if (checking) begin
      if (code !== expected[LATENCY]) begin
        failures++;
        if (failures <= REPORTED)
          $display("mismatch at %0d ns: code %0d (%b), expected %0d", $time, code, code, expected[LATENCY]);
      end
      if (valid[LATENCY]) begin
        checked++;
        seen[expected[LATENCY]] = 1'b1;
      end
    end

  // vectors
  logic [59:0] vectors[$];
  integer      seed = SEED;

  task automatic add(logic [59:0] vector);
    vectors.push_back(vector);
  endtask

  task automatic build();
    logic [59:0] vector;
    int density;
    int widths[11] = '{1, 2, 3, 4, 5, 6, 10, 12, 15, 20, 30};

    for (int count = 0; count <= INPUTS; count++)
      add(thermometer(count));
    for (int count = INPUTS - 1; count >= 0; count--)
      add(~thermometer(INPUTS - count));

    // bubbles below the edge, then stray ones above it
    for (int count = 2; count <= INPUTS; count++)
      for (int position = 0; position < count - 1; position++) begin
        vector = thermometer(count);
        vector[position] = 1'b0;
        add(vector);
      end
    for (int count = 0; count < INPUTS - 1; count++)
      for (int position = count + 1; position < INPUTS; position++) begin
        vector = thermometer(count);
        vector[position] = 1'b1;
        add(vector);
      end

    for (int position = 0; position < INPUTS; position++)
      add(60'd1 << position);
    for (int position = 0; position < INPUTS; position++)
      add(~(60'd1 << position));

    // alternating bits and blocks, walked across the word
    foreach (widths[index]) begin
      int width;
      width = widths[index];
      for (int shift = 0; shift < 2 * width; shift++) begin
        for (int i = 0; i < INPUTS; i++)
          vector[i] = ((i + shift) / width) % 2;
        add(vector);
      end
    end

    // every bit toggles from one edge to the next
    for (int pair = 0; pair < 20; pair++) begin
      add('0);
      add('1);
    end
    for (int pair = 0; pair < COMPLEMENT_PAIRS; pair++) begin
      vector = {$random(seed), $random(seed)};
      add(vector);
      add(~vector);
    end

    for (int index = 0; index < RANDOM_VECTORS; index++)
      add({$random(seed), $random(seed)});
    // drawn again when equal to the vector before, which is likely at the densities 0 and 60
    for (int index = 0; index < RANDOM_VECTORS; index++) begin
      do begin
        density = {$random(seed)} % (INPUTS + 1);
        for (int i = 0; i < INPUTS; i++)
          vector[i] = {$random(seed)} % INPUTS < density;
      end while (vector == vectors[$]);
      add(vector);
    end
  endtask

  // stimulus, one new vector on every edge
  int repeated = 0;

  initial begin
    if (dut.LATENCY != LATENCY)
      $fatal(1, "decoder LATENCY is %0d, the bench assumes %0d", dut.LATENCY, LATENCY);
    build();

    rst_n = 1'b0;
    q = '0;
    @(negedge clk);
    checking = 1'b1;
    @(negedge clk);

    rst_n = 1'b1;
    streaming = 1'b1;
    foreach (vectors[index]) begin
      if (index > 0 && vectors[index] == vectors[index - 1])
        repeated++;
      q = vectors[index];
      @(negedge clk);
    end

    streaming = 1'b0;
    q = '0;
    repeat (LATENCY + 1) @(negedge clk);

    if ($countones(seen) != INPUTS + 1)
      $fatal(1, "only %0d of the %0d counts were checked", $countones(seen), INPUTS + 1);

    $display("decoder.failures = %0d", failures);
    $display("decoder.checked_vectors = %0d", checked);
    $display("decoder.counts_seen = %0d", $countones(seen));
    $display("decoder.repeated_vectors = %0d", repeated);
    $finish;
  end

endmodule
