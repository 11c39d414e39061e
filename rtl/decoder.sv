`timescale 1ns / 1ps

module decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [59:0] q,
  output logic [5:0]  code
);

  localparam int INPUTS = 60;
  localparam int WIDTH = 6;
  localparam int LEVELS = 9;

  // rising edges from the edge that captures q to the edge that presents its count
  localparam int LATENCY = 5;

  typedef logic [8*WIDTH-1:0] heights_t;

  function automatic int height(heights_t heights, int column);
    return heights[8*column +: 8];
  endfunction

  function automatic int fulls(heights_t heights, int column);
    return height(heights, column) / 3;
  endfunction

  // A leftover pair gets a half adder only once every lower column is down to
  // one bit. Earlier half adders only start a ripple that costs levels.
  function automatic int halves(heights_t heights, int column);
    if (height(heights, column) % 3 != 2)
      return 0;
    for (int lower = 0; lower < column; lower++)
      if (height(heights, lower) > 1)
        return 0;
    return 1;
  endfunction

  function automatic int passes(heights_t heights, int column);
    return height(heights, column) - 3 * fulls(heights, column) - 2 * halves(heights, column);
  endfunction

  // column heights at the input of a level
  function automatic heights_t level_heights(int level);
    heights_t heights, next;
    heights = INPUTS;
    for (int step = 0; step < level; step++) begin
      next = '0;
      for (int column = 0; column < WIDTH; column++) begin
        int bits;
        bits = fulls(heights, column) + halves(heights, column) + passes(heights, column);
        if (column > 0)
          bits = bits + fulls(heights, column - 1) + halves(heights, column - 1);
        next[8*column +: 8] = bits;
      end
      heights = next;
    end
    return heights;
  endfunction

  wire [LEVELS-1:0][WIDTH-1:0][INPUTS-1:0] level_in;
  wire [LEVELS-1:0][WIDTH-1:0][INPUTS-1:0] level_out;

  // capture
  logic [INPUTS-1:0] sample;

  always_ff @(posedge clk)
    if (!rst_n)
      sample <= '0;
    else
      sample <= q;

  assign level_in[0] = {{(WIDTH - 1) * INPUTS{1'b0}}, sample};

  // adder levels
  for (genvar level = 0; level < LEVELS; level++) begin : g_level
    localparam heights_t HEIGHTS = level_heights(level);

    for (genvar column = 0; column < WIDTH; column++) begin : g_column
      localparam int FULLS = fulls(HEIGHTS, column);
      localparam int HALVES = halves(HEIGHTS, column);
      localparam int PASSES = passes(HEIGHTS, column);
      localparam int OWN = FULLS + HALVES + PASSES;
      localparam int CARRIES = column > 0 ? fulls(HEIGHTS, column - 1) + halves(HEIGHTS, column - 1) : 0;
      wire [INPUTS-1:0] bits = level_in[level][column];

      // sums of this column, then its passed bits, then the carries from below
      for (genvar i = 0; i < FULLS; i++) begin : g_full
        assign level_out[level][column][i] = bits[3*i] ^ bits[3*i+1] ^ bits[3*i+2];
      end
      if (HALVES > 0) begin : g_half
        assign level_out[level][column][FULLS] = bits[3*FULLS] ^ bits[3*FULLS+1];
      end
      for (genvar i = 0; i < PASSES; i++) begin : g_pass
        assign level_out[level][column][FULLS+HALVES+i] = bits[3*FULLS+2*HALVES+i];
      end

      if (column > 0) begin : g_carry
        localparam int BELOW_FULLS = fulls(HEIGHTS, column - 1);
        wire [INPUTS-1:0] below = level_in[level][column-1];

        for (genvar i = 0; i < BELOW_FULLS; i++) begin : g_full
          assign level_out[level][column][OWN+i] =
            (below[3*i] & below[3*i+1]) | (below[3*i+2] & (below[3*i] ^ below[3*i+1]));
        end
        if (halves(HEIGHTS, column - 1) > 0) begin : g_half
          assign level_out[level][column][OWN+BELOW_FULLS] =
            below[3*BELOW_FULLS] & below[3*BELOW_FULLS+1];
        end
      end

      if (OWN + CARRIES < INPUTS) begin : g_unused
        assign level_out[level][column][INPUTS-1:OWN+CARRIES] = '0;
      end
    end

    // pipeline register after every second level
    if (level % 2 == 1 && level < LEVELS - 1) begin : g_register
      logic [WIDTH-1:0][INPUTS-1:0] stage;

      always_ff @(posedge clk)
        if (!rst_n)
          stage <= '0;
        else
          stage <= level_out[level];

      assign level_in[level+1] = stage;
    end else if (level < LEVELS - 1) begin : g_through
      assign level_in[level+1] = level_out[level];
    end
  end

  // output
  localparam heights_t FINAL = level_heights(LEVELS);

  wire [WIDTH-1:0] count;

  for (genvar column = 0; column < WIDTH; column++) begin : g_count
    if (height(FINAL, column) > 1) begin : g_error
      $error("decoder tree leaves %0d bits in column %0d", height(FINAL, column), column);
    end
    assign count[column] = level_out[LEVELS-1][column][0];
  end

  always_ff @(posedge clk)
    if (!rst_n)
      code <= '0;
    else
      code <= count;

endmodule
