// Wake-up sequencer and successive-approximation offset search for the receive channel.
// With code_override high the DAC takes code_in directly and the search is skipped: at the end
// of start-up, or at once if the override rises during the search. While it stays high after
// the search, code follows code_in on every cycle; code always reads the DAC's present code.
`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       wake,
    input  logic       comp,           // 1 when the output is above zero
    input  logic       code_override,  // 1: load code_in, skip the search
    input  logic [5:0] code_in,
    output logic       bias_en,
    output logic       lna_en,
    output logic       comp_en,
    output logic       strobe,
    output logic [5:0] code,
    output logic       half,
    output logic       ready
);

  localparam logic [4:0] StartupCycles = 5'd16;
  localparam logic [4:0] FinishCycles  = 5'd4;
  localparam logic [5:0] MidScale      = 6'd32;

  typedef enum logic [2:0] {
    OFF,
    STARTUP,
    SEARCH,
    FINISH,
    DONE
  } state_t;

  state_t     state;
  logic [4:0] remaining;  // cycles left in this step, less one
  logic [2:0] bit_index;

  // Bits 4 and 3 take the largest trial swings, so they settle for one more cycle.
  function automatic logic [4:0] bit_cycles(input logic [2:0] index);
    return (index == 3'd4 || index == 3'd3) ? 5'd5 : 5'd4;
  endfunction

  // search skipped or cut short: the given code, half unit off, LNA on, then finish
  task automatic take_code_in();
    state     <= FINISH;
    remaining <= FinishCycles - 5'd1;
    strobe    <= 1'b0;
    code      <= code_in;
    half      <= 1'b0;
    lna_en    <= 1'b1;
  endtask

  task automatic power_down();
    state     <= OFF;
    remaining <= '0;
    bit_index <= '0;
    bias_en   <= 1'b0;
    lna_en    <= 1'b0;
    comp_en   <= 1'b0;
    strobe    <= 1'b0;
    code      <= MidScale;
    half      <= 1'b0;
    ready     <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      power_down();
    end else if (!wake) begin
      power_down();
    end else begin
      case (state)
        OFF: begin
          state     <= STARTUP;
          remaining <= StartupCycles - 5'd1;
          bias_en   <= 1'b1;
          comp_en   <= 1'b1;
          code      <= MidScale;
          half      <= 1'b1;
        end

        STARTUP: begin
          if (remaining == '0 && code_override) begin
            take_code_in();
          end else if (remaining == '0) begin
            state     <= SEARCH;
            bit_index <= 3'd5;
            remaining <= bit_cycles(3'd5) - 5'd1;
          end else begin
            remaining <= remaining - 5'd1;
          end
        end

        // MSB first; the MSB trial is already set by the start-up code
        SEARCH: begin
          if (code_override) begin
            take_code_in();
          end else begin
            if (remaining == 5'd1) begin
              strobe <= 1'b1;
            end
            if (remaining == '0) begin
              strobe          <= 1'b0;
              code[bit_index] <= ~comp;
              if (bit_index == 3'd0) begin
                state     <= FINISH;
                remaining <= FinishCycles - 5'd1;
                half      <= 1'b0;
                lna_en    <= 1'b1;
              end else begin
                code[bit_index-3'd1] <= 1'b1;
                bit_index            <= bit_index - 3'd1;
                remaining            <= bit_cycles(bit_index - 3'd1) - 5'd1;
              end
            end else begin
              remaining <= remaining - 5'd1;
            end
          end
        end

        FINISH: begin
          if (code_override) begin
            code <= code_in;
          end
          if (remaining == '0) begin
            state   <= DONE;
            comp_en <= 1'b0;
            ready   <= 1'b1;
          end else begin
            remaining <= remaining - 5'd1;
          end
        end

        DONE: begin
          if (code_override) begin
            code <= code_in;
          end
        end

        default: power_down();
      endcase
    end
  end

endmodule
