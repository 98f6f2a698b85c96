`timescale 1ns/1ps

// Control logic of the Bietap DLL, clocked by clk_div8.
// From reset we preset vctrl to vmid and walk the bands from the CTRL start band on the
// lock guard's code, release the loop in the first band that reads inside the window, and
// confirm lock on the guard and the vctrl monitor before the output gates open. Band, preset
// and a rising pd_en only change after both gate enables have been low for two cycles, after a
// loss of reference too. los and rst_n drop pd_en at once and keep it low until the sequencer has
// reset, and once locked the guard and monitor are watched for loss of lock.
module bietap_control #(
  parameter int PRESET_WAIT = 6
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       los,
  input  logic       q1,
  input  logic       q2,
  input  logic       q3,
  input  logic       q5,
  input  logic       q6,
  input  logic       vc_low,
  input  logic       vc_high,
  output logic [1:0] band,
  output logic       preset,
  output logic       pd_en,
  output logic       hold,
  output logic       inner,
  output logic       en_tap,
  output logic       en_ref,
  output logic       locked,
  output logic       cal_fail,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata
);

  localparam logic [1:0] ADDR_CTRL    = 2'd0;
  localparam logic [1:0] ADDR_STATUS  = 2'd1;
  localparam logic [1:0] ADDR_SETTLE  = 2'd2;
  localparam logic [1:0] ADDR_LOCKCNT = 2'd3;

  localparam logic [1:0] MODE_BYPASS = 2'd1;
  localparam logic [1:0] MODE_HOLD   = 2'd2;

  localparam logic [1:0] RESET_BAND    = 2'd1;
  localparam logic [7:0] RESET_SETTLE  = 8'd12;
  localparam logic [7:0] RESET_LOCKCNT = 8'd16;

  localparam logic [7:0] PRESET_LAST = 8'(PRESET_WAIT - 1);
  localparam logic [7:0] READ_LAST   = 8'd3;
  localparam logic [7:0] SETTLE_MIN  = 8'd3;

  typedef enum logic [2:0] {
    IDLE    = 3'd0,
    PRESET  = 3'd1,
    READ    = 3'd2,
    SETTLE  = 3'd3,
    CONFIRM = 3'd4,
    LOCKED  = 3'd5,
    FAIL    = 3'd6,
    DISABLE = 3'd7
  } state_t;

  // Reset synchronizers
  //
  // rst_n and los clear the gate enables, pd_en and the status pins at once. The sequencer
  // takes the reset from halt_meta through two more flops, so band and preset move on
  // the third edge, which is at least two whole cycles after the enables dropped however
  // close to an edge rst_n or los rose. los must not clear the sequencer directly: clk_div8
  // stops with the reference, so these edges come only after it has returned and each
  // gate has closed on its own falling edges, and the line must not move under a gate
  // that is still passing a pulse.
  //
  // The gates are released through a chain as long as the sequencer's, because at power-up
  // with the clock stopped under rst_n the sequencer sees its reset only on the third edge
  // after the clock starts, and the gates must not act on its state before that. pd_en is
  // held by the same chain, so it cannot rise again before the sequencer has reset.
  logic       halt;
  logic [3:0] gate_sync;
  logic       halt_meta, gate_run_n;
  logic       seq_meta, seq_wait, seq_run_n;
  logic       reg_meta, reg_run_n;

  assign halt = !rst_n || los;

  always_ff @(posedge clk or posedge halt)
    if (halt) gate_sync <= 4'b0000;
    else      gate_sync <= {gate_sync[2:0], 1'b1};

  assign halt_meta  = gate_sync[0];
  assign gate_run_n = gate_sync[3];

  always_ff @(posedge clk)
    {seq_run_n, seq_wait, seq_meta} <= {seq_wait, seq_meta, halt_meta};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reg_run_n, reg_meta} <= 2'b00;
    else        {reg_run_n, reg_meta} <= {reg_meta, 1'b1};

  // Guard and monitor synchronizers
  logic [6:0] sense_meta, sense;
  logic       q1_s, q2_s, q3_s, q5_s, q6_s, vc_low_s, vc_high_s;

  always_ff @(posedge clk or negedge seq_run_n)
    if (!seq_run_n) {sense, sense_meta} <= '0;
    else begin
      sense_meta <= {q1, q2, q3, q5, q6, vc_low, vc_high};
      sense      <= sense_meta;
    end

  assign {q1_s, q2_s, q3_s, q5_s, q6_s, vc_low_s, vc_high_s} = sense;

  // Guard decode
  logic above, below, in_lock, monitor_quiet;

  assign above         = q1_s || q2_s || q3_s;
  assign below         = !above && !(q5_s && q6_s);
  assign in_lock       = !q1_s && !q2_s && q5_s && q6_s;
  assign monitor_quiet = !vc_low_s && !vc_high_s;

  // Registers
  logic       enable, band_force, restart;
  logic [1:0] mode, start_band;
  logic [7:0] settle_cycles, lock_cycles;
  logic       los_pending, los_meta, los_sync, los_seen;
  logic       ctrl_write, status_write, restart_write;
  logic       unused_wdata;

  assign ctrl_write   = reg_write && reg_addr == ADDR_CTRL;
  assign status_write = reg_write && reg_addr == ADDR_STATUS;
  assign unused_wdata = reg_wdata[7];

  // A restart drops the gates and searches again from the start band
  assign restart_write = ctrl_write && (reg_wdata[0] != enable
                                        || reg_wdata[3] != band_force
                                        || (reg_wdata[3] && reg_wdata[5:4] != start_band)
                                        || reg_wdata[6]);

  always_ff @(posedge clk or negedge reg_run_n)
    if (!reg_run_n) begin
      enable        <= 1'b1;
      mode          <= 2'd0;
      band_force    <= 1'b0;
      start_band    <= RESET_BAND;
      restart       <= 1'b0;
      settle_cycles <= RESET_SETTLE;
      lock_cycles   <= RESET_LOCKCNT;
    end else begin
      restart <= restart_write;
      if (ctrl_write) begin
        enable     <= reg_wdata[0];
        mode       <= reg_wdata[2:1];
        band_force <= reg_wdata[3];
        start_band <= reg_wdata[5:4];
      end
      if (reg_write && reg_addr == ADDR_SETTLE)  settle_cycles <= reg_wdata;
      if (reg_write && reg_addr == ADDR_LOCKCNT) lock_cycles   <= reg_wdata;
    end

  // los_seen
  //
  // The clock stops while los is high, so los sets los_pending asynchronously and holds it
  // until the first edge after los falls, where los_meta takes it.
  always_ff @(posedge clk or posedge los)
    if (los) los_pending <= 1'b1;
    else     los_pending <= 1'b0;

  always_ff @(posedge clk or negedge reg_run_n)
    if (!reg_run_n) {los_seen, los_sync, los_meta} <= 3'b000;
    else begin
      los_meta <= los_pending;
      los_sync <= los_meta;
      los_seen <= los_sync || (los_seen && !(status_write && reg_wdata[2]));
    end

  // Sequencer
  state_t     state, state_next;
  logic [1:0] band_next;
  logic       pd_en_q;
  logic       preset_next, pd_en_next, inner_next, hold_next;
  logic [3:0] tried, tried_next;
  logic [7:0] timer, timer_next;
  logic [7:0] good, good_next;
  logic       strike, strike_next;
  logic       read_above, read_below, read_above_next, read_below_next;
  logic       from_start, from_start_next;
  logic [1:0] quiet;
  logic       gates_closed;
  logic [7:0] settle_length;

  logic       move, move_slower, move_blocked;
  logic       start, fail;
  logic [1:0] move_band, start_from;
  logic       slower_blocked, faster_blocked;

  assign gates_closed   = quiet == 2'd2;

  // The synchronizers still hold two samples from before the release
  assign settle_length  = settle_cycles < SETTLE_MIN ? SETTLE_MIN : settle_cycles;
  assign slower_blocked = band_force || band == 2'd3 || tried[band + 2'd1];
  assign faster_blocked = band_force || band == 2'd0 || tried[band - 2'd1];

  always_comb begin
    state_next      = state;
    band_next       = band;
    preset_next     = preset;
    pd_en_next      = pd_en_q;
    inner_next      = inner;
    tried_next      = tried;
    timer_next      = timer + 8'd1;
    good_next       = good;
    strike_next     = strike;
    read_above_next = read_above;
    read_below_next = read_below;
    from_start_next = from_start;
    move            = 1'b0;
    move_slower     = 1'b0;
    start           = 1'b0;
    start_from      = start_band;
    fail            = 1'b0;

    if (restart) begin
      state_next      = DISABLE;
      from_start_next = 1'b1;
    end else begin
      case (state)
        IDLE:
          start = enable;

        PRESET:
          if (timer == PRESET_LAST) begin
            state_next      = READ;
            timer_next      = 8'd0;
            read_above_next = 1'b0;
            read_below_next = 1'b0;
          end

        // Four guard samples at vmid, all four in the window to release
        READ: begin
          read_above_next = read_above || above;
          read_below_next = read_below || below;
          if (timer == READ_LAST) begin
            if (read_above_next) begin
              move = 1'b1;
            end else if (read_below_next) begin
              // A line stopped in the slowest band can read below as a fast
              // line does, so that band tries the faster one before it fails.
              move        = 1'b1;
              move_slower = band != 2'd3 || faster_blocked;
            end else begin
              state_next  = SETTLE;
              timer_next  = 8'd0;
              preset_next = 1'b0;
              pd_en_next  = 1'b1;
            end
          end
        end

        SETTLE:
          if ({1'b0, timer} + 9'd1 >= {1'b0, settle_length}) begin
            state_next  = CONFIRM;
            good_next   = 8'd0;
            strike_next = 1'b0;
          end

        // q3 is left out from here on, because c3 falls only T/8 before the guard samples it
        // in lock. One bad guard sample restarts the count and a second ends the release.
        CONFIRM:
          if (vc_low_s && vc_high_s) begin
            fail = 1'b1;
          end else if (vc_high_s) begin
            move        = 1'b1;
            move_slower = 1'b1;
          end else if (vc_low_s) begin
            move = 1'b1;
          end else if (!in_lock) begin
            good_next   = 8'd0;
            strike_next = 1'b1;
            if (strike) begin
              move        = 1'b1;
              move_slower = !above;
            end
          end else if ({1'b0, good} + 9'd1 >= {1'b0, lock_cycles}) begin
            state_next  = LOCKED;
            inner_next  = 1'b0;
            strike_next = 1'b0;
          end else begin
            good_next = good + 8'd1;
          end

        LOCKED:
          if (!monitor_quiet || (!in_lock && strike)) begin
            state_next      = DISABLE;
            from_start_next = 1'b0;
          end else begin
            strike_next = !in_lock;
          end

        FAIL: ;

        DISABLE:
          if (gates_closed) begin
            if (enable) begin
              start      = 1'b1;
              start_from = from_start ? start_band : band;
            end else begin
              state_next  = IDLE;
              preset_next = 1'b1;
              pd_en_next  = 1'b0;
              inner_next  = 1'b1;
            end
          end

        default: ;
      endcase
    end

    move_band    = move_slower ? band + 2'd1 : band - 2'd1;
    move_blocked = move_slower ? slower_blocked : faster_blocked;

    // Every search step presets vctrl again with the pump held off
    if (start) begin
      state_next             = PRESET;
      timer_next             = 8'd0;
      band_next              = start_from;
      tried_next             = 4'b0000;
      tried_next[start_from] = 1'b1;
      preset_next            = 1'b1;
      pd_en_next             = 1'b0;
      inner_next             = 1'b1;
    end

    if (move && !move_blocked) begin
      state_next            = PRESET;
      timer_next            = 8'd0;
      band_next             = move_band;
      tried_next[move_band] = 1'b1;
      preset_next           = 1'b1;
      pd_en_next            = 1'b0;
      inner_next            = 1'b1;
    end

    if ((move && move_blocked) || fail) begin
      state_next  = FAIL;
      preset_next = 1'b1;
      pd_en_next  = 1'b0;
      inner_next  = 1'b1;
    end

    hold_next = state_next == LOCKED && mode == MODE_HOLD;
  end

  always_ff @(posedge clk or negedge seq_run_n)
    if (!seq_run_n) begin
      state      <= IDLE;
      band       <= RESET_BAND;
      preset     <= 1'b1;
      pd_en_q    <= 1'b0;
      inner      <= 1'b1;
      hold       <= 1'b0;
      tried      <= 4'b0000;
      timer      <= 8'd0;
      good       <= 8'd0;
      strike     <= 1'b0;
      read_above <= 1'b0;
      read_below <= 1'b0;
      from_start <= 1'b1;
    end else begin
      state      <= state_next;
      band       <= band_next;
      preset     <= preset_next;
      pd_en_q    <= pd_en_next;
      inner      <= inner_next;
      hold       <= hold_next;
      tried      <= tried_next;
      timer      <= timer_next;
      good       <= good_next;
      strike     <= strike_next;
      read_above <= read_above_next;
      read_below <= read_below_next;
      from_start <= from_start_next;
    end

  // PFD enable
  //
  // We drop pd_en with los or rst_n through gate_run_n and do not wait for the gates, because
  // a falling pd_en resets the PFD at once and never makes a runt, so the loop cannot slide
  // under a gate that still passes the returning pulses. gate_run_n rises only while the
  // sequencer still holds pd_en_q low, and it never falls on a clock edge, so the AND cannot
  // glitch high. A low glitch would only reset the PFD.
  assign pd_en = pd_en_q && gate_run_n;

  // Output gates
  //
  // An enable rises only after both have been low for two cycles (quiet counts to 2),
  // which also spaces the bypass change: en_tap falls, and en_ref rises two cycles later.
  logic want_tap, want_ref;
  logic en_tap_next, en_ref_next;

  assign want_tap    = state_next == LOCKED && mode != MODE_BYPASS;
  assign want_ref    = state_next == LOCKED && mode == MODE_BYPASS;
  assign en_tap_next = want_tap && (en_tap || (!en_ref && gates_closed));
  assign en_ref_next = want_ref && (en_ref || (!en_tap && gates_closed));

  always_ff @(posedge clk or negedge gate_run_n)
    if (!gate_run_n) begin
      en_tap   <= 1'b0;
      en_ref   <= 1'b0;
      quiet    <= 2'd0;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      en_tap   <= en_tap_next;
      en_ref   <= en_ref_next;
      quiet    <= (en_tap_next || en_ref_next) ? 2'd0 : (gates_closed ? 2'd2 : quiet + 2'd1);
      locked   <= state_next == LOCKED;
      cal_fail <= state_next == FAIL;
    end

  // Register read
  always_comb
    case (reg_addr)
      ADDR_CTRL:    reg_rdata = {1'b0, restart, start_band, band_force, mode, enable};
      ADDR_STATUS:  reg_rdata = {state, band, los_seen, cal_fail, locked};
      ADDR_SETTLE:  reg_rdata = settle_cycles;
      ADDR_LOCKCNT: reg_rdata = lock_cycles;
      default:      reg_rdata = 8'd0;
    endcase

endmodule
