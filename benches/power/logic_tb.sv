`timescale 1ns/1ps

// bietap_control at gate level through reset, the search and lock, then into one mode; dumps a VCD
// window of WINDOW cycles once that mode has settled, with every input still
module logic_tb;

  localparam int WINDOW = 256;

  realtime    period;
  string      mode, dump;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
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

  initial begin
    if (!$value$plusargs("period=%f", period)) $fatal(1, "no +period= (ns)");
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode=");
    if (!$value$plusargs("vcd=%s", dump)) $fatal(1, "no +vcd=");
    forever #(period / 2) clk = !clk;
  end

  // CTRL with enable set and the reset start band
  task automatic write_mode(input logic [1:0] value);
    @(negedge clk);
    reg_wdata = {4'b0001, 1'b0, value, 1'b1};
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    reg_wdata = 8'd0;
  endtask

  // Icarus has no ref ports, so the awaited state is named
  // Icarus has no ref ports, so the awaited state is named
  function automatic logic reached(input string what);
    if (what == "locked") return locked;
    if (what == "bypass") return en_ref && !en_tap;
    if (what == "hold") return hold && en_tap && !en_ref;
    return 1'b0;
  endfunction

  task automatic wait_for(input string what, input int limit);
    int cycles = 0;
    while (!reached(what)) begin
      @(posedge clk);
      #(period / 4);
      if (++cycles > limit) $fatal(1, "%s not reached in %0d cycles", what, limit);
    end
  endtask

  initial begin
    #1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_for("locked", 400);
    if (band != 2'd1 || !en_tap || en_ref || hold || inner || preset || !pd_en)
      $fatal(1, "locked with band %0d and pins %b", band, {preset, pd_en, hold, inner, en_tap, en_ref});

    if (mode == "bypass" || mode == "hold") begin
      write_mode(2'd1);
      wait_for("bypass", 20);
    end
    if (mode == "hold") begin
      write_mode(2'd2);
      wait_for("hold", 20);
    end
    if (mode != "locked" && mode != "bypass" && mode != "hold") $fatal(1, "unknown mode %s", mode);

    // Settled mode, then the window
    repeat (4) @(posedge clk);
    #(period / 4);
    $dumpfile(dump);
    $dumpvars(0, dut);
    repeat (WINDOW) @(posedge clk);
    #(period / 4);
    if (!locked || cal_fail) $fatal(1, "left lock during the window");
    $display("logic_tb: %s window of %0d cycles ending at %0t", mode, WINDOW, $realtime);
    $finish;
  end

endmodule
