// Controller reset test
`timescale 1ns/1ps

module tb_wadq_ctrl_reset;

  logic        clk = 1'b1;
  logic        rst_n, en, comp;
  logic [3:0]  di, dq;
  logic [15:0] ch, pol;
  logic [5:0]  trim1, trim2;
  logic        cmpclk, swap, drven, refen, ready, fault;

  wadq_ctrl dut (.*);

  integer checks, unknowns;
  logic [63:0] outputs;

  always #5 clk = ~clk;

  // Count unknown output bits
  task automatic check(input string step);
    outputs = {ch, pol, trim1, trim2, cmpclk, swap, drven, refen, ready, fault};
    checks = checks + 1;
    for (int bit_number = 0; bit_number < 58; bit_number++)
      if ($isunknown(outputs[bit_number]))
        unknowns = unknowns + 1;
    if ($isunknown(outputs) && unknowns <= 58)
      $display("reset: unknown output after %s at %0t ns: ch %b pol %b trim %b %b cmpclk %b swap %b drven %b refen %b ready %b fault %b",
               step, $time, ch, pol, trim1, trim2, cmpclk, swap, drven, refen, ready, fault);
  endtask

  // Check after each of the next falling edges
  task automatic check_edges(input string step, input int edges);
    repeat (edges) begin
      @(negedge clk);
      #2;
      check(step);
    end
  endtask

  initial begin
    checks = 0;
    unknowns = 0;

    // Power-up: reset asserted before the first edge, every other input unknown
    rst_n = 1'b0;
    {en, comp, di, dq} = 'x;
    #1;
    check("power-up");
    check_edges("power-up", 4);

    // Release with enable low
    @(posedge clk);
    #1;
    rst_n = 1'b1;
    en    = 1'b0;
    {comp, di, dq} = '0;
    check_edges("release", 3);

    // Enable with known inputs, through the trim and into normal operation
    @(posedge clk);
    #1;
    en = 1'b1;
    di = 4'd4;
    dq = 4'd4;
    check_edges("trim", 150);
    if (ready !== 1'b1) begin
      $display("reset: READY is not up 150 cycles after enable");
      $fatal(1);
    end

    // Reset during normal operation, every other input unknown
    @(posedge clk);
    #1;
    rst_n = 1'b0;
    {en, comp, di, dq} = 'x;
    #1;
    check("reset in operation");
    check_edges("reset in operation", 3);

    $display("reset: checks = %0d", checks);
    $display("reset: unknowns = %0d", unknowns);
    $finish;
  end

endmodule
