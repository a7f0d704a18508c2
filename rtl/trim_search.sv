// tilecount threshold search

`timescale 1ns / 1ps

module trim_search #(
    parameter int SETTLE_CYCLES = 10,   // 1 us at 10 MHz for bl to settle on the trial code
    parameter int WATCH_CYCLES = 5,     // 500 ns strobe, while out is watched
    parameter int RECOVER_CYCLES = 10,  // 1 us after the strobe returns
    parameter int SYNC_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       out,
    output logic [3:0] code,
    output logic       inj,
    output logic       busy,
    output logic       done
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    WATCH,
    RECOVER
  } state_t;

  state_t state;
  logic [3:0] result;
  logic [1:0] bit_index;
  logic [3:0] count;
  logic       clear;
  logic       caught;
  logic [SYNC_CYCLES-1:0] sync;
  logic       fired;

  // catch the comparator pulse
  // out is the clock here: the pulse is far shorter than a 100 ns clock period. The flag is held
  // clear from the clock domain until the strobe, so only a pulse after the strobe counts.
  always_ff @(posedge out or posedge clear) begin
    if (clear) caught <= 1'b0;
    else caught <= 1'b1;
  end

  // bring the flag into the clock domain
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) sync <= '0;
    else sync <= {sync[SYNC_CYCLES-2:0], caught};
  end

  // step through the four bits from the MSB
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      result <= 4'b0000;
      code <= 4'b1000;
      bit_index <= 2'd3;
      count <= '0;
      clear <= 1'b1;
      inj <= 1'b0;
      fired <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          clear <= 1'b1;
          inj <= 1'b0;
          if (start) begin
            state <= SETTLE;
            result <= 4'b0000;
            code <= 4'b1000;
            bit_index <= 2'd3;
            count <= '0;
            busy <= 1'b1;
            done <= 1'b0;
          end
        end

        SETTLE: begin
          if (count == SETTLE_CYCLES - 1) begin
            state <= WATCH;
            count <= '0;
            clear <= 1'b0;
            inj <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end

        WATCH: begin
          if (count == WATCH_CYCLES - 1) begin
            state <= RECOVER;
            count <= '0;
            inj <= 1'b0;
          end else begin
            count <= count + 1'b1;
          end
        end

        RECOVER: begin
          // A pulse late in the strobe reaches the far end of the synchroniser here.
          if (count == SYNC_CYCLES) fired <= sync[SYNC_CYCLES-1];
          if (count == RECOVER_CYCLES - 1) begin
            count <= '0;
            clear <= 1'b1;

            // keep the trial bit when the injection fired
            if (fired) result[bit_index] <= 1'b1;
            if (bit_index == 2'd0) begin
              state <= IDLE;
              code <= fired ? (result | 4'b0001) : result;
              busy <= 1'b0;
              done <= 1'b1;
            end else begin
              state <= SETTLE;
              code <= (fired ? (result | (4'b0001 << bit_index)) : result) | (4'b0001 << (bit_index - 1'b1));
              bit_index <= bit_index - 1'b1;
            end
          end else begin
            count <= count + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
