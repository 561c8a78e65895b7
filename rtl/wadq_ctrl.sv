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

  // Selection modes; code 3 selects rotation
  localparam logic [1:0]  MODE_MERGED      = 2'd1;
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
  logic       rotation_sample;
  logic       merged_sample;
  logic       thermometer_sample;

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
  logic       run_ring2_serves_i;
  logic [3:0] run_ring1_code;
  logic [3:0] run_ring2_code;

  always_comb begin
    sample             = phase == RUN || phase == APPLY && count == 4'(APPLY_CYCLES - 1);
    run_ring2_serves_i = ring1_forward == ring2_forward;
    run_ring1_code     = run_ring2_serves_i ? dq : di;
    run_ring2_code     = run_ring2_serves_i ? di : dq;
    merged_sample      = en && sample && mode == MODE_MERGED;
    thermometer_sample = sample && mode == MODE_THERMOMETER;
    rotation_sample    = sample && !merged_sample && !thermometer_sample;
  end

  // Thermometer: cells 0 to m - 1 to +
  function automatic logic [7:0] thermometer(input logic [3:0] code);
    logic [7:0] cells;
    for (int slot = 0; slot < 8; slot++)
      cells[slot] = code > 4'(slot);
    return cells;
  endfunction

  // Merged complex DAC
  // A tree of seven blocks above eight pairs; pair k holds cell k of each ring. Every shaper keeps
  // its state v and a tie toggle, and steps as v(n + 1) = j (v(n) - s(n)). A block's parts stay
  // within -1 to 1 and take two bits each, with the toggle in a fifth. A pair's parts stay within
  // -2 to 2 on i + q even; they are kept as u = (i + q) / 2 and w = (i - q) / 2, each within -1 to
  // 1, and the toggle is stored only where w is 0, as w's spare code 2'b10. Elsewhere the toggle
  // follows from u and w (sign of u, or of -w where u is 0) in every state reachable from reset.
  localparam int BLOCKS = 7;
  localparam int PAIRS  = 8;

  logic signed [1:0] block_i [BLOCKS];
  logic signed [1:0] block_q [BLOCKS];
  logic              block_toggle_low [BLOCKS];
  logic signed [1:0] pair_u [PAIRS];
  logic        [1:0] pair_w [PAIRS];
  logic        [7:0] merged_ch;
  logic              merged_on;

  logic signed [1:0] block_i_next [BLOCKS];
  logic signed [1:0] block_q_next [BLOCKS];
  logic              block_toggle_low_next [BLOCKS];
  logic signed [1:0] pair_u_next [PAIRS];
  logic        [1:0] pair_w_next [PAIRS];
  logic        [7:0] merged_ch_next;
  logic       [15:0] merged_pol;

  // Limiter ties: a part of the other parity than its count, where the halves leave room
  function automatic logic tied(input logic signed [1:0] state, input logic [3:0] count, input logic [3:0] size);
    return count != 4'd0 && count != size && state[0] != count[0];
  endfunction

  // Limiter of one part: the value of the count's parity within +-min(x, size - x) nearest to the state
  // With the state within -1 to 1, a tie is the only case where the nearest value differs from the
  // state, and a part whose count is 0 or size is 0.
  function automatic logic signed [2:0] limit(input logic signed [1:0] state, input logic [3:0] count,
                                              input logic [3:0] size, input logic side_low);
    if (count == 4'd0 || count == size)
      return 3'sd0;
    if (tied(state, count, size))
      return 3'(state) + (side_low ? -3'sd1 : 3'sd1);
    return 3'(state);
  endfunction

  always_comb begin
    logic [3:0]        count_i [2 * BLOCKS + 1];
    logic [3:0]        count_q [2 * BLOCKS + 1];
    logic [3:0]        size;
    logic signed [2:0] s_i, s_q;
    logic              toggle_low, tie_i, tie_q;
    logic              slope_up, negative, tie, toggle;
    logic signed [1:0] u, w, lean;
    logic signed [2:0] next_w;

    // Split the codes down the tree, top block first
    count_i[0] = clamp(di);
    count_q[0] = clamp(dq);
    for (int block = 0; block < BLOCKS; block++) begin
      size = block == 0 ? 4'd8 : block < 3 ? 4'd4 : 4'd2;
      toggle_low = block_toggle_low[block];

      // I part first, then Q, each taking the toggle at a tie
      tie_i = tied(block_i[block], count_i[block], size);
      s_i   = limit(block_i[block], count_i[block], size, toggle_low);
      if (tie_i)
        toggle_low = !toggle_low;
      tie_q = tied(block_q[block], count_q[block], size);
      s_q   = limit(block_q[block], count_q[block], size, toggle_low);
      if (tie_q)
        toggle_low = !toggle_low;

      count_i[2 * block + 1] = 4'((5'(count_i[block]) + 5'(s_i)) >> 1);
      count_q[2 * block + 1] = 4'((5'(count_q[block]) + 5'(s_q)) >> 1);
      count_i[2 * block + 2] = 4'((5'(count_i[block]) - 5'(s_i)) >> 1);
      count_q[2 * block + 2] = 4'((5'(count_q[block]) - 5'(s_q)) >> 1);

      block_i_next[block]         = 2'(s_q - 3'(block_q[block]));
      block_q_next[block]         = 2'(3'(block_i[block]) - s_i);
      block_toggle_low_next[block] = toggle_low;
    end

    // Split each pair into one I and one Q cell
    for (int pair = 0; pair < PAIRS; pair++) begin
      u        = pair_u[pair];
      w        = pair_w[pair] == 2'b10 ? 2'sd0 : pair_w[pair];
      toggle   = pair_w[pair] == 2'b10 ? 1'b0 : pair_w[pair] == 2'b00 ? 1'b1 :
                 u != 2'sd0 ? !u[1] : w[1];
      slope_up = count_i[BLOCKS + pair][0] != count_q[BLOCKS + pair][0];
      lean     = slope_up ? u : w;
      tie      = lean == 2'sd0;
      negative = tie ? !toggle : lean[1];
      if (tie)
        toggle = !toggle;

      // Step the state: slope +1 gives (w, s - u), slope -1 gives (w - s, -u)
      if (slope_up) begin
        pair_u_next[pair] = w;
        next_w = (negative ? -3'sd1 : 3'sd1) - 3'(u);
      end else begin
        pair_u_next[pair] = 2'(3'(w) - (negative ? -3'sd1 : 3'sd1));
        next_w = -3'(u);
      end
      pair_w_next[pair] = next_w == 3'sd0 && !toggle ? 2'b10 : 2'(next_w);

      // Ring 1's cell serves I when the sign agrees with the I part
      merged_ch_next[pair]  = negative != count_i[BLOCKS + pair][0];
      merged_pol[pair]      = merged_ch_next[pair] ? count_i[BLOCKS + pair][0] : count_q[BLOCKS + pair][0];
      merged_pol[pair + 8]  = merged_ch_next[pair] ? count_q[BLOCKS + pair][0] : count_i[BLOCKS + pair][0];
    end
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

  // Merged clock gate
  // The shapers and the merged CH register run only while MERGED is taken, and for one edge after
  // it, which returns them to their reset state for the next entry.
  logic merged_clock_enable;
  logic merged_clock;
`ifndef WADQ_KIT_CLOCK_GATE
  logic merged_enable_latched;
`endif

  assign merged_clock_enable = merged_on || mode == MODE_MERGED;

`ifdef WADQ_KIT_CLOCK_GATE
  sg13g2_lgcp_1 merged_gate (.CLK(selection_clock), .GATE(merged_clock_enable), .GCLK(merged_clock));
`else
  always_latch
    if (!selection_clock)
      merged_enable_latched = merged_clock_enable;

  assign merged_clock = selection_clock & merged_enable_latched;
`endif

  // Merged state
  always_ff @(posedge merged_clock or negedge selection_reset_n) begin
    if (!selection_reset_n) begin
      for (int block = 0; block < BLOCKS; block++) begin
        block_i[block]          <= '0;
        block_q[block]          <= '0;
        block_toggle_low[block] <= 1'b0;
      end
      for (int pair = 0; pair < PAIRS; pair++) begin
        pair_u[pair] <= '0;
        pair_w[pair] <= '0;
      end
      merged_ch <= '1;
    end else if (!merged_sample) begin
      for (int block = 0; block < BLOCKS; block++) begin
        block_i[block]          <= '0;
        block_q[block]          <= '0;
        block_toggle_low[block] <= 1'b0;
      end
      for (int pair = 0; pair < PAIRS; pair++) begin
        pair_u[pair] <= '0;
        pair_w[pair] <= '0;
      end
      merged_ch <= '1;
    end else begin
      for (int block = 0; block < BLOCKS; block++) begin
        block_i[block]          <= block_i_next[block];
        block_q[block]          <= block_q_next[block];
        block_toggle_low[block] <= block_toggle_low_next[block];
      end
      for (int pair = 0; pair < PAIRS; pair++) begin
        pair_u[pair] <= pair_u_next[pair];
        pair_w[pair] <= pair_w_next[pair];
      end
      merged_ch <= merged_ch_next;
    end
  end

  // Merged CH
  // Each pair holds one I and one Q cell, so ring 2's CH is the complement of ring 1's in every
  // mode. Outside the merged mode both rings follow the shared CH register, which stays one flop.
  logic [15:0] selection_ch;

  assign ch = merged_on ? {~merged_ch, merged_ch} : selection_ch;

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
      merged_on     <= 1'b0;
      selection_ch  <= CH_IDLE;
      pol           <= POL_IDLE;
    end else if (!en) begin
      ring1_forward <= 1'b0;
      ring2_forward <= 1'b1;
      ring1_pointer <= '0;
      ring2_pointer <= '0;
      merged_on     <= 1'b0;
      selection_ch  <= CH_IDLE;
      pol           <= POL_IDLE;
    end else if (rotation_sample) begin
      ring1_forward <= !ring2_forward;
      ring2_forward <= ring1_forward;
      ring1_pointer <= moved(ring1_pointer, ring1_forward, clamp(run_ring1_code));
      ring2_pointer <= moved(ring2_pointer, ring2_forward, clamp(run_ring2_code));
      merged_on     <= 1'b0;
      selection_ch  <= run_ring2_serves_i ? 16'hff00 : 16'h00ff;
      pol           <= {taken(ring2_pointer, ring2_forward, run_ring2_code),
                        taken(ring1_pointer, ring1_forward, run_ring1_code)};
    end else if (sample) begin
      // Other modes hold the rotation in its reset state for the next entry
      ring1_forward <= 1'b0;
      ring2_forward <= 1'b1;
      ring1_pointer <= '0;
      ring2_pointer <= '0;
      merged_on     <= merged_sample;
      selection_ch  <= CH_IDLE;
      pol           <= merged_sample ? merged_pol : {thermometer(dq), thermometer(di)};
    end else if (phase == IDLE) begin
      merged_on    <= 1'b0;
      selection_ch <= CH_IDLE;
      pol          <= POL_IDLE;
    end else begin
      merged_on    <= 1'b0;
      selection_ch <= second_ring ? CH_RING2 : CH_RING1;
      pol          <= second_ring ? POL_RING2 : POL_RING1;
    end
  end

endmodule
