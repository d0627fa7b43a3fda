// Inulo calibration controller
`timescale 1ns / 1ps

module inulo_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       supply_ok,
    input  logic       cmp,
    input  logic       load,
    input  logic [4:0] code_in,
    output logic       cal,
    output logic       clamp,
    output logic       strobe,
    output logic [4:0] code,
    output logic       rdy,
    output logic       sat
);

  localparam int WaitCycles = 32;
  localparam int SettleCycles = 16;

  typedef enum logic [2:0] {
    Start,
    BiasWait,
    BitSet,
    BitRelease,
    BitStrobe,
    HandOver,
    Settle,
    Done
  } phase_t;

  logic       run;
  logic [1:0] release_sync;
  logic [1:0] supply_sync;
  logic       rst_n;
  logic       supply_good;
  phase_t     phase;
  logic [5:0] count;
  logic [2:0] bit_index;
  logic       stored;

  // Reset synchronizer
  // Only EN and the bias reference reset the controller, so a supply dip that leaves the bias running keeps
  // the code once rdy is high, with no clock needed. A power cycle takes the bias down with it, which resets
  // every register whatever state it powered up in.
  assign run = en & bias_ok;

  always_ff @(posedge clk or negedge run) begin
    if (!run) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign rst_n = release_sync[1];

  // Supply level synchronizer
  // Reset with the release, so a supply already good starts the search on the same edge as before.
  always_ff @(posedge clk or negedge run) begin
    if (!run) supply_sync <= 2'b00;
    else supply_sync <= {supply_sync[0], supply_ok};
  end

  assign supply_good = supply_sync[1];

  // Sequence
  // load and code_in are read once, on the first edge after the release: a stored code skips the
  // search and goes straight to the hand-over. Both are ignored from then until the next reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= Start;
      count     <= '0;
      bit_index <= 3'd4;
      cal       <= 1'b1;
      clamp     <= 1'b1;
      strobe    <= 1'b0;
      code      <= '0;
      rdy       <= 1'b0;
      sat       <= 1'b0;
      stored    <= 1'b0;
    end else if (!supply_good && phase != Done && phase != Start) begin
      // hold the pass off while the supply is low, then search again or hand over the stored code
      count     <= '0;
      bit_index <= 3'd4;
      cal       <= 1'b1;
      clamp     <= 1'b1;
      strobe    <= 1'b0;
      if (stored) begin
        phase <= HandOver;
      end else begin
        phase <= BiasWait;
        code  <= '0;
      end
    end else begin
      case (phase)
        // first cycle of the bias wait
        Start: begin
          if (load) begin
            stored <= 1'b1;
            code   <= code_in;
            phase  <= HandOver;
          end else begin
            count <= 6'd1;
            phase <= BiasWait;
          end
        end

        BiasWait: begin
          if (count == 6'(WaitCycles - 1)) begin
            count           <= '0;
            code[bit_index] <= 1'b1;
            phase           <= BitSet;
          end else begin
            count <= count + 6'd1;
          end
        end

        BitSet: begin
          clamp <= 1'b0;
          phase <= BitRelease;
        end

        BitRelease: begin
          strobe <= 1'b1;
          phase  <= BitStrobe;
        end

        // The latch holds its decision, so cmp is read on the edge that ends the strobe cycle.
        BitStrobe: begin
          strobe <= 1'b0;
          if (cmp) code[bit_index] <= 1'b0;
          if (bit_index == 3'd0) begin
            phase <= HandOver;
          end else begin
            bit_index           <= bit_index - 3'd1;
            code[bit_index-1'b1] <= 1'b1;
            clamp               <= 1'b1;
            phase               <= BitSet;
          end
        end

        HandOver: begin
          cal   <= 1'b0;
          clamp <= 1'b0;
          count <= '0;
          phase <= Settle;
        end

        Settle: begin
          if (count == 6'(SettleCycles - 1)) begin
            rdy   <= 1'b1;
            // every decision went the same way: the offset is at an end of the trim range or past it
            sat   <= !stored && (code == 5'd0 || code == 5'd31);
            phase <= Done;
          end else begin
            count <= count + 6'd1;
          end
        end

        default: phase <= Done;
      endcase
    end
  end

endmodule
