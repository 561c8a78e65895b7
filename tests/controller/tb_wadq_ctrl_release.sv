// Controller start-up after a reset release at offsets across a clock period
`timescale 1ns/1ps

module tb_wadq_ctrl_release;

  localparam int    OFFSETS        = 20;
  localparam int    STARTUP_EDGES  = 175;
  localparam real   PERIOD         = 10.0;
  localparam real   DECISION_DELAY = 6.0;
  // Trim codes at which each ring's eight cells meet the reference, the trim step, and the
  // comparator offset in codes
  localparam real   RING1_MATCH    = 17.3;
  localparam real   RING2_MATCH    = 14.6;
  localparam real   TRIM_STEP      = 0.005;
  localparam real   OFFSET         = 1.2;

  logic        clk = 1'b1;
  logic        rst_n = 1'b0;
  logic        en = 1'b1;
  logic [1:0]  mode = 2'd0;
  logic        comp = 1'b0;
  logic [3:0]  di = 4'd4;
  logic [3:0]  dq = 4'd4;
  wire  [15:0] ch, pol;
  wire  [5:0]  trim1, trim2;
  wire         cmpclk, swap, drven, refen, ready, fault;

  wadq_ctrl dut (.*);

`ifdef SDF_FILE
  initial $sdf_annotate(`SDF_FILE, dut);
`endif

  always #(PERIOD / 2) clk = ~clk;

  // Comparator: decides a fixed time after CMPCLK rises and resets when it falls
  // OUTIP takes the cells with CH and POL both set, each scaled by its ring's trim.
  real threshold, current;
  int  code, cells;

  always @(posedge cmpclk) begin
    cells = 0;
    for (int bit_number = 0; bit_number < 16; bit_number++)
      cells += int'(ch[bit_number] && pol[bit_number]);
    code = ch[8] ? int'(trim2[4:0]) : int'(trim1[4:0]);
    threshold = (ch[8] ? RING2_MATCH : RING1_MATCH) + (swap ? -OFFSET : OFFSET);
    current = cells * (1.0 + TRIM_STEP * (code - threshold));
    #(DECISION_DELAY);
    if (cmpclk === 1'b1)
      comp = (current < 8.0) ^ swap;
  end

  always @(negedge cmpclk)
    comp = 1'b0;

  // Release times after a falling edge: 0.1 ns apart from 0.75 ns before the next edge to 0.55 ns
  // after it, where the registers' clocks and resets arrive, and six more across the period
  real offsets [OFFSETS] = '{1.5, 3.0, 4.5, 6.0, 7.5, 8.5, 9.25, 9.35, 9.45, 9.55, 9.65, 9.75, 9.85, 9.95,
                             0.05, 0.15, 0.25, 0.35, 0.45, 0.55};
  real offset;

  initial begin
    for (int step = 0; step < OFFSETS; step++) begin
      offset = offsets[step];

      // Reset with enable high, released at the offset after a falling edge
      rst_n = 1'b0;
      repeat (4) @(negedge clk);
      #(offset);
      rst_n = 1'b1;

      repeat (STARTUP_EDGES) @(negedge clk);
      #(PERIOD / 4);
      $display("release: offset %5.2f ns ready %b fault %b trim1 %h trim2 %h", offset, ready, fault, trim1, trim2);
    end
    $display("release: offsets = %0d", OFFSETS);
    $finish;
  end

endmodule
