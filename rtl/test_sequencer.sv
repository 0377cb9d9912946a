// Production test sequencer

`timescale 1ns / 1ps

module test_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic start,
    input  logic uv,
    input  logic ov,
    output logic tload,
    output logic busy,
    output logic done,
    output logic pass
);

  typedef enum logic [1:0] {
    IDLE,
    UNLOADED,
    LOADED,
    RELEASED
  } state_t;

  // Two flops per asynchronous input, and a third on start for its edge
  logic [1:0] uv_sync, ov_sync;
  logic [2:0] start_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      uv_sync    <= 2'b00;
      ov_sync    <= 2'b00;
      start_sync <= 3'b000;
    end else begin
      uv_sync    <= {uv_sync[0], uv};
      ov_sync    <= {ov_sync[0], ov};
      start_sync <= {start_sync[1:0], start};
    end
  end

  logic start_edge, in_window;
  assign start_edge = start_sync[1] & ~start_sync[2];
  assign in_window  = ~uv_sync[1] & ~ov_sync[1];

  // Step the test load and collect the three samples
  state_t     state;
  logic [3:0] count;
  logic       all_in;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      count  <= 4'd0;
      all_in <= 1'b0;
      tload  <= 1'b0;
      busy   <= 1'b0;
      done   <= 1'b0;
      pass   <= 1'b0;
    end else if (state == IDLE) begin
      if (start_edge) begin
        state  <= UNLOADED;
        count  <= 4'd0;
        all_in <= 1'b1;
        busy   <= 1'b1;
        done   <= 1'b0;
        pass   <= 1'b0;
      end
    end else begin
      count <= count + 4'd1;
      if (count == 4'd15) begin
        all_in <= all_in & in_window;
        case (state)
          UNLOADED: begin
            state <= LOADED;
            tload <= 1'b1;
          end
          LOADED: begin
            state <= RELEASED;
            tload <= 1'b0;
          end
          default: begin
            state <= IDLE;
            busy  <= 1'b0;
            done  <= 1'b1;
            pass  <= all_in & in_window;
          end
        endcase
      end
    end
  end

endmodule
