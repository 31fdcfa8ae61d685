// Start-up calibration of the dartune oscillator trim.
//
// After reset the logic enables the oscillator and the prescaler, waits for the
// core to start, and then runs a 4-bit successive approximation from code 8. Each
// step counts clk_div (the output divided by four) over five 100 MHz reference
// cycles, and a code is kept when the count is at most 50, which is 4.0 GHz.
// A fifth window measures the other code of the final bracket, the code whose
// count is nearer 50 is applied, the prescaler is switched off and cal_done rises.

module dartune_cal (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       clk_div,
  output logic [3:0] trim,
  output logic       osc_en,
  output logic       pre_en,
  output logic       cal_done
);

  localparam int COUNT_BITS   = 6;
  localparam int SUM_BITS     = COUNT_BITS + 1;
  localparam int TARGET       = 50;
  localparam int WAIT_LAST    = 2;
  localparam int WINDOW_LAST  = 4;
  localparam int SEARCH_STEPS = 4;

  // Reset synchroniser

  logic reset_meta, reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // Toggle on clk_div
  // The toggle is the only flop on clk_div (0.65 ns at a 6.2 GHz output), so
  // synthesis gets the library flop with Q_N wired straight back to D.

  logic toggle, toggle_n;

`ifdef SYNTHESIS
  sg13g2_dfrbp_1 toggle_flop (
    .CLK     (clk_div),
    .D       (toggle_n),
    .RESET_B (reset_n),
    .Q       (toggle),
    .Q_N     (toggle_n)
  );
`else
  always_ff @(posedge clk_div or negedge reset_n)
    if (!reset_n) toggle <= 1'b0;
    else          toggle <= ~toggle;

  assign toggle_n = ~toggle;
`endif

  // Window counters on both toggle edges

  logic                  window;
  logic [COUNT_BITS-1:0] count_rise, count_fall;

  dartune_cal_counter #(.WIDTH(COUNT_BITS)) rise_counter (
    .clk     (toggle),
    .reset_n (reset_n),
    .window  (window),
    .count   (count_rise)
  );

  dartune_cal_counter #(.WIDTH(COUNT_BITS)) fall_counter (
    .clk     (toggle_n),
    .reset_n (reset_n),
    .window  (window),
    .count   (count_fall)
  );

  // Count and distance from the target
  // Both counters have stopped for at least one reference cycle when the sum is
  // read, so the crossing needs no handshake.

  logic [SUM_BITS-1:0] count, best_count;
  logic                count_low;

  assign count     = SUM_BITS'(count_rise) + SUM_BITS'(count_fall);
  assign count_low = count <= SUM_BITS'(TARGET);

  function automatic logic [SUM_BITS-1:0] distance(input logic [SUM_BITS-1:0] value);
    return (value > SUM_BITS'(TARGET)) ? value - SUM_BITS'(TARGET) : SUM_BITS'(TARGET) - value;
  endfunction

  // Sequencer

  typedef enum logic [1:0] {WAIT, COUNT, READ, DONE} state_t;

  state_t     state;
  logic [2:0] phase;
  logic [2:0] step;
  logic [3:0] code, best_code, bit_mask;

  // The enables follow the synchronised reset directly, to start the core one
  // cycle earlier. Both terms come from flops, so the gate cannot glitch.
  assign trim   = code;
  assign osc_en = reset_n;
  assign pre_en = reset_n && !cal_done;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state      <= WAIT;
      phase      <= '0;
      step       <= '0;
      code       <= 4'd8;
      bit_mask   <= 4'b1000;
      best_code  <= '0;
      best_count <= '0;
      window     <= 1'b0;
      cal_done   <= 1'b0;
    end else begin
      case (state)
        WAIT: begin
          if (phase == 3'(WAIT_LAST)) begin
            phase  <= '0;
            window <= 1'b1;
            state  <= COUNT;
          end else begin
            phase <= phase + 3'd1;
          end
        end

        COUNT: begin
          if (phase == 3'(WINDOW_LAST)) begin
            phase  <= '0;
            window <= 1'b0;
            state  <= READ;
          end else begin
            phase <= phase + 3'd1;
          end
        end

        // the next code and the next window start on the read edge
        READ: begin
          step <= step + 3'd1;

          if (step < 3'(SEARCH_STEPS - 1)) begin
            code     <= (count_low ? code : code & ~bit_mask) | (bit_mask >> 1);
            bit_mask <= bit_mask >> 1;
            window   <= 1'b1;
            state    <= COUNT;
          end else if (step == 3'(SEARCH_STEPS - 1)) begin
            // Bracket partner: one code up when kept, else one down. Code 15
            // has no partner above, so it is measured again.
            best_code  <= code;
            best_count <= count;
            if (count_low) code <= (code == 4'd15) ? code : code + 4'd1;
            else           code <= code - 4'd1;
            window <= 1'b1;
            state  <= COUNT;
          end else begin
            if (distance(count) >= distance(best_count)) code <= best_code;
            cal_done <= 1'b1;
            state    <= DONE;
          end
        end

        DONE: ;
      endcase
    end

endmodule

// Window counter in one toggle domain. The enable crosses through its own two
// flops, and the first enabled edge loads 1 so no clear is needed between windows.

module dartune_cal_counter #(
  parameter int WIDTH = 6
) (
  input  logic             clk,
  input  logic             reset_n,
  input  logic             window,
  output logic [WIDTH-1:0] count
);

  logic enable_meta, enable, enable_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      enable_meta <= 1'b0;
      enable      <= 1'b0;
      enable_last <= 1'b0;
      count       <= '0;
    end else begin
      enable_meta <= window;
      enable      <= enable_meta;
      enable_last <= enable;
      if (enable && !enable_last) count <= WIDTH'(1);
      else if (enable && count != '1) count <= count + WIDTH'(1);
    end

endmodule
