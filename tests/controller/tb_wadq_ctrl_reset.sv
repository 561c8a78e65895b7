// Controller reset test
`timescale 1ns/1ps

module tb_wadq_ctrl_reset;

  logic        clk = 1'b1;
  logic        rst_n, en, comp;
  logic [1:0]  mode;
  logic [3:0]  di, dq;
  logic [15:0] ch, pol;
  logic [5:0]  trim1, trim2;
  logic        cmpclk, swap, drven, refen, ready, fault;

  wadq_ctrl dut (.*);

  localparam int STARTUP_LIMIT = 160;
  localparam int RELEASE_EDGES = 3;

  integer checks, unknowns;
  logic [63:0] outputs;
  logic [2:0]  release_registers;

  always #5 clk = ~clk;

  // Count unknown output bits and release registers
  task automatic check(input string step);
    outputs = {ch, pol, trim1, trim2, cmpclk, swap, drven, refen, ready, fault};
    release_registers = {dut.release_sync, dut.trim_reset_n};
    checks = checks + 1;
    for (int bit_number = 0; bit_number < 58; bit_number++)
      if ($isunknown(outputs[bit_number]))
        unknowns = unknowns + 1;
    for (int bit_number = 0; bit_number < 3; bit_number++)
      if ($isunknown(release_registers[bit_number]))
        unknowns = unknowns + 1;
    if ($isunknown(release_registers))
      $display("reset: unknown release register after %s at %0t ns: %b", step, $time, release_registers);
    if ($isunknown(outputs) && unknowns <= 58)
      $display("reset: unknown output after %s at %0t ns: ch %b pol %b trim %b %b cmpclk %b swap %b drven %b refen %b ready %b fault %b",
               step, $time, ch, pol, trim1, trim2, cmpclk, swap, drven, refen, ready, fault);
  endtask

  // Wait for READY within the start-up limit, checking every edge
  task automatic check_startup(input string step, input int limit);
    int edges;
    edges = 0;
    while (ready !== 1'b1 && edges < limit) begin
      check_edges(step, 1);
      edges = edges + 1;
    end
    if (ready !== 1'b1) begin
      $display("reset: READY is not up %0d cycles after %s", limit, step);
      $fatal(1);
    end
    $display("reset: READY %0d cycles after %s", edges, step);
    check_edges(step, 4);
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
    {en, comp, di, dq, mode} = 'x;
    #1;
    check("power-up");
    check_edges("power-up", 4);

    // Release with enable low
    @(posedge clk);
    #1;
    rst_n = 1'b1;
    en    = 1'b0;
    {comp, di, dq, mode} = '0;
    check_edges("release", 3);

    // Enable with known inputs, through the trim and into normal operation
    @(posedge clk);
    #1;
    en = 1'b1;
    di = 4'd4;
    dq = 4'd4;
    check_startup("enable", STARTUP_LIMIT);

    // Reset during normal operation, every other input unknown
    @(posedge clk);
    #1;
    rst_n = 1'b0;
    {en, comp, di, dq, mode} = 'x;
    #1;
    check("reset in operation");
    check_edges("reset in operation", 3);

    // Release with enable already high: the trim starts once both domains are free
    @(posedge clk);
    #1;
    en = 1'b1;
    {comp, di, dq} = '0;
    mode = 2'd2;
    check_edges("reset with enable high", 2);
    @(posedge clk);
    #1;
    rst_n = 1'b1;
    check_startup("release with enable high", STARTUP_LIMIT + RELEASE_EDGES);

    $display("reset: checks = %0d", checks);
    $display("reset: unknowns = %0d", unknowns);
    $finish;
  end

endmodule
