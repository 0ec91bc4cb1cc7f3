`timescale 1ns / 1ps

module weaktherm_cal_tb;

  localparam real PERIOD = 1000.0;
  localparam real HALF = PERIOD / 2.0;
  localparam real LATCH_DELAY = 150.0;  // strobe to a settled SR output
  localparam real OTA_SETTLE = 400.0;   // least time from the release of the OTA output to the strobe
  localparam int FIRST_TRIAL = 6;       // rising edges after release: 2 to synchronise, 4 to wait
  localparam int HANDOVER = FIRST_TRIAL + 12;
  localparam int DONE_EDGE = HANDOVER + 8;
  localparam int EN_INPUT = 0;
  localparam int RDY_INPUT = 1;
  localparam int BOTH_INPUTS = 2;

  // DEVICE UNDER TEST
  logic clk = 1'b0;
  logic en;
  logic rdy;
  logic cmp = 1'b0;
  logic cal, cal_n, ota_rst, strobe, div_en, done;
  logic [5:0] trim;

  weaktherm_cal dut (
    .clk    (clk),
    .rst_n  (en),
    .rdy    (rdy),
    .cmp    (cmp),
    .cal    (cal),
    .cal_n  (cal_n),
    .ota_rst(ota_rst),
    .strobe (strobe),
    .div_en (div_en),
    .trim   (trim),
    .done   (done)
  );

  always #(HALF) clk = ~clk;

  // BENCH STATE
  int edges = 0;                  // rising edges since the last release
  logic [5:0] expected_trim = 6'b100000;
  int ota_pulses = 0;
  int strobe_pulses = 0;
  real rise_at = 0.0;             // last clock edges
  real fall_at = 0.0;
  real ota_rise_at = -1.0e9;
  real strobe_rise_at = -1.0e9;
  real code_at = 0.0;             // last change of TRIM
  real hold_at = 0.0;             // last rise and fall of OTA_RST
  real release_at = 0.0;

  // CHECK COUNT
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ns: %s", $realtime, what);
    end
  endtask

  // OTA AND LATCH MODEL
  // The OTA's input error is its offset plus the DAC's shift, 31.5 codes being the centre. While CAL is high the
  // half-step cell steers one unit towards a lower code, which moves the crossing by half a code. A positive error
  // drives the OTA output above VMID, the latch then decides high, and the logic clears the trial bit.
  real offset_uv = 0.0;
  real lsb_uv = 134.0;
  int seed = 11;

  function automatic real input_error_uv(input logic [5:0] code, input bit calibrating);
    input_error_uv = offset_uv + lsb_uv * (real'(code) - 31.5 - (calibrating ? 0.5 : 0.0));
  endfunction

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  function automatic logic [5:0] nearest_code();
    real best;
    nearest_code = 6'd0;
    best = magnitude(input_error_uv(6'd0, 1'b0));
    for (int code = 1; code < 64; code++) begin
      if (magnitude(input_error_uv(6'(code), 1'b0)) < best) begin
        best = magnitude(input_error_uv(6'(code), 1'b0));
        nearest_code = 6'(code);
      end
    end
  endfunction

  // The decision is unknown when the code moved without an output reset or the output had too little time to settle.
  always @(posedge strobe) begin : latch_decision
    logic decision;
    if (cal !== 1'b1 || ota_rst !== 1'b0 || $isunknown(trim) || hold_at < code_at
        || $realtime - release_at < OTA_SETTLE)
      decision = 1'bx;
    else
      decision = input_error_uv(trim, 1'b1) > 0.0;
    cmp <= #(LATCH_DELAY) decision;
  end

  // The latch is not strobed outside the search, so CMP is left to wander there.
  always @(negedge clk) begin
    if (!(en && rdy) || cal === 1'b0 || edges < FIRST_TRIAL) cmp <= $random(seed);
  end

  // REFERENCE SEQUENCE
  always @(posedge clk) begin : reference
    int decided;
    rise_at = $realtime;
    if (en && rdy) begin
      edges++;
      if (edges > FIRST_TRIAL && edges <= HANDOVER && (edges - FIRST_TRIAL) % 2 == 0) begin
        decided = 5 - (edges - FIRST_TRIAL - 2) / 2;
        if (input_error_uv(expected_trim, 1'b1) > 0.0) expected_trim[decided] = 1'b0;
        if (decided > 0) expected_trim[decided - 1] = 1'b1;
      end
    end
  end

  always @(negedge clk) fall_at = $realtime;

  always @(negedge en or negedge rdy) begin
    edges = 0;
    expected_trim = 6'b100000;
    ota_pulses = 0;
    strobe_pulses = 0;
  end

  // OUTPUTS AGAINST THE REFERENCE
  task automatic expect_bit(input logic actual, input logic expected, input string name);
    check(actual === expected,
          $sformatf("%s is %b, expected %b (edge %0d after release)", name, actual, expected, edges));
  endtask

  task automatic check_reset_outputs(input string when);
    check({cal, cal_n, ota_rst, strobe, div_en, trim, done} === 12'b10_0_0_1_100000_0,
          $sformatf("%s: CAL %b CAL_N %b OTA_RST %b STROBE %b DIV_EN %b TRIM %b DONE %b", when, cal, cal_n, ota_rst,
                    strobe, div_en, trim, done));
  endtask

  task automatic sample(input bit after_rise);
    bit calibrating;
    bit trial;
    bit strobing;
    if (!(en && rdy)) begin
      check_reset_outputs("outputs in reset");
    end else begin
      calibrating = edges < HANDOVER;
      trial = after_rise && edges >= FIRST_TRIAL && edges < HANDOVER && (edges - FIRST_TRIAL) % 2 == 0;
      strobing = !after_rise && edges > FIRST_TRIAL && edges < HANDOVER && (edges - FIRST_TRIAL) % 2 == 1;
      expect_bit(cal, calibrating, "CAL");
      expect_bit(cal_n, !calibrating, "CAL_N");
      expect_bit(div_en, calibrating, "DIV_EN");
      expect_bit(ota_rst, trial, "OTA_RST");
      expect_bit(strobe, strobing, "STROBE");
      expect_bit(done, edges >= DONE_EDGE, "DONE");
      check(trim === expected_trim, $sformatf("TRIM is %b, expected %b (edge %0d after release)", trim, expected_trim,
                                              edges));
    end
  endtask

  always @(posedge clk) begin
    #1;
    sample(1'b1);
  end

  always @(negedge clk) begin
    #1;
    sample(1'b0);
  end

  always @(negedge en or negedge rdy) begin
    #1;
    check_reset_outputs("outputs 1 ns after a fall of EN or RDY");
  end

  // PULSE PLACEMENT
  // Each edge is compared with the time of the last clock edge, so a pulse that moves by a delta or a half cycle fails.
  always @(posedge ota_rst) begin
    check(en && rdy && $realtime == rise_at && cal === 1'b1, "OTA_RST rises on a rising edge while CAL is high");
    ota_rise_at = $realtime;
    hold_at = $realtime;
    ota_pulses++;
  end

  always @(negedge ota_rst) begin
    release_at = $realtime;
    if (en && rdy)
      check($realtime == fall_at && $realtime - ota_rise_at == HALF, "OTA_RST falls on the next falling edge");
  end

  always @(posedge strobe) begin
    check(en && rdy && $realtime == fall_at && $realtime - ota_rise_at == PERIOD + HALF && ota_rst === 1'b0,
          "STROBE rises on the falling edge one cycle after OTA_RST");
    strobe_rise_at = $realtime;
    strobe_pulses++;
  end

  always @(negedge strobe) begin
    if (en && rdy)
      check($realtime == rise_at && $realtime - strobe_rise_at == HALF,
            "STROBE falls on the rising edge that reads CMP");
  end

  always @(trim) begin
    code_at = $realtime;
    if (en && rdy) check($realtime == rise_at, "TRIM changes on a rising edge");
  end

  always @(negedge cal) begin
    if (en && rdy) check($realtime == rise_at && edges == HANDOVER, "CAL falls on the hand-over edge");
  end

  always @(posedge done) begin
    check(en && rdy && $realtime == rise_at && edges == DONE_EDGE,
          $sformatf("DONE rises on rising edge %0d after release, seen at edge %0d", DONE_EDGE, edges));
  end

  always @(negedge done) check(!(en && rdy), "DONE falls only in reset");

  // STIMULUS
  task automatic drop(input int which);
    case (which)
      EN_INPUT: en = 1'b0;
      RDY_INPUT: rdy = 1'b0;
      default: begin
        en = 1'b0;
        #100;
        rdy = 1'b0;
      end
    endcase
  endtask

  // Releases always fall between clock edges, where the bench's own edge count is unambiguous.
  task automatic release_both(input int which);
    if (which == BOTH_INPUTS) begin
      rdy = 1'b1;
      #200;
    end
    en = 1'b1;
    rdy = 1'b1;
  endtask

  task automatic check_run_end(input string what);
    logic [5:0] nearest;
    nearest = nearest_code();
    check(done === 1'b1, $sformatf("%s: DONE is %b at edge %0d", what, done, edges));
    check(trim === nearest, $sformatf("%s: offset %0.2f uV, LSB %0.1f uV: code %0d, nearest %0d", what, offset_uv,
                                      lsb_uv, trim, nearest));
    if (magnitude(offset_uv) <= 31.5 * lsb_uv)
      check(magnitude(input_error_uv(trim, 1'b0)) <= lsb_uv / 2.0,
            $sformatf("%s: residual %0.2f uV beyond half a code", what, input_error_uv(trim, 1'b0)));
    check(ota_pulses == 6 && strobe_pulses == 6, $sformatf("%s: %0d OTA_RST and %0d STROBE pulses", what, ota_pulses,
                                                             strobe_pulses));
  endtask

  bit [63:0] codes_found = '0;

  task automatic calibrate(input real offset, input int which, input string what);
    drop(which);
    #1300;
    offset_uv = offset;
    @(posedge clk);
    #(250 + $unsigned($random(seed)) % 400);
    release_both(which);
    repeat (DONE_EDGE + 2) @(posedge clk);
    #2;
    check_run_end(what);
    if (!$isunknown(trim)) codes_found[trim] = 1'b1;
  endtask

  function automatic real random_offset();
    random_offset = (real'($random(seed) % 40000) + 0.5) / 1000.0 * lsb_uv;
  endfunction

  // A fall of EN or RDY after `fall_edge` rising edges, `phase` ns after that edge, held low for `low_time` ns.
  task automatic restart(input int which, input int fall_edge, input real phase, input real low_time);
    string what;
    what = $sformatf("restart by %s at edge %0d + %0.0f ns, low %0.0f ns", which == EN_INPUT ? "EN" :
                     which == RDY_INPUT ? "RDY" : "EN and RDY", fall_edge, phase, low_time);
    drop(which);
    #1300;
    offset_uv = random_offset();
    @(posedge clk);
    #250;
    release_both(which);
    if (fall_edge == 0) begin
      #(100 + 0.6 * phase);
    end else begin
      repeat (fall_edge) @(posedge clk);
      #(phase);
    end
    drop(which);
    #(low_time);
    offset_uv = random_offset();
    release_both(which);
    repeat (DONE_EDGE + 2) @(posedge clk);
    #2;
    check_run_end(what);
  endtask

  real lsb_choices[3] = '{109.3, 134.0, 184.5};
  real phases[4] = '{0.001, 100.0, 600.0, 999.999};
  real low_times[2] = '{300.0, 2300.0};

  initial begin
    // Power-up: the inputs are unknown until the supply is valid.
    en = 1'bx;
    rdy = 1'bx;
    #1;
    en = 1'b0;
    rdy = 1'b0;

    // OFFSETS ACROSS AND BEYOND THE TRIM RANGE
    // An eighth of a code apart and off the half-code points, so that no offset lies between two nearest codes.
    for (int k = -320; k <= 320; k++) begin
      lsb_uv = lsb_choices[(k + 321) % 3];
      calibrate((real'(k) + 0.5) * lsb_uv / 8.0, k % 2 == 0 ? EN_INPUT : RDY_INPUT,
                $sformatf("offset step %0d", k));
    end
    lsb_uv = 134.0;
    calibrate(12000.0, EN_INPUT, "offset +12 mV");
    calibrate(-12000.0, RDY_INPUT, "offset -12 mV");
    calibrate(31.49 * lsb_uv, EN_INPUT, "offset of +31.49 codes");
    calibrate(-31.49 * lsb_uv, EN_INPUT, "offset of -31.49 codes");
    check(&codes_found, $sformatf("every code found in the sweep, missing %h", ~codes_found));

    // RESTARTS AT EVERY STEP
    // A fall 1 ps after or before a clock edge takes the simulator's race out of the bench, and covers both orders of
    // edge and fall. A fall after edge 0 comes before the first rising edge, after 1 and 2 in the synchroniser, after 3
    // to 5 in the wait, after 6 to 17 in the search (two edges a bit), after 18 to 25 in the settling, and after 26 to
    // 28 once DONE is high.
    for (int which = EN_INPUT; which <= BOTH_INPUTS; which++)
      for (int fall_edge = 0; fall_edge <= DONE_EDGE + 2; fall_edge++)
        foreach (phases[p])
          foreach (low_times[l])
            restart(which, fall_edge, phases[p], low_times[l]);

    $display("SUMMARY weaktherm_cal_tb checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
