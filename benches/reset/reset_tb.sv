`timescale 1ns/1ps

// Reset test of bietap_control: every order of rst_n and los against a running and a stopped clock
module reset_scenario #(
  parameter int ID        = 0,
  parameter bit FROM_LOCK = 1'b0,
  parameter int ORDER     = 0,
  parameter bit STOPPED   = 1'b0,
  parameter bit NEAR_EDGE = 1'b0,
  parameter bit SHORT     = 1'b0
) (
  output logic done
);

  localparam realtime PERIOD = 32.0;
  localparam int      RUN_CYCLES = 150;

  localparam logic [9:0] RESET_PINS = 10'b01_1110_0000;

  // A rst_n falls, B rst_n rises, C los rises, D los falls
  function automatic string order_of(input int index);
    case (index)
      0:       return "AB";
      1:       return "CD";
      2:       return "ABCD";
      3:       return "ACBD";
      4:       return "ACDB";
      5:       return "CABD";
      6:       return "CADB";
      default: return "CDAB";
    endcase
  endfunction

  // Output ports in the order of unknown_now
  function automatic string port_name(input int index);
    case (index)
      0:       return "band";
      1:       return "preset";
      2:       return "pd_en";
      3:       return "hold";
      4:       return "inner";
      5:       return "en_tap";
      6:       return "en_ref";
      7:       return "locked";
      8:       return "cal_fail";
      default: return "reg_rdata";
    endcase
  endfunction

  logic       clk = 1'b0;
  logic       clock_on = 1'b1;
  logic       rst_n = 1'b1;
  logic       los = 1'b0;
  logic [1:0] reg_addr = 2'd0;
  logic [1:0] band;
  logic       preset, pd_en, hold, inner, en_tap, en_ref, locked, cal_fail;
  logic [7:0] reg_rdata;

  // Guard in its window and the monitor quiet, so the loop locks in the start band
  bietap_control dut (
    .clk, .rst_n, .los,
    .q1(1'b0), .q2(1'b0), .q3(1'b0), .q5(1'b1), .q6(1'b1), .vc_low(1'b0), .vc_high(1'b0),
    .band, .preset, .pd_en, .hold, .inner, .en_tap, .en_ref, .locked, .cal_fail,
    .reg_addr, .reg_wdata(8'd0), .reg_write(1'b0), .reg_rdata
  );

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  // Every register is read in turn
  always @(negedge clk) reg_addr <= reg_addr + 2'd1;

  function automatic logic [9:0] unknown_now();
    return {$isunknown(reg_rdata), $isunknown(cal_fail), $isunknown(locked), $isunknown(en_ref),
            $isunknown(en_tap), $isunknown(inner), $isunknown(hold), $isunknown(pd_en),
            $isunknown(preset), $isunknown(band)};
  endfunction

  // Sampling
  //
  // During reset (rst_n low or los high) the enables and status pins are sampled every
  // nanosecond. Every output is sampled half a nanosecond after each clock edge from the
  // third rising edge after the last release, one edge before the synchronizers let go.
  logic [9:0] unknown = '0;
  logic       checking = 1'b0;

  always #1 if (!rst_n || los) unknown |= unknown_now() & RESET_PINS;

  // Disable first: band, preset and a rising pd_en move only after both enables have been
  // low for two cycles, under rst_n and los alike. pd_en may fall at once under rst_n or los.
  realtime    quiet_since = 0.0;
  logic [3:0] last_analog = 4'bxxxx;
  logic       halt_drop;
  int         early = 0;

  always @(en_tap or en_ref)
    if (!en_tap && !en_ref) quiet_since = $realtime;
    else                    quiet_since = 1.0e12;

  always @(band or preset or pd_en) begin
    halt_drop = {band, preset} == last_analog[3:1] && last_analog[0] && !pd_en && (!rst_n || los);
    if (!$isunknown(last_analog) && !halt_drop
        && !(!en_tap && !en_ref && $realtime - quiet_since >= 2 * PERIOD - 0.001))
      early++;
    last_analog = {band, preset, pd_en};
  end

  // pd_en drops with rst_n or los and stays low until the sequencer has taken its reset.
  // A breach counts as early too.
  logic reset_pending = 1'b0;

  always @(rst_n or los or dut.seq_run_n)
    if (!rst_n || los)      reset_pending = 1'b1;
    else if (!dut.seq_run_n) reset_pending = 1'b0;

  always @(posedge pd_en) if (reset_pending) early++;

  always @(rst_n or los) begin
    #0.1;
    if ((!rst_n || los) && pd_en !== 1'b0) early++;
  end

  always @(clk) if (checking) begin
    #0.5;
    unknown |= unknown_now();
  end

  task automatic apply(input byte event_name);
    case (event_name)
      "A": rst_n = 1'b0;
      "B": rst_n = 1'b1;
      "C": los = 1'b1;
      "D": los = 1'b0;
      default: $fatal(1, "unknown event %c", event_name);
    endcase
  endtask

  string   order;
  string   names, clock_text, phase_text, gap_text;
  realtime gap, offset;
  bit      locked_before;
  int      count;

  initial begin
    done   = 1'b0;
    order  = order_of(ORDER);
    gap    = SHORT ? PERIOD / 2 : 3 * PERIOD;
    offset = NEAR_EDGE ? PERIOD - 0.5 : PERIOD / 2 + 3.5;
    locked_before = 1'b0;

    if (FROM_LOCK) begin
      #1.5 rst_n = 1'b0;
      #(3 * PERIOD) rst_n = 1'b1;
      repeat (200) begin
        @(posedge clk);
        if (locked) break;
      end
      #1;
      locked_before = locked && en_tap;
    end else begin
      clock_on = !STOPPED;
    end

    // Events from a rising edge, with the clock stopped low when asked
    if (clock_on) @(posedge clk);
    else #(PERIOD / 2);
    if (STOPPED && clock_on) begin
      @(negedge clk);
      clock_on = 1'b0;
      #(PERIOD / 2);
    end

    #offset;
    for (int i = 0; i < order.len(); i++) begin
      apply(order[i]);
      if (i < order.len() - 1) #gap;
    end

    if (STOPPED) begin
      #(2 * PERIOD);
      clock_on = 1'b1;
    end

    repeat (3) @(posedge clk);
    checking = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk);
    #1;

    names = "";
    count = 0;
    for (int i = 0; i < 10; i++)
      if (unknown[i]) begin
        names = {names, " ", port_name(i)};
        count++;
      end
    clock_text = STOPPED ? "stopped" : "running";
    phase_text = NEAR_EDGE ? "near_edge" : "mid_cycle";
    gap_text   = SHORT ? "short" : "long";
    $display("scenario %0d from_lock %0d order %s clock %s phase %s gap %s locked_before %0d relocked %0d early %0d unknown %0d%s",
             ID, FROM_LOCK, order, clock_text, phase_text, gap_text, locked_before, locked, early, count, names);
    done = 1'b1;
  end

endmodule

module reset_tb;

  // Scenarios: start (power-up or locked), order, clock, phase and gap. A power-up always has rst_n.
  localparam int COUNT = 2 * 8 * 2 * 2 * 2;

  logic [COUNT-1:0] done;
  int               run = 0;

  for (genvar start = 0; start < 2; start++) begin : g_start
    for (genvar order = 0; order < 8; order++) begin : g_order
      for (genvar stopped = 0; stopped < 2; stopped++) begin : g_clock
        for (genvar near = 0; near < 2; near++) begin : g_phase
          for (genvar short_gap = 0; short_gap < 2; short_gap++) begin : g_gap
            localparam int ID = (((start * 8 + order) * 2 + stopped) * 2 + near) * 2 + short_gap;
            if (start == 0 && order == 1) begin : g_skip
              assign done[ID] = 1'b1;
            end else begin : g_run
              reset_scenario #(
                .ID(ID), .FROM_LOCK(start == 1), .ORDER(order),
                .STOPPED(stopped == 1), .NEAR_EDGE(near == 1), .SHORT(short_gap == 1)
              ) scenario (.done(done[ID]));
              initial run++;
            end
          end
        end
      end
    end
  end

  initial begin
    wait (&done);
    #1;
    $display("scenarios run: %0d", run);
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "reset bench timed out");
  end

endmodule
