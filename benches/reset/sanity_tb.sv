`timescale 1ns/1ps

// Hand-driven sequences through bietap_control, checked cycle by cycle
module sanity_tb;

  localparam realtime PERIOD = 32.0;

  typedef enum int {BELOW, WINDOW, ABOVE} code_t;
  typedef enum int {LOCKS, RUNS_HIGH, RUNS_LOW} release_t;

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b1;
  logic       los = 1'b0;
  logic       q1 = 1'b0, q2 = 1'b0, q3 = 1'b0, q5 = 1'b1, q6 = 1'b1;
  logic       vc_low = 1'b0, vc_high = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_write = 1'b0;
  logic [1:0] band;
  logic       preset, pd_en, hold, inner, en_tap, en_ref, locked, cal_fail;
  logic [7:0] reg_rdata;

  bietap_control dut (
    .clk, .rst_n, .los, .q1, .q2, .q3, .q5, .q6, .vc_low, .vc_high,
    .band, .preset, .pd_en, .hold, .inner, .en_tap, .en_ref, .locked, .cal_fail,
    .reg_addr, .reg_wdata, .reg_write, .reg_rdata
  );

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  // Edge counter
  int edges = 0;
  always @(posedge clk) edges = edges + 1;

  // Checks
  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Guard and monitor stand-in
  //
  // Each band reads a fixed code at vmid and behaves in a fixed way once released. In lock
  // q3 reads high, as it can at a slow corner, and the monitor toggles while preset is high.
  code_t    vmid_code [4];
  release_t release_result [4];
  int       since_release = 0;
  int       bad_guard = 0;
  int       monitor_pulse = 0;

  always @(negedge clk) begin
    vc_low  <= 1'b0;
    vc_high <= 1'b0;
    if (preset) begin
      since_release = 0;
      {q1, q2, q3} <= vmid_code[band] == ABOVE ? 3'b111 : 3'b000;
      {q5, q6}     <= vmid_code[band] == BELOW ? 2'b00 : 2'b11;
      vc_high      <= edges % 3 == 0;
    end else if (pd_en) begin
      since_release++;
      {q1, q2, q3, q5, q6} <= 5'b00111;
      if (since_release >= 3 && release_result[band] == RUNS_HIGH) vc_high <= 1'b1;
      if (since_release >= 3 && release_result[band] == RUNS_LOW)  vc_low  <= 1'b1;
    end
    if (bad_guard > 0) begin
      q5 <= 1'b0;
      bad_guard--;
    end
    if (monitor_pulse > 0) begin
      vc_low <= 1'b1;
      monitor_pulse--;
    end
  end

  // Invariants, counted only when broken
  realtime quiet_since = 0.0;
  logic [3:0] last_analog = 4'bxxxx;

  always @(en_tap or en_ref) begin
    if (en_tap && en_ref) check(1'b0, "en_tap and en_ref high together");
    if (!en_tap && !en_ref) quiet_since = $realtime;
    else quiet_since = 1.0e12;
  end

  // Disable first: band, preset and a rising pd_en move only after two cycles with both gates
  // shut, whether a search, a register write, rst_n or los moved them. pd_en may fall at once
  // under rst_n or los, because that only resets the PFD.
  logic halt_drop;

  always @(band or preset or pd_en) begin
    halt_drop = {band, preset} == last_analog[3:1] && last_analog[0] && !pd_en && (!rst_n || los);
    if (!$isunknown(last_analog) && !halt_drop)
      check(!en_tap && !en_ref && $realtime - quiet_since >= 2 * PERIOD - 0.001,
            $sformatf("band, preset or pd_en moved %0.1f ns after the gates shut", $realtime - quiet_since));
    last_analog = {band, preset, pd_en};
  end

  // pd_en low under rst_n and los, and not again high before the sequencer has reset
  bit pd_en_rose = 1'b0;

  always @(posedge pd_en) pd_en_rose = 1'b1;

  always @(rst_n or los) begin
    #0.1;
    if (!rst_n || los) check(!pd_en, "rst_n and los drop pd_en at once");
  end

  always @(negedge clk) begin
    if (hold && !locked) check(1'b0, "hold high outside lock");
    if ((en_tap || en_ref) && !locked) check(1'b0, "an output enabled outside lock");
    if (preset && pd_en) check(1'b0, "preset and pd_en high together");
  end

  // Helpers
  task automatic tick(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic write_reg(input logic [1:0] address, input logic [7:0] data);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [1:0] address, output logic [7:0] data);
    reg_addr = address;
    #0.1;
    data = reg_rdata;
  endtask

  task automatic set_bands(input code_t c0, c1, c2, c3, input release_t r0, r1, r2, r3);
    vmid_code      = '{c0, c1, c2, c3};
    release_result = '{r0, r1, r2, r3};
  endtask

  task automatic wait_locked(input int limit, output int taken);
    int start;
    start = edges;
    while (!locked && edges - start < limit) begin
      @(posedge clk);
      #1;
    end
    taken = edges - start;
  endtask

  task automatic wait_relocked(input int limit, output int taken);
    wait (!locked);
    wait_locked(limit, taken);
  endtask

  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    tick(3);
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // CTRL fields: enable, mode[2:1], band_force, band[5:4], relock
  function automatic logic [7:0] ctrl(input logic [1:0] mode, input logic force_band,
                                      input logic [1:0] start, input logic relock);
    return {1'b0, relock, start, force_band, mode, 1'b1};
  endfunction

  logic [7:0] value;
  int taken, mark, release_edge;
  logic [1:0] band_before;

  initial begin
    set_bands(BELOW, BELOW, WINDOW, WINDOW, LOCKS, LOCKS, RUNS_HIGH, LOCKS);

    // Reset values
    #1;
    rst_n = 1'b0;
    tick(3);
    check(!en_tap && !en_ref && !locked && !cal_fail, "enables and status low in reset");
    read_reg(2'd0, value); check(value == 8'h11, $sformatf("CTRL reset value %02h", value));
    read_reg(2'd2, value); check(value == 8'd12, $sformatf("SETTLE reset value %0d", value));
    read_reg(2'd3, value); check(value == 8'd16, $sformatf("LOCKCNT reset value %0d", value));
    check(preset && !pd_en && !hold && band == 2'd1, "safe state in reset");

    // Normal search: band 1 below, band 2 released but vctrl runs high, band 3 locks
    @(negedge clk);
    rst_n = 1'b1;
    mark = edges;
    wait (preset && band == 2'd2);
    check(edges - mark == 15, $sformatf("first band read took %0d edges", edges - mark));
    wait (!preset);
    release_edge = edges;
    #0.1;
    check(band == 2'd2 && pd_en && inner, "band 2 released with inner thresholds");
    check(edges - mark == 25, $sformatf("second band read ended at edge %0d", edges - mark));
    wait (preset);
    #0.1;
    check(band == 2'd3 && !pd_en, "vc_high moved the search to band 3");
    check(edges - release_edge == 13, $sformatf("failed release took %0d edges", edges - release_edge));
    wait_locked(200, taken);
    check(locked && en_tap && !en_ref && !inner && !hold && !preset && pd_en && band == 2'd3,
          "locked in band 3 with the taps enabled and outer thresholds");
    check(edges - mark == 76, $sformatf("cold start took %0d edges", edges - mark));
    read_reg(2'd1, value);
    check(value == {3'd5, 2'd3, 1'b0, 1'b0, 1'b1}, $sformatf("STATUS in lock %02h", value));

    // One bad guard sample is tolerated, two in a row lose lock
    bad_guard = 1;
    tick(6);
    check(locked && en_tap, "one bad guard sample keeps lock");
    bad_guard = 2;
    @(negedge en_tap);
    mark = edges;
    check(!locked && !en_ref, "two bad samples clear locked with the taps");
    check(!preset && pd_en && band == 2'd3, "nothing moves with the enables");
    wait (preset);
    #0.1;
    check(edges - mark == 2, $sformatf("preset rose %0d edges after the enables fell", edges - mark));
    check(band == 2'd3 && !pd_en && !hold, "search restarts in the current band");
    wait_locked(200, taken);
    check(locked && band == 2'd3, "relocked in band 3");

    // A monitor output loses lock at once
    monitor_pulse = 1;
    @(negedge en_tap);
    check(!locked, "vc_low cleared locked");
    wait_locked(200, taken);

    // Bypass and back
    write_reg(2'd0, ctrl(2'd1, 1'b0, 2'd1, 1'b0));
    tick(1);
    check(!en_tap && !en_ref, "en_tap fell on the edge after the write");
    tick(1);
    check(!en_tap && !en_ref, "both enables low for a second cycle");
    tick(1);
    check(en_ref && !en_tap, "en_ref rose two edges after en_tap fell");
    check(locked && pd_en && !preset, "the loop keeps tracking in bypass");
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd1, 1'b0));
    tick(1);
    check(!en_tap && !en_ref, "en_ref fell on the edge after the write");
    tick(1);
    check(!en_tap && !en_ref, "both enables low for a second cycle");
    tick(1);
    check(en_tap && !en_ref, "en_tap rose two edges after en_ref fell");

    // Hold in lock only, and never through a search
    write_reg(2'd0, ctrl(2'd2, 1'b0, 2'd1, 1'b0));
    tick(1);
    check(hold && en_tap && locked, "hold in lock");
    bad_guard = 2;
    @(negedge en_tap);
    check(!hold, "hold fell with the enables");
    while (!locked) begin
      @(negedge clk);
      if (hold && !locked) check(1'b0, "hold high during a search");
    end
    tick(1);
    check(hold, "hold returns once locked");
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd1, 1'b0));

    // Relock from the start band
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd1, 1'b1));
    mark = edges;
    read_reg(2'd0, value);
    check(value[6], "relock pending reads back");
    @(negedge en_tap);
    check(edges - mark == 1, "relock dropped the taps on the next edge");
    mark = edges;
    wait (preset);
    check(edges - mark == 2 && band == 2'd1, "relock preset band 1 two edges later");
    read_reg(2'd0, value);
    check(!value[6], "relock clears itself");
    wait_locked(200, taken);
    check(band == 2'd3, "relocked in band 3 after relock");

    // Reset while locked two bands above the reset band, mid-cycle
    write_reg(2'd2, 8'd20);
    @(negedge clk);
    #3;
    rst_n = 1'b0;
    #0.1;
    check(!en_tap && !en_ref && !locked, "reset drops the enables and locked at once");
    read_reg(2'd2, value);
    check(value == 8'd12, "registers take their reset values at once");
    check(band == 2'd3 && !preset && !pd_en, "band and preset held at the reset, pd_en dropped");
    mark = edges;
    pd_en_rose = 1'b0;
    wait (preset);
    check(edges - mark == 3 && band == 2'd1 && !pd_en && !hold && !pd_en_rose,
          $sformatf("reset reached band, preset and pd_en %0d edges later", edges - mark));
    tick(2);
    @(negedge clk);
    rst_n = 1'b1;
    wait_locked(200, taken);
    check(locked && band == 2'd3, "relocked after reset");

    // Reset asserted just before an edge
    @(posedge clk);
    #(PERIOD - 1);
    rst_n = 1'b0;
    mark = edges;
    wait (preset);
    check(edges - mark == 3, "reset 1 ns before an edge reaches the sequencer on the third");
    @(negedge clk);
    rst_n = 1'b1;
    wait_locked(200, taken);

    // los with the clock stopped: the gates drop at once, registers stay, and the sequencer
    // takes its reset on the third edge after the clock returns
    write_reg(2'd2, 8'd10);
    write_reg(2'd0, ctrl(2'd1, 1'b0, 2'd1, 1'b0));
    tick(4);
    check(en_ref, "bypass before the stop");
    @(negedge clk);
    clock_on = 1'b0;
    #5;
    los = 1'b1;
    #0.1;
    check(!en_tap && !en_ref && !locked, "los drops the gates and locked at once");
    check(band == 2'd3 && !preset && !pd_en, "band and preset held while the clock is stopped, pd_en dropped");
    read_reg(2'd2, value);
    check(value == 8'd10, "SETTLE kept through los");
    read_reg(2'd0, value);
    check(value[2:1] == 2'd1, "mode kept through los");
    #200;
    check(band == 2'd3 && !preset && !pd_en, "band and preset held through the stop, pd_en low");
    mark = edges;
    pd_en_rose = 1'b0;
    clock_on = 1'b1;
    #40;
    los = 1'b0;
    wait (preset);
    check(edges - mark == 3 && band == 2'd1 && !pd_en && !pd_en_rose,
          $sformatf("los reached band and preset %0d edges after the clock returned, pd_en low throughout",
                    edges - mark));
    tick(4);
    read_reg(2'd1, value);
    check(value[2], "los_seen set");
    write_reg(2'd1, 8'h04);
    read_reg(2'd1, value);
    check(!value[2], "los_seen cleared by writing 1");
    wait_locked(200, taken);
    tick(3);
    check(locked && en_ref && !en_tap, "bypass again after the reference returned");
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd1, 1'b0));
    write_reg(2'd2, 8'd12);
    tick(4);

    // Disable and enable
    write_reg(2'd0, 8'h10);
    @(negedge en_tap);
    mark = edges;
    wait (preset);
    #0.1;
    check(edges - mark == 2 && !pd_en, "disable presets two edges after the taps fell");
    tick(2);
    read_reg(2'd1, value);
    check(value[7:5] == 3'd0 && !en_tap && !locked, "idle while disabled");
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd1, 1'b0));
    wait_locked(200, taken);
    check(locked, "locks again once enabled");

    // Shorter SETTLE and LOCKCNT
    write_reg(2'd2, 8'd4);
    write_reg(2'd3, 8'd3);
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd3, 1'b1));
    wait (preset);
    wait (!preset);
    mark = edges;
    wait_locked(200, taken);
    check(edges - mark == 7, $sformatf("SETTLE 4 and LOCKCNT 3 locked %0d edges after release", edges - mark));
    write_reg(2'd2, 8'd12);
    write_reg(2'd3, 8'd16);

    // cal_fail: band 1 below, band 2 above, so band 1 would be tried twice
    set_bands(BELOW, BELOW, ABOVE, WINDOW, LOCKS, LOCKS, LOCKS, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd1, 1'b1));
    wait (cal_fail);
    check(band == 2'd2 && preset && !pd_en && !en_tap && !en_ref && !locked,
          "a band tried twice sets cal_fail with the outputs off");
    read_reg(2'd1, value);
    check(value[7:5] == 3'd6 && value[1], "STATUS shows the failure");
    tick(20);
    check(cal_fail && band == 2'd2 && preset, "the failure holds");

    // cal_fail: band 2 above, band 1 below
    set_bands(WINDOW, BELOW, ABOVE, WINDOW, LOCKS, LOCKS, LOCKS, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd2, 1'b1));
    wait (!cal_fail);
    wait (cal_fail);
    check(band == 2'd1 && preset && !pd_en, "a band tried twice the other way sets cal_fail");

    // cal_fail: the fastest band reads above
    set_bands(ABOVE, WINDOW, WINDOW, WINDOW, LOCKS, LOCKS, LOCKS, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd0, 1'b1));
    wait (!cal_fail);
    wait (cal_fail);
    check(band == 2'd0, "leaving the band range sets cal_fail");

    // The slowest band reads below, as a line stopped in it can, and tries band 2
    set_bands(WINDOW, WINDOW, WINDOW, BELOW, LOCKS, LOCKS, LOCKS, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd3, 1'b1));
    wait (!cal_fail);
    wait_relocked(200, taken);
    check(locked && band == 2'd2, "band 3 reading below moved the search to band 2");

    // cal_fail: a reference below the range, band 3 and band 2 both below
    set_bands(BELOW, BELOW, BELOW, BELOW, LOCKS, LOCKS, LOCKS, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd3, 1'b1));
    wait (cal_fail);
    check(band == 2'd2 && preset && !pd_en, "band 3 and band 2 below set cal_fail");

    // cal_fail: a forced band that runs high after release
    set_bands(WINDOW, WINDOW, WINDOW, WINDOW, LOCKS, LOCKS, RUNS_HIGH, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b1, 2'd2, 1'b0));
    wait (!cal_fail);
    wait (cal_fail);
    check(band == 2'd2, "a forced band never moves");

    // vc_low after release moves to the next faster band
    set_bands(BELOW, WINDOW, WINDOW, WINDOW, LOCKS, LOCKS, RUNS_LOW, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b0, 2'd2, 1'b1));
    wait (!cal_fail);
    wait_relocked(200, taken);
    check(locked && band == 2'd1, "vc_low moved the search from band 2 to band 1");

    // Forced band that locks, then a write of another forced band
    set_bands(WINDOW, WINDOW, WINDOW, WINDOW, LOCKS, LOCKS, LOCKS, LOCKS);
    write_reg(2'd0, ctrl(2'd0, 1'b1, 2'd0, 1'b0));
    wait_relocked(200, taken);
    check(locked && band == 2'd0, "forced band 0 locks");
    write_reg(2'd0, ctrl(2'd0, 1'b1, 2'd3, 1'b0));
    mark = edges;
    @(negedge en_tap);
    mark = edges;
    wait (preset);
    check(edges - mark == 2 && band == 2'd3, "a new forced band waits two edges after the taps fell");
    wait_relocked(200, taken);
    check(locked && band == 2'd3, "forced band 3 locks");

    $display("sanity: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "bietap_control sanity bench failed");
    $finish;
  end

  initial begin
    #2000000;
    $fatal(1, "sanity bench timed out");
  end

endmodule
