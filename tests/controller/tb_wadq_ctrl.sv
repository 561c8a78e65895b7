// Controller testbench against the reference vectors
`timescale 1ns/1ps

module tb_wadq_ctrl;

  logic        clk = 1'b1;
  logic        rst_n, en, comp;
  logic [1:0]  mode;
  logic [3:0]  di, dq;
  logic [15:0] ch, pol;
  logic [5:0]  trim1, trim2;
  logic        cmpclk, swap, drven, refen, ready, fault;

  wadq_ctrl dut (.*);

  integer file, status, row, failures, unknowns;
  string  line, path;
  logic [15:0] x_rst_n, x_en, x_di, x_dq, x_comp, x_mode, x_ch, x_pol, x_trim1, x_trim2;
  logic [15:0] x_cmpclk, x_swap, x_drven, x_refen, x_ready, x_fault;
  logic [63:0] got, want;

  always #5 clk = ~clk;

  initial begin
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("controller: no +vectors=FILE given");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("controller: cannot open %s", path);
      $fatal(1);
    end
    row = 0;
    failures = 0;
    unknowns = 0;
    {rst_n, en, comp, di, dq, mode} = '0;

    while (!$feof(file)) begin
      status = $fgets(line, file);
      if (status == 0 || line.len() < 2 || line.substr(0, 0) == "#")
        continue;
      status = $sscanf(line, "%h %h %h %h %h %h %h %h %h %h %h %h %h %h %h %h",
                       x_rst_n, x_en, x_di, x_dq, x_comp, x_mode, x_ch, x_pol, x_trim1, x_trim2,
                       x_cmpclk, x_swap, x_drven, x_refen, x_ready, x_fault);
      if (status != 16) begin
        $display("controller: unreadable vector line: %s", line);
        $fatal(1);
      end

      // Inputs while CLK is high, check after the falling edge
      @(posedge clk);
      #1;
      rst_n = x_rst_n[0];
      en    = x_en[0];
      di    = x_di[3:0];
      dq    = x_dq[3:0];
      comp  = x_comp[0];
      mode  = x_mode[1:0];
      @(negedge clk);
      #2;
      got  = {ch, pol, trim1, trim2, cmpclk, swap, drven, refen, ready, fault};
      want = {x_ch, x_pol, x_trim1[5:0], x_trim2[5:0], x_cmpclk[0], x_swap[0], x_drven[0], x_refen[0], x_ready[0], x_fault[0]};
      if ($isunknown(got))
        unknowns = unknowns + 1;
      if (got !== want) begin
        failures = failures + 1;
        if (failures <= 10)
          $display("controller: vector %0d differs: got ch %h pol %h trim %h %h cmpclk %b swap %b drven %b refen %b ready %b fault %b; want %s",
                   row, ch, pol, trim1, trim2, cmpclk, swap, drven, refen, ready, fault, line);
      end
      row = row + 1;
    end
    $fclose(file);

    if (row == 0) begin
      $display("controller: the vector file holds no vector");
      $fatal(1);
    end
    $display("controller: vectors = %0d", row);
    $display("controller: failures = %0d", failures);
    $display("controller: unknown_outputs = %0d", unknowns);
    $finish;
  end

endmodule
