`timescale 1ns / 1ps

module decoder_reset_tb;

  // gieflashselect.logic sets this to the decoder's own LATENCY
  parameter int LATENCY = 5;

  localparam int INPUTS = 60;
  localparam int SEED = 2;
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

  // reference model, cleared by reset as the decoder is
  logic [LATENCY:0][5:0] expected;

  always @(posedge clk)
    if (!rst_n)
      expected <= '0;
    else
      expected <= {expected[LATENCY-1:0], ones(q)};

  // Every register resets synchronously, so code is compared from the falling edge after the first
  // rising edge with rst_n low. Before that edge code is unknown by design. A bit that is X, Z or
  // simply wrong counts as an unknown output.
  logic checking = 1'b0;
  int   unknown = 0;
  int   compared = 0;

  always @(negedge clk)
    if (checking)
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        compared++;
        if (code[bit_index] !== expected[LATENCY][bit_index]) begin
          unknown++;
          if (unknown <= REPORTED)
            $display("bit %0d at %0d ns: %b, expected %b", bit_index, $time, code[bit_index],
                     expected[LATENCY][bit_index]);
        end
      end

  // stimulus
  integer seed = SEED;

  function automatic logic [59:0] known();
    return {$random(seed), $random(seed)};
  endfunction

  function automatic logic [59:0] unknown_bits();
    logic [59:0] vector = {$random(seed), $random(seed)};
    logic [59:0] mask = {$random(seed), $random(seed)};
    for (int i = 0; i < INPUTS; i++)
      if (mask[i])
        vector[i] = 1'bx;
    return vector;
  endfunction

  task automatic stream(int edges);
    repeat (edges) begin
      q = known();
      @(negedge clk);
    end
  endtask

  task automatic reset_known(int edges);
    rst_n = 1'b0;
    stream(edges);
    rst_n = 1'b1;
  endtask

  task automatic reset_unknown(int edges);
    rst_n = 1'b0;
    repeat (edges) begin
      q = unknown_bits();
      @(negedge clk);
    end
    rst_n = 1'b1;
  endtask

  initial begin
    if (dut.LATENCY != LATENCY)
      $fatal(1, "decoder LATENCY is %0d, the bench assumes %0d", dut.LATENCY, LATENCY);

    // power-up with q unknown and changing
    rst_n = 1'b0;
    q = 'x;
    @(negedge clk);
    checking = 1'b1;
    q = 'z;
    @(negedge clk);
    reset_unknown(3);

    // resets in the middle of a running stream
    stream(4 * LATENCY);
    reset_known(1);
    stream(2 * LATENCY);
    reset_unknown(1);
    stream(LATENCY - 1);
    reset_known(2);
    stream(LATENCY + 1);
    reset_unknown(LATENCY + 2);
    stream(2 * LATENCY);
    reset_known(LATENCY);
    stream(4 * LATENCY);

    $display("decoder.unknown_outputs = %0d", unknown);
    $display("decoder.reset_compared_bits = %0d", compared);
    $finish;
  end

endmodule
