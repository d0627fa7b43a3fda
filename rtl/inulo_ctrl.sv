// Inulo calibration controller
`timescale 1ns / 1ps

module inulo_ctrl (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       supply_ok,
    input  logic       cmp,
    output logic       cal,
    output logic       clamp,
    output logic       strobe,
    output logic [4:0] code,
    output logic       rdy
);

  localparam int WaitCycles = 32;
  localparam int SettleCycles = 16;

  typedef enum logic [2:0] {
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
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= BiasWait;
      count     <= '0;
      bit_index <= 3'd4;
      cal       <= 1'b1;
      clamp     <= 1'b1;
      strobe    <= 1'b0;
      code      <= '0;
      rdy       <= 1'b0;
    end else if (!supply_good && phase != Done) begin
      // restart the search while the supply is low
      phase     <= BiasWait;
      count     <= '0;
      bit_index <= 3'd4;
      cal       <= 1'b1;
      clamp     <= 1'b1;
      strobe    <= 1'b0;
      code      <= '0;
    end else begin
      case (phase)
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
          count <= '0;
          phase <= Settle;
        end

        Settle: begin
          if (count == 6'(SettleCycles - 1)) begin
            rdy   <= 1'b1;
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
