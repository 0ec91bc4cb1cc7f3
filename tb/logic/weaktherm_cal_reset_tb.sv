`timescale 1ns / 1ps

module weaktherm_cal_reset_tb;

  localparam int CASES = 4;
  localparam real PERIOD = 1000.0;
  localparam real END_TIME = 75000.0;

  // POWER-UP CASES
  // 0: EN and RDY low from power-up, EN rises first
  // 1: EN tied high, RDY rises later
  // 2: RDY high from power-up, EN rises later
  // 3: as 1, with the latch output unknown until its first strobe
  // Every net starts unknown. The inputs are driven 1 ns after power-up, and a fall of RDY at 40 us restarts each case.
  logic clk;
  logic [CASES-1:0] en;
  logic [CASES-1:0] rdy;
  logic [CASES-1:0] cmp;
  logic [CASES-1:0] cal, cal_n, ota_rst, strobe, div_en, done;
  logic [5:0] trim [CASES];

  for (genvar i = 0; i < CASES; i++) begin : power_up
    weaktherm_cal dut (
      .clk    (clk),
      .rst_n  (en[i]),
      .rdy    (rdy[i]),
      .cmp    (cmp[i]),
      .cal    (cal[i]),
      .cal_n  (cal_n[i]),
      .ota_rst(ota_rst[i]),
      .strobe (strobe[i]),
      .div_en (div_en[i]),
      .trim   (trim[i]),
      .done   (done[i])
    );

    // The latch decides a pseudo-random level at each strobe.
    int seed = 5 + i;
    always @(posedge strobe[i]) cmp[i] <= #150 $random(seed);
  end

  initial begin
    #1;
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  initial begin
    #1;
    en = 4'b1010;
    rdy = 4'b0100;
    cmp = 4'bx111;
    #2300 en[0] = 1'b1;
    #1000 rdy[1] = 1'b1;
    rdy[3] = 1'b1;
    #1300 rdy[0] = 1'b1;
    #600 en[2] = 1'b1;
  end

  initial begin
    #40300;
    rdy = 4'b0000;
    #2000;
    rdy = 4'b1111;
  end

  // UNKNOWN OUTPUTS
  // An output bit counts once, however often it is seen unknown.
  int checks = 0;
  logic [11:0] unknown [CASES];
  string names[12] = '{"DONE", "TRIM[0]", "TRIM[1]", "TRIM[2]", "TRIM[3]", "TRIM[4]", "TRIM[5]", "DIV_EN", "STROBE",
                       "OTA_RST", "CAL_N", "CAL"};

  task automatic sample();
    logic [11:0] outputs;
    for (int i = 0; i < CASES; i++) begin
      outputs = {cal[i], cal_n[i], ota_rst[i], strobe[i], div_en[i], trim[i], done[i]};
      for (int b = 0; b < 12; b++) begin
        checks++;
        if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1 && !unknown[i][b]) begin
          unknown[i][b] = 1'b1;
          $display("UNKNOWN %0.1f ns: case %0d, %s is %b", $realtime, i, names[b], outputs[b]);
        end
      end
    end
  endtask

  initial begin
    for (int i = 0; i < CASES; i++) unknown[i] = '0;
    // Every case is in reset from the moment the inputs are driven.
    #1.001;
    sample();
    #0.999;
    forever begin
      sample();
      #(PERIOD / 4.0);
    end
  end

  initial begin : finish
    int total;
    #(END_TIME);
    total = 0;
    for (int i = 0; i < CASES; i++)
      for (int b = 0; b < 12; b++) total += unknown[i][b];
    $display("SUMMARY weaktherm_cal_reset_tb checks %0d unknown_outputs %0d", checks, total);
    $finish;
  end

endmodule
