// Power-up offset calibration of the weaktherm sensor loop.

module weaktherm_cal #(
  parameter int WAIT_CYCLES   = 4,  // after RDY, for the DAC reference to settle from its pre-charge
  parameter int SETTLE_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,     // EN from the pad, asynchronous
  input  logic       rdy,       // supply, bias and headroom ready, asynchronous
  input  logic       cmp,       // latch decision, valid at the rising edge after STROBE
  output logic       cal,
  output logic       cal_n,
  output logic       ota_rst,
  output logic       strobe,
  output logic       div_en,
  output logic [5:0] trim,
  output logic       done
);

  typedef enum logic [1:0] {
    WAIT,
    SEARCH,
    SETTLE,
    READY
  } state_t;

  // RESET AND SYNCHRONISER
  // Any fall of EN or RDY clears every register at once, and the release waits two clock edges.
  logic arst_n;
  logic [1:0] sync;

  assign arst_n = rst_n & rdy;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // SEQUENCER AND SEARCH
  state_t state;
  logic [2:0] bit_index;
  logic phase;
  logic [3:0] settle_count;
  logic [2:0] wait_count;
  logic hold_set;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state        <= WAIT;
      trim         <= 6'b100000;
      bit_index    <= 3'd5;
      phase        <= 1'b0;
      settle_count <= '0;
      wait_count   <= '0;
      cal          <= 1'b1;
      cal_n        <= 1'b0;
      div_en       <= 1'b1;
      done         <= 1'b0;
      hold_set     <= 1'b0;
    end else begin
      unique case (state)
        WAIT: begin
          if (sync[1]) wait_count <= wait_count + 3'd1;
          if (sync[1] && wait_count == 3'(WAIT_CYCLES - 1)) begin
            state    <= SEARCH;
            trim     <= 6'b100000;
            phase    <= 1'b0;
            hold_set <= 1'b1;
          end
        end

        SEARCH: begin
          if (!phase) begin
            phase    <= 1'b1;
            hold_set <= 1'b0;
          end else begin
            phase <= 1'b0;
            if (bit_index == 3'd0) begin
              trim[0]  <= ~cmp & trim[0];
              state    <= SETTLE;
              cal      <= 1'b0;
              cal_n    <= 1'b1;
              div_en   <= 1'b0;
            end else begin
              trim[bit_index]        <= ~cmp & trim[bit_index];
              trim[bit_index - 3'd1] <= 1'b1;
              bit_index              <= bit_index - 3'd1;
              hold_set               <= 1'b1;
            end
          end
        end

        SETTLE: begin
          settle_count <= settle_count + 4'd1;
          if (settle_count == 4'(SETTLE_CYCLES - 1)) begin
            state <= READY;
            done  <= 1'b1;
          end
        end

        READY: ;

        default: state <= WAIT;
      endcase
    end
  end

  // HALF-CYCLE CONTROLS
  // OTA_RST is high from the rising edge that sets a trial code to the falling edge after it. It stays low at the
  // hand-over, because once CAL is low the OTA's reset path ties its output, and with it the mirror gates, to VSS.
  // STROBE is high from the falling edge one cycle later to the rising edge that reads CMP, so the latch's reset
  // kick lands while OTA_RST holds the output.
  logic hold_clear;
  logic strobe_set;
  logic strobe_clear;

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) begin
      hold_clear <= 1'b0;
      strobe_set <= 1'b0;
    end else begin
      hold_clear <= hold_set;
      strobe_set <= (state == SEARCH) && phase;
    end
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) strobe_clear <= 1'b0;
    else strobe_clear <= strobe_set;
  end

  assign ota_rst = hold_set & ~hold_clear;
  assign strobe  = strobe_set & ~strobe_clear;

endmodule
