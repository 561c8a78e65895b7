// WADQ selection and trim controller

module wadq_ctrl #(
  parameter int SETTLE_CYCLES = 12,
  parameter int APPLY_CYCLES  = 4,
  parameter int FAULT_SPREAD  = 13
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [3:0]  di,
  input  logic [3:0]  dq,
  input  logic [1:0]  mode,
  input  logic        comp,
  output logic [15:0] ch,
  output logic [15:0] pol,
  output logic [5:0]  trim1,
  output logic [5:0]  trim2,
  output logic        cmpclk,
  output logic        swap,
  output logic        drven,
  output logic        refen,
  output logic        ready,
  output logic        fault
);

  typedef enum logic [2:0] {IDLE, SETTLE, SEARCH, APPLY, RUN} phase_t;

  localparam logic [5:0]  TRIM_MID  = 6'd16;
  localparam logic [15:0] CH_IDLE   = 16'h00ff;
  localparam logic [15:0] POL_IDLE  = 16'h0f0f;

  // Trim selection: the ring under trim serves I at code 8, the other Q at code 4
  localparam logic [15:0] CH_RING1  = 16'h00ff;
  localparam logic [15:0] POL_RING1 = 16'h0fff;
  localparam logic [15:0] CH_RING2  = 16'hff00;
  localparam logic [15:0] POL_RING2 = 16'hff0f;

  // Selection modes; the merged mode is not built, so codes 1 and 3 select rotation
  localparam logic [1:0]  MODE_THERMOMETER = 2'd2;

  // Decision cycles: CMPCLK rises at cycle 4 and COMP is taken at cycle 6, a full period later
  localparam logic [2:0]  CMPCLK_CYCLE   = 3'd4;
  localparam logic [2:0]  DECISION_CYCLE = 3'd6;

  phase_t     phase;
  logic [3:0] count;
  logic [2:0] cycle;
  logic [2:0] bit_index;
  logic       second_ring;
  logic [4:0] trial;
  logic [4:0] first_code;

  // Rotation state by ring: the direction each ring takes at its next sample, and its pointer
  logic       ring1_forward;
  logic       ring2_forward;
  logic [2:0] ring1_pointer;
  logic [2:0] ring2_pointer;
  logic       sample;

  // Codes above full scale
  function automatic logic [3:0] clamp(input logic [3:0] code);
    return code > 4'd8 ? 4'd8 : code;
  endfunction

  // Cells taken from boundary p in direction d
  // A cell is taken when its distance from p along d is below the code. The pointer alone sets the
  // distances, so a new code passes through one comparison to each cell rather than through a
  // rotation, which keeps the selection from glitching.
  function automatic logic [7:0] taken(input logic [2:0] p, input logic d, input logic [3:0] code);
    logic [7:0] cells;
    logic [2:0] distance;
    for (int slot = 0; slot < 8; slot++) begin
      distance = 3'(slot) - p;
      if (!d)
        distance = ~distance;
      cells[slot] = code > {1'b0, distance};
    end
    return cells;
  endfunction

  function automatic logic [2:0] moved(input logic [2:0] p, input logic d, input logic [3:0] cells);
    return d ? p + cells[2:0] : p - cells[2:0];
  endfunction

  // One sample of complex element rotation
  // The ring that served Q serves I next. The directions run through a cycle of four samples, in
  // which the ring that serves I reverses and the other carries on, so the two directions also tell
  // which ring serves I.
  // Thermometer selection is a rotation sample with both pointers at 0, both rings forward and ring 1
  // on I, so it shares the rotation's selection logic rather than add a multiplexer and comparators
  // that would switch with the codes in rotation.
  logic       thermometer;
  logic       run_ring2_serves_i;
  logic [3:0] run_ring1_code;
  logic [3:0] run_ring2_code;
  logic [2:0] run_ring1_pointer;
  logic [2:0] run_ring2_pointer;
  logic       run_ring1_forward;
  logic       run_ring2_forward;

  always_comb begin
    sample             = phase == RUN || phase == APPLY && count == 4'(APPLY_CYCLES - 1);
    thermometer        = mode == MODE_THERMOMETER;
    run_ring2_serves_i = ring1_forward == ring2_forward && !thermometer;
    run_ring1_code     = run_ring2_serves_i ? dq : di;
    run_ring2_code     = run_ring2_serves_i ? di : dq;
    run_ring1_pointer  = thermometer ? 3'd0 : ring1_pointer;
    run_ring2_pointer  = thermometer ? 3'd0 : ring2_pointer;
    run_ring1_forward  = ring1_forward || thermometer;
    run_ring2_forward  = ring2_forward || thermometer;
  end

  // Decision of the running search
  logic       short_of_reference;
  logic [4:0] decided;
  logic [5:0] half_steps;
  logic       railed;
  logic       spread;

  always_comb begin
    short_of_reference = comp ^ swap;
    decided            = short_of_reference ? trial : trial & ~(5'd1 << bit_index);
    half_steps         = {1'b0, first_code} + {1'b0, decided} + 6'd1;
    railed             = decided == 5'd0 || decided == 5'd31 || first_code == 5'd0 || first_code == 5'd31;
    spread             = (first_code > decided ? first_code - decided : decided - first_code) > 5'(FAULT_SPREAD);
  end

  // Falling clock
  // One inverter serves every register: the kit has rising-edge flops only. The flow clones an
  // inverter at every register it drives, which cost a clock buffer's power for each falling-edge
  // register, so the inverter drives only the selection clock gate and the tree is built after it.
  logic clock_fall;

`ifdef WADQ_KIT_CLOCK_GATE
  sg13g2_inv_2 clock_inverter (.A(clk), .Y(clock_fall));
`else
  assign clock_fall = ~clk;
`endif

  // Selection clock, always running
  logic selection_clock;

`ifdef WADQ_KIT_CLOCK_GATE
  sg13g2_lgcp_1 selection_gate (.CLK(clock_fall), .GATE(1'b1), .GCLK(selection_clock));
`else
  assign selection_clock = clock_fall;
`endif

  // Trim clock gate
  // The trim and search registers hold still in normal operation, so their clock stops once READY
  // is up and enable stays high. The latch is open while CLK is high, so the gated clock can't glitch.
  logic trim_clock_enable;
  logic trim_clock;
`ifndef WADQ_KIT_CLOCK_GATE
  logic trim_enable_latched;
`endif

  assign trim_clock_enable = phase != RUN || !en;

`ifdef WADQ_KIT_CLOCK_GATE
  // The flow takes the kit's integrated gate, the same latch and AND gate on the selection clock, so
  // that timing checks the enable against the gate and the clock tree passes through it.
  sg13g2_lgcp_1 trim_gate (.CLK(selection_clock), .GATE(trim_clock_enable), .GCLK(trim_clock));
`else
  always_latch
    if (!selection_clock)
      trim_enable_latched = trim_clock_enable;

  assign trim_clock = selection_clock & trim_enable_latched;
`endif

  // Reset release
  // RST_N clears every register at once. Its release passes two flops, which free the selection
  // registers, and then a third, which frees the trim registers one edge later. The clock tree is not
  // balanced, so the trim registers may be clocked up to 0.7 ns after the selection registers, and a
  // release that reached both on one edge could split them. The three flops run on the trim clock,
  // which runs whenever the trim is in reset, so that they draw nothing in normal operation.
  logic [1:0] release_sync;
  logic       selection_reset_n;
  logic       trim_reset_n;

  always_ff @(posedge trim_clock or negedge rst_n)
    if (!rst_n)
      release_sync <= '0;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign selection_reset_n = release_sync[1];

  always_ff @(posedge trim_clock or negedge rst_n)
    if (!rst_n)
      trim_reset_n <= 1'b0;
    else
      trim_reset_n <= selection_reset_n;

  // Trim sequence
  always_ff @(posedge trim_clock or negedge trim_reset_n) begin
    if (!trim_reset_n) begin
      phase       <= IDLE;
      count       <= '0;
      cycle       <= '0;
      bit_index   <= '0;
      second_ring <= 1'b0;
      trial       <= '0;
      first_code  <= '0;
      trim1       <= TRIM_MID;
      trim2       <= TRIM_MID;
      cmpclk      <= 1'b0;
      swap        <= 1'b0;
      drven       <= 1'b1;
      refen       <= 1'b0;
      ready       <= 1'b0;
      fault       <= 1'b0;
    end else if (!en) begin
      // Stop, and restart from the first search at the next enable
      phase       <= IDLE;
      trim1       <= TRIM_MID;
      trim2       <= TRIM_MID;
      cmpclk      <= 1'b0;
      swap        <= 1'b0;
      drven       <= 1'b1;
      refen       <= 1'b0;
      ready       <= 1'b0;
    end else begin
      unique case (phase)
        IDLE: begin
          phase       <= SETTLE;
          count       <= '0;
          second_ring <= 1'b0;
          trim1       <= TRIM_MID;
          trim2       <= TRIM_MID;
          refen       <= 1'b1;
          drven       <= 1'b1;
          fault       <= 1'b0;
        end

        SETTLE: begin
          refen <= 1'b1;
          count <= count + 4'd1;
          if (count >= 4'd1)
            drven <= 1'b0;
          if (count == 4'(SETTLE_CYCLES - 1)) begin
            phase     <= SEARCH;
            cycle     <= '0;
            bit_index <= 3'd4;
            trial     <= 5'd16;
            swap      <= 1'b0;
            trim1     <= TRIM_MID;
          end
        end

        SEARCH: begin
          refen <= 1'b1;
          if (cycle == 3'd1)
            drven <= 1'b0;
          if (cycle == CMPCLK_CYCLE)
            cmpclk <= 1'b1;
          if (cycle != DECISION_CYCLE) begin
            cycle <= cycle + 3'd1;
          end else begin
            cmpclk <= 1'b0;
            cycle  <= '0;
            if (bit_index != 3'd0) begin
              // Next trial bit
              bit_index <= bit_index - 3'd1;
              trial     <= decided | (5'd1 << (bit_index - 3'd1));
              if (second_ring)
                trim2 <= {1'b0, decided | (5'd1 << (bit_index - 3'd1))};
              else
                trim1 <= {1'b0, decided | (5'd1 << (bit_index - 3'd1))};
            end else if (!swap) begin
              // Same ring again with the comparator inputs exchanged
              first_code <= decided;
              swap       <= 1'b1;
              bit_index  <= 3'd4;
              trial      <= 5'd16;
              if (second_ring)
                trim2 <= TRIM_MID;
              else
                trim1 <= TRIM_MID;
            end else begin
              // Mean of both searches plus half a step: T from the upper bits, H from bit 0
              if (railed || spread)
                fault <= 1'b1;
              swap      <= 1'b0;
              bit_index <= 3'd4;
              trial     <= 5'd16;
              drven     <= 1'b1;
              if (!second_ring) begin
                trim1       <= {half_steps[0], half_steps[5:1]};
                trim2       <= TRIM_MID;
                second_ring <= 1'b1;
              end else begin
                trim2  <= {half_steps[0], half_steps[5:1]};
                phase  <= APPLY;
                count  <= '0;
              end
            end
          end
        end

        APPLY: begin
          count <= count + 4'd1;
          if (count == 4'(APPLY_CYCLES - 1)) begin
            phase <= RUN;
            refen <= 1'b0;
            ready <= 1'b1;
          end else begin
            refen <= 1'b1;
          end
        end

        RUN: ;

        default: phase <= IDLE;
      endcase
    end
  end

  // Cell selection
  // During the trim the selection follows the trim's phase at every edge rather than being written
  // once, so that no single edge can lose it: ring 1 serves I at full scale and ring 2 Q at mid
  // scale, exchanged once ring 1's searches are done. Normal operation starts at the edge that
  // raises READY.
  always_ff @(posedge selection_clock or negedge selection_reset_n) begin
    if (!selection_reset_n) begin
      ring1_forward <= 1'b0;
      ring2_forward <= 1'b1;
      ring1_pointer <= '0;
      ring2_pointer <= '0;
      ch            <= CH_IDLE;
      pol           <= POL_IDLE;
    end else if (!en) begin
      ring1_forward <= 1'b0;
      ring2_forward <= 1'b1;
      ring1_pointer <= '0;
      ring2_pointer <= '0;
      ch            <= CH_IDLE;
      pol           <= POL_IDLE;
    end else if (sample) begin
      if (thermometer) begin
        // Hold the rotation in its reset state for the next entry
        ring1_forward <= 1'b0;
        ring2_forward <= 1'b1;
        ring1_pointer <= '0;
        ring2_pointer <= '0;
      end else begin
        ring1_forward <= !ring2_forward;
        ring2_forward <= ring1_forward;
        ring1_pointer <= moved(ring1_pointer, ring1_forward, clamp(run_ring1_code));
        ring2_pointer <= moved(ring2_pointer, ring2_forward, clamp(run_ring2_code));
      end
      ch  <= run_ring2_serves_i ? 16'hff00 : 16'h00ff;
      pol <= {taken(run_ring2_pointer, run_ring2_forward, run_ring2_code),
              taken(run_ring1_pointer, run_ring1_forward, run_ring1_code)};
    end else if (phase == IDLE) begin
      ch  <= CH_IDLE;
      pol <= POL_IDLE;
    end else begin
      ch  <= second_ring ? CH_RING2 : CH_RING1;
      pol <= second_ring ? POL_RING2 : POL_RING1;
    end
  end

endmodule
