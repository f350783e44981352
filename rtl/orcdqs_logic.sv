// Control logic of the orcdqs PLL: registers, start-up, band search, lock detection and standby.
module orcdqs_logic #(
    parameter int LOCK_CYCLES = 16,               // consecutive in-window comparisons that declare lock
    parameter int LOST_CYCLES = 16,               // misses after lock that set lost_lock; error correlation 0.03 at 16
    parameter int BIAS_SETTLE_CYCLES = 100,       // 400 ns, twice the pump amplifier's 200 ns start; bias takes 50 ns
    parameter int HOLD_CLOSE_CYCLES = 2,          // 8 ns, C2 shares its charge with C1 in about 5 ns
    parameter int REG_START_CYCLES = 6,           // 24 ns, regulator and ring start in about 20 ns
    parameter int PRESET_SETTLE_CYCLES = 400,     // 1.6 us, 4 R C1 at the slowest corner (0.41 us) take 13 mV to 0.25 mV
    parameter int WINDOW_DEFAULT = 64,            // 256 ns, one count is 1.6% of frequency
    parameter int LONG_STANDBY_DEFAULT = 918304   // 3.67 ms, the held droop reaches the preset's own 30.59 mV error
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [ 7:0] paddr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [31:0] pwdata,  // bits 11:10 are reserved in SEARCH and unused elsewhere
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        div,
    input  logic        in_window,
    output logic        en,
    output logic        reg_en,
    output logic        cp_en,
    output logic        pump_on,
    output logic        hold,
    output logic [ 1:0] preset,
    output logic [ 2:0] band,
    output logic [ 4:0] icode,
    output logic [ 2:0] p,
    output logic [ 1:0] s,
    output logic        div_rst,
    output logic        lock
);

  // CONSTANTS
  localparam logic [7:0] CTRL_ADDRESS = 8'h00;
  localparam logic [7:0] CONFIG_ADDRESS = 8'h04;
  localparam logic [7:0] STATUS_ADDRESS = 8'h08;
  localparam logic [7:0] SEARCH_ADDRESS = 8'h0c;

  localparam logic [3:0] OFF = 4'd0;
  localparam logic [3:0] BIAS = 4'd1;
  localparam logic [3:0] SEARCH = 4'd2;
  localparam logic [3:0] SETTLE = 4'd3;
  localparam logic [3:0] RUN = 4'd4;
  localparam logic [3:0] STANDBY = 4'd5;
  localparam logic [3:0] CLOSE = 4'd6;
  localparam logic [3:0] WAKE_PRESET = 4'd7;
  localparam logic [3:0] START = 4'd8;
  localparam logic [3:0] FAILED = 4'd9;

  localparam logic [1:0] TAP_NONE = 2'd0;
  localparam logic [1:0] TAP_LOW = 2'd1;
  localparam logic [1:0] TAP_MID = 2'd2;
  localparam logic [1:0] TAP_HIGH = 2'd3;

  // Band 0 has no switched capacitance, so it is the fastest band and 7 the slowest.
  localparam logic [2:0] FASTEST_BAND = 3'd0;
  localparam logic [2:0] SLOWEST_BAND = 3'd7;

  localparam int TIMER_BITS = 16;
  localparam int COUNT_BITS = 12;
  localparam int WINDOW_BITS = 10;
  localparam int LONG_BITS = 20;
  localparam int UNIT_BITS = 4;
  localparam int HELD_BITS = LONG_BITS + UNIT_BITS + 1;
  localparam int HIT_BITS = $clog2(LOCK_CYCLES + 1);
  localparam int MISS_BITS = $clog2(LOST_CYCLES + 1);

  // A band or tap change waits this long before the first count sample, past the synchroniser's two cycles.
  localparam int GAP_CYCLES = 8;

  // Held cycles counted per cycle while off. At ff and 105 C C1 rises 0.331 mV/us off against a held droop of
  // 0.00797 mV/us in standby, 41.5 times, so an enable presets once the rise passes the preset's own error.
  localparam int OFF_RATE = 42;

  // SEARCH[31:12] counts the long standby in units of 16 cycles, so the default must be a whole number of units.
  localparam bit LONG_DEFAULT_OK = LONG_STANDBY_DEFAULT % (1 << UNIT_BITS) == 0 &&
                                    LONG_STANDBY_DEFAULT < 1 << (LONG_BITS + UNIT_BITS);
  if (!LONG_DEFAULT_OK) begin : long_standby_check
    $error("LONG_STANDBY_DEFAULT is not a multiple of 16 below 2^24");
  end

  // REGISTERS
  logic                    enable;
  logic                    standby;
  logic [             4:0] n;
  logic                    auto_band;
  logic [             2:0] config_band;
  logic [ WINDOW_BITS-1:0] window;
  logic [   LONG_BITS-1:0] long_standby;
  logic                    n_refused;
  logic                    window_refused;
  logic                    lost_lock;
  logic                    error;
  logic                    band_valid;
  logic                    config_changed;
  logic                    n_changed;

  logic                    access;
  logic                    write;
  logic                    address_ok;
  logic                    config_write;
  logic                    status_write;
  logic                    search_write;
  logic [             4:0] new_n;
  logic                    n_legal;
  logic                    n_change;
  logic                    config_change;

  assign access = psel && penable;
  assign write = access && pwrite;
  assign address_ok = paddr == CTRL_ADDRESS || paddr == CONFIG_ADDRESS || paddr == STATUS_ADDRESS ||
                      paddr == SEARCH_ADDRESS;
  assign config_write = write && paddr == CONFIG_ADDRESS;
  assign status_write = write && paddr == STATUS_ADDRESS;
  assign search_write = write && paddr == SEARCH_ADDRESS;
  assign new_n = pwdata[4:0];
  assign n_legal = new_n >= 5'd12 && new_n <= 5'd16;
  assign n_change = config_write && n_legal && new_n != n;
  assign config_change = n_change || (config_write && (pwdata[8] != auto_band || pwdata[18:16] != config_band));
  assign pready = 1'b1;
  assign pslverr = access && !address_ok;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      enable         <= 1'b0;
      standby        <= 1'b0;
      n              <= 5'd14;
      auto_band      <= 1'b1;
      config_band    <= 3'd0;
      window         <= WINDOW_BITS'(WINDOW_DEFAULT);
      long_standby   <= LONG_BITS'(LONG_STANDBY_DEFAULT >> UNIT_BITS);
      n_refused      <= 1'b0;
      window_refused <= 1'b0;
      config_changed <= 1'b0;
      n_changed      <= 1'b0;
    end else begin
      config_changed <= config_change;
      n_changed      <= n_change;
      if (write && paddr == CTRL_ADDRESS) begin
        enable  <= pwdata[0];
        standby <= pwdata[1];
      end
      if (config_write) begin
        if (n_legal) n <= new_n;
        auto_band   <= pwdata[8];
        config_band <= pwdata[18:16];
      end
      if (config_write && !n_legal) n_refused <= 1'b1;
      else if (status_write && pwdata[12]) n_refused <= 1'b0;
      if (search_write) begin
        if (pwdata[WINDOW_BITS-1:0] != '0) window <= pwdata[WINDOW_BITS-1:0];
        long_standby <= pwdata[31:32-LONG_BITS];
      end
      if (search_write && pwdata[WINDOW_BITS-1:0] == '0) window_refused <= 1'b1;
      else if (status_write && pwdata[13]) window_refused <= 1'b0;
    end
  end

  // SEQUENCER
  logic [             3:0] state;
  logic [             3:0] next_state;
  logic                    enter;
  logic [  TIMER_BITS-1:0] timer;
  logic [             2:0] search_band;
  logic [             2:0] chosen_band;
  logic                    recount;
  logic                    counting;
  logic [  COUNT_BITS-1:0] edge_count;
  logic [  COUNT_BITS-1:0] start_count;
  logic [  COUNT_BITS-1:0] previous_count;
  logic [  COUNT_BITS-1:0] window_count;
  logic [ WINDOW_BITS-1:0] search_window;
  logic [  COUNT_BITS-1:0] window_length;
  logic [   HELD_BITS-1:0] held_count;
  logic [     HELD_BITS:0] held_next;
  logic                    held_long;
  logic                    wake_preset;
  logic                    presetting;
  logic                    search_needed;
  logic                    window_end;
  logic                    reached;
  logic                    search_fail;
  logic                    search_done;
  logic                    go_recount;
  logic                    faster_nearer;
  logic [             2:0] pick;

  orcdqs_edge_count #(
      .WIDTH(COUNT_BITS)
  ) edges (
      .div    (div),
      .ref_clk(ref_clk),
      .rst_n  (rst_n),
      .count  (edge_count)
  );

  assign search_needed = auto_band && !band_valid;
  assign window_length = COUNT_BITS'(search_window);
  assign window_count = edge_count - start_count;
  assign window_end = state == SEARCH && counting && timer == '0;
  assign reached = window_count >= window_length;
  assign search_fail = window_end && recount &&
                       ((search_band == SLOWEST_BAND && window_count > window_length) ||
                        (search_band == FASTEST_BAND && window_count < window_length));
  assign search_done = window_end && !search_fail && (recount || (reached && search_band != SLOWEST_BAND));
  assign go_recount = window_end && !recount &&
                      ((reached && search_band == SLOWEST_BAND) || (!reached && search_band == FASTEST_BAND));
  assign faster_nearer = window_count - window_length < window_length - previous_count;
  assign pick = recount || faster_nearer ? search_band : search_band + 3'd1;
  assign held_next = {1'b0, held_count} + (HELD_BITS + 1)'(state == OFF ? OFF_RATE : 1);
  assign held_long = held_count > HELD_BITS'({long_standby, UNIT_BITS'(0)});
  assign presetting = (state == BIAS && search_needed) || state == SEARCH || state == SETTLE || state == WAKE_PRESET ||
                      state == FAILED;

  always_comb begin
    next_state = state;
    enter = 1'b0;
    case (state)
      OFF: if (enable) {enter, next_state} = {1'b1, BIAS};
      BIAS:
      if (timer == '0) begin
        enter = 1'b1;
        next_state = standby ? STANDBY : search_needed ? SEARCH : CLOSE;
      end
      SEARCH:
      if (config_changed) {enter, next_state} = {1'b1, auto_band ? SEARCH : SETTLE};
      else if (search_fail) {enter, next_state} = {1'b1, FAILED};
      else if (search_done) {enter, next_state} = {1'b1, SETTLE};
      SETTLE:
      if (config_changed && search_needed) {enter, next_state} = {1'b1, SEARCH};
      else if (n_changed || timer == '0) {enter, next_state} = {1'b1, n_changed ? SETTLE : RUN};
      RUN:
      if (search_needed) {enter, next_state} = {1'b1, SEARCH};
      else if (n_changed) {enter, next_state} = {1'b1, SETTLE};
      STANDBY: if (!standby) {enter, next_state} = {1'b1, CLOSE};
      CLOSE: if (timer == '0) {enter, next_state} = {1'b1, wake_preset ? WAKE_PRESET : START};
      WAKE_PRESET: if (timer == '0) {enter, next_state} = {1'b1, START};
      START: if (timer == '0) {enter, next_state} = {1'b1, search_needed ? SEARCH : held_long ? SETTLE : RUN};
      FAILED: if (config_changed) {enter, next_state} = {1'b1, search_needed ? SEARCH : SETTLE};
      default: {enter, next_state} = {1'b1, OFF};
    endcase
    if (standby && state != OFF && state != BIAS && state != STANDBY) {enter, next_state} = {1'b1, STANDBY};
    if (!enable && state != OFF) {enter, next_state} = {1'b1, OFF};
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= OFF;
      timer          <= '0;
      search_band    <= SLOWEST_BAND;
      chosen_band    <= SLOWEST_BAND;
      recount        <= 1'b0;
      counting       <= 1'b0;
      start_count    <= '0;
      previous_count <= '0;
      search_window  <= WINDOW_BITS'(WINDOW_DEFAULT);
      band_valid     <= 1'b0;
      error          <= 1'b0;
      held_count     <= '1;
      wake_preset    <= 1'b0;
    end else begin
      if (timer != '0) timer <= timer - 1'b1;

      // C1 held since its last settle
      // The count saturates while a preset or a search moves C1, so that the next wake settles it again. It counts
      // only within the off, bias and standby states, so that a wake reads the same count at close and at start. Off,
      // the bias's taps float up to vdd and the preset switches leak into C1, so each cycle there counts OFF_RATE
      // cycles of standby, and the count stops at its top rather than wrap.
      if (state == RUN || ((state == SETTLE || state == WAKE_PRESET) && timer == '0)) held_count <= HELD_BITS'(1);
      else if (presetting) held_count <= '1;
      else if ((state == OFF || state == BIAS || state == STANDBY) && !enter)
        held_count <= held_next[HELD_BITS] ? '1 : held_next[HELD_BITS-1:0];

      // Window bookkeeping within the search
      if (!enter && state == SEARCH && timer == '0) begin
        if (!counting) begin
          counting    <= 1'b1;
          start_count <= edge_count;
          timer       <= TIMER_BITS'(search_window - 1'b1);
        end else begin
          counting <= 1'b0;
          timer    <= TIMER_BITS'(GAP_CYCLES - 1);
          if (go_recount) recount <= 1'b1;
          else begin
            previous_count <= window_count;
            search_band    <= search_band - 3'd1;
          end
        end
      end

      // Entry into the next state
      if (enter) begin
        state <= next_state;
        if (state == FAILED) error <= 1'b0;
        case (next_state)
          BIAS: timer <= TIMER_BITS'(BIAS_SETTLE_CYCLES - 1);
          SEARCH: begin
            search_window <= window;
            search_band   <= SLOWEST_BAND;
            recount       <= 1'b0;
            counting      <= 1'b0;
            timer         <= TIMER_BITS'(GAP_CYCLES - 1);
            error         <= 1'b0;
          end
          SETTLE: timer <= TIMER_BITS'(PRESET_SETTLE_CYCLES - 1);
          CLOSE: begin
            timer       <= TIMER_BITS'(HOLD_CLOSE_CYCLES - 1);
            wake_preset <= held_long && !search_needed;
          end
          WAKE_PRESET: timer <= TIMER_BITS'(PRESET_SETTLE_CYCLES - 1);
          START: timer <= TIMER_BITS'(REG_START_CYCLES - 1);
          FAILED: error <= 1'b1;
          default: ;
        endcase
        if (state == SEARCH && next_state == SETTLE && search_done) begin
          chosen_band <= pick;
          band_valid  <= 1'b1;
        end
      end

      if (config_change) band_valid <= 1'b0;
    end
  end

  // OUTPUTS
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      cp_en   <= 1'b0;
      reg_en  <= 1'b0;
      pump_on <= 1'b0;
      hold    <= 1'b0;
      preset  <= TAP_NONE;
      div_rst <= 1'b1;
      band    <= SLOWEST_BAND;
      icode   <= 5'd14;
      p       <= 3'd3;
      s       <= 2'd2;
    end else begin
      en      <= state != OFF;
      cp_en   <= state != OFF;
      reg_en  <= state == BIAS || state == SEARCH || state == SETTLE || state == RUN || state == START ||
                 state == FAILED;
      pump_on <= state == RUN;
      hold    <= state == STANDBY || (state == SEARCH && recount);
      div_rst <= !(state == SEARCH || state == RUN);
      if (state == SEARCH && recount) preset <= search_band == SLOWEST_BAND ? TAP_LOW : TAP_HIGH;
      else if (presetting) preset <= TAP_MID;
      else preset <= TAP_NONE;
      band  <= state == SEARCH ? search_band : auto_band ? chosen_band : config_band;
      icode <= n;
      p     <= n[4:2];
      s     <= n[1:0];
    end
  end

  // LOCK DETECTION
  logic                 window_meta;
  logic                 window_sync;
  logic [          2:0] pumped;
  logic                 counting_lock;
  logic [ HIT_BITS-1:0] hit_count;
  logic [MISS_BITS-1:0] miss_count;

  // in_window comes from flops clocked by up and dn, so it crosses into the reference domain through two flops
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_sync <= 1'b0;
    end else begin
      window_meta <= in_window;
      window_sync <= window_meta;
    end
  end

  // The counters see a cycle's comparison two cycles late. They count it only if the pump was on in that cycle and
  // the one before, since the first cycle with pump_on high makes no comparison and the window then reads high, and
  // only if the pump has stayed on since. lost_lock is armed by lock itself, so a standby, a search or a loss
  // disarms it until lock is declared again.
  assign counting_lock = state == RUN && pump_on && &pumped;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      pumped     <= '0;
      lock       <= 1'b0;
      hit_count  <= '0;
      miss_count <= '0;
      lost_lock  <= 1'b0;
    end else begin
      pumped <= {pumped[1:0], state == RUN && pump_on};
      if (status_write && pwdata[1]) lost_lock <= 1'b0;
      if (!counting_lock) begin
        hit_count  <= '0;
        miss_count <= '0;
        if (state != RUN) lock <= 1'b0;
      end else if (window_sync) begin
        miss_count <= '0;
        if (!lock) begin
          if (hit_count == HIT_BITS'(LOCK_CYCLES - 1)) begin
            lock      <= 1'b1;
            hit_count <= '0;
          end else hit_count <= hit_count + 1'b1;
        end
      end else begin
        hit_count <= '0;
        if (lock) begin
          if (miss_count == MISS_BITS'(LOST_CYCLES - 1)) begin
            lost_lock  <= 1'b1;
            lock       <= 1'b0;
            miss_count <= '0;
          end else miss_count <= miss_count + 1'b1;
        end
      end
    end
  end

  // READ DATA
  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
        CTRL_ADDRESS: prdata = {30'b0, standby, enable};
        CONFIG_ADDRESS: prdata = {13'b0, config_band, 7'b0, auto_band, 3'b0, n};
        STATUS_ADDRESS:
        prdata = {18'b0, window_refused, n_refused, state, 1'b0, band, band_valid, error, lost_lock, lock};
        SEARCH_ADDRESS: prdata = {long_standby, 2'b0, window};
        default: prdata = '0;
      endcase
    end
  end

endmodule
