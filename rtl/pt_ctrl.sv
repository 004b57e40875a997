// DLL control logic

module pt_ctrl
  import pt_ctrl_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ckloss,
  input  logic [2:0]  hl,
  input  logic        railhi,
  input  logic        railsr,
  input  logic        raillo,
  input  logic        alive,
  input  logic        mon,
  output logic [1:0]  band,
  output logic [1:0]  icp,
  output logic        preset,
  output logic        pden,
  output logic [3:0]  even,
  output logic [3:0]  odd,
  output logic [15:0] weight,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  input  logic        reg_sel,
  input  logic        reg_write,
  input  logic [3:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  output logic [7:0]  reg_rdata
);

  // Register addresses
  localparam logic [3:0] ADDR_BAND_OVR    = 4'h0;
  localparam logic [3:0] ADDR_ICP_OVR     = 4'h1;
  localparam logic [3:0] ADDR_SEARCH      = 4'h2;
  localparam logic [3:0] ADDR_LOCK_CHECKS = 4'h3;
  localparam logic [3:0] ADDR_LOL_CHECKS  = 4'h4;
  localparam logic [3:0] ADDR_START_BAND  = 4'h5;
  localparam logic [3:0] ADDR_LANE        = 4'h6;
  localparam logic [3:0] ADDR_STATUS      = 4'h7;
  localparam logic [3:0] ADDR_MON_CTRL    = 4'h8;
  localparam logic [3:0] ADDR_MON_FIRST   = 4'h9;
  localparam logic [3:0] ADDR_MON_COUNT   = 4'hA;
  localparam logic [3:0] ADDR_MON_CODE    = 4'hB;
  localparam logic [3:0] ADDR_MON_ONES    = 4'hC;
  localparam logic [3:0] ADDR_MON_BELOW   = 4'hD;

  localparam int TIMER_BITS = $clog2(PRESET_CYCLES_POWER_UP > 255 ? PRESET_CYCLES_POWER_UP + 1 : 256);
  localparam int RESTART_BITS = $clog2(LOL_RESTARTS_TO_FAIL + 1);

  typedef enum logic [1:0] {
    PRESETTING = 2'd0,
    SEARCHING  = 2'd1,
    TRACKING   = 2'd2,
    FAILED     = 2'd3
  } state_t;

  // Synchronise the release of both resets
  logic [1:0] register_sync;
  logic [1:0] sequence_sync;
  logic       register_rst_n;
  logic       sequence_rst_n;
  logic       sequence_arst_n;

  assign sequence_arst_n = rst_n & ~ckloss;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) register_sync <= 2'b00;
    else        register_sync <= {register_sync[0], 1'b1};

  always_ff @(posedge clk or negedge sequence_arst_n)
    if (!sequence_arst_n) sequence_sync <= 2'b00;
    else                  sequence_sync <= {sequence_sync[0], 1'b1};

  assign register_rst_n = register_sync[1];
  assign sequence_rst_n = sequence_sync[1];

  // Synchronise the flags into CLKDIV
  // MON, HL and ALIVE are asynchronous, and RAILHI and RAILSR change just after the rising edge. RAILLO is safe
  // alone but takes the same two flip-flops, so that every flag reaches the checks from the same cycle.
  localparam int FLAG_BITS   = 8;
  localparam int SYNC_STAGES = 2;

  logic [FLAG_BITS-1:0] flag_meta;
  logic [FLAG_BITS-1:0] flag_sync;
  logic [2:0]           hl_sync;
  logic                 railhi_sync;
  logic                 railsr_sync;
  logic                 raillo_sync;
  logic                 alive_sync;
  logic                 mon_sync;

  always_ff @(posedge clk or negedge sequence_rst_n)
    if (!sequence_rst_n) begin
      flag_meta <= '0;
      flag_sync <= '0;
    end else begin
      flag_meta <= {mon, alive, raillo, railsr, railhi, hl};
      flag_sync <= flag_meta;
    end

  assign {mon_sync, alive_sync, raillo_sync, railsr_sync, railhi_sync, hl_sync} = flag_sync;

  // Register file
  logic       band_override;
  logic [1:0] band_forced;
  logic       icp_override;
  logic [1:0] icp_forced;
  logic [7:0] search_cycles;
  logic [7:0] lock_checks;
  logic [7:0] lol_checks;
  logic [1:0] start_band;
  logic [6:0] lane_code;
  logic [6:0] monitor_first;
  logic [7:0] monitor_count;

  logic reg_read;
  logic reg_store;

  assign reg_read  = reg_sel & ~reg_write;
  assign reg_store = reg_sel & reg_write;

  always_ff @(posedge clk or negedge register_rst_n)
    if (!register_rst_n) begin
      band_override <= 1'b0;
      band_forced   <= 2'd0;
      icp_override  <= 1'b0;
      icp_forced    <= 2'd0;
      search_cycles <= 8'(SEARCH_CYCLES);
      lock_checks   <= 8'(LOCK_CHECKS);
      lol_checks    <= 8'(LOL_CHECKS);
      start_band    <= 2'd0;
      lane_code     <= 7'd0;
      monitor_first <= 7'd0;
      monitor_count <= 8'd128;
    end else if (reg_store) begin
      case (reg_addr)
        ADDR_BAND_OVR:    {band_override, band_forced} <= {reg_wdata[7], reg_wdata[1:0]};
        ADDR_ICP_OVR:     {icp_override, icp_forced}   <= {reg_wdata[7], reg_wdata[1:0]};
        ADDR_SEARCH:      search_cycles <= reg_wdata;
        ADDR_LOCK_CHECKS: lock_checks   <= reg_wdata;
        ADDR_LOL_CHECKS:  lol_checks    <= reg_wdata;
        ADDR_START_BAND:  start_band    <= reg_wdata[1:0];
        ADDR_LANE:        lane_code     <= reg_wdata[6:0];
        ADDR_MON_FIRST:   monitor_first <= reg_wdata[6:0];
        ADDR_MON_COUNT:   monitor_count <= reg_wdata;
        default: ;
      endcase
    end

  // Sequencer
  state_t                  state;
  logic                    power_up;
  logic [1:0]              band_search;
  logic [TIMER_BITS-1:0]   timer;
  logic [7:0]              good_run;
  logic [7:0]              bad_run;
  logic                    rail_only;
  logic [RESTART_BITS-1:0] restarts;
  logic                    locked;
  logic                    lol_sticky;
  logic                    alive_last;
  logic [7:0]              alive_age;

  logic band_rejected;
  logic rail_fail;
  logic alive_ok;
  logic check_good;
  logic lol_clear;
  logic restart;
  logic fail;

  assign band_rejected = SEARCH_ON_RAILLO[band_search] ? raillo_sync : railsr_sync;
  assign rail_fail     = band_search == 2'd0 ? railhi_sync : band_search == 2'd3 && raillo_sync;
  assign alive_ok      = alive_age < 8'(ALIVE_WINDOW);
  assign check_good    = hl_sync == 3'b100 && !raillo_sync && !railhi_sync && alive_ok;
  assign lol_clear     = (reg_read && reg_addr == ADDR_STATUS)
                      || (reg_store && reg_addr == ADDR_STATUS && reg_wdata[1]);

  always_ff @(posedge clk or negedge sequence_rst_n)
    if (!sequence_rst_n) begin
      alive_last <= 1'b0;
      alive_age  <= 8'd0;
    end else begin
      alive_last <= alive_sync;
      if (alive_sync != alive_last) alive_age <= 8'd0;
      else if (alive_age != '1)     alive_age <= alive_age + 8'd1;
    end

  // Decide restarts and failures
  always_comb begin
    restart = 1'b0;
    fail    = 1'b0;
    case (state)
      SEARCHING:
        if (timer <= 1) begin
          if (railhi_sync) begin
            fail    = band_search == 2'd0;
            restart = band_search != 2'd0;
          end else if (band_rejected && band_search == 2'd3) begin
            fail = 1'b1;
          end
        end

      // A rail flag is a bad check too, so a held one ends the run on the same count as a loss of lock. The
      // band's fail rail parks the logic only when it was raised in every check of the run.
      TRACKING:
        if (!check_good && bad_run + 9'd1 >= {1'b0, lol_checks}) begin
          fail    = rail_fail && rail_only;
          restart = !fail;
        end

      default: ;
    endcase

    // Fail on the restart that reaches the limit
    if (restart && restarts >= RESTART_BITS'(LOL_RESTARTS_TO_FAIL - 1)) fail = 1'b1;
  end

  always_ff @(posedge clk or negedge sequence_rst_n)
    if (!sequence_rst_n) begin
      state       <= PRESETTING;
      power_up    <= 1'b1;
      band_search <= 2'd0;
      timer       <= TIMER_BITS'(PRESET_CYCLES_POWER_UP);
      good_run    <= 8'd0;
      bad_run     <= 8'd0;
      rail_only   <= 1'b1;
      restarts    <= '0;
      locked      <= 1'b0;
    end else begin
      case (state)
        PRESETTING: begin
          // Follow the start band until the first search begins
          if (power_up) band_search <= start_band;
          if (timer <= 1) begin
            state    <= SEARCHING;
            power_up <= 1'b0;
            timer    <= TIMER_BITS'(search_cycles);
          end else begin
            timer <= timer - 1'b1;
          end
        end

        SEARCHING: begin
          if (timer > 1) begin
            timer <= timer - 1'b1;
          end else if (band_rejected && !railhi_sync && band_search != 2'd3) begin
            state       <= PRESETTING;
            band_search <= band_search + 2'd1;
            timer       <= TIMER_BITS'(PRESET_CYCLES_BAND_STEP);
          end else if (!band_rejected && !railhi_sync) begin
            state     <= TRACKING;
            good_run  <= 8'd0;
            bad_run   <= 8'd0;
            rail_only <= 1'b1;
          end
        end

        TRACKING: begin
          if (check_good) begin
            bad_run   <= 8'd0;
            rail_only <= 1'b1;
            if (good_run != '1) good_run <= good_run + 8'd1;
            if (good_run + 9'd1 >= {1'b0, lock_checks}) begin
              locked   <= 1'b1;
              restarts <= '0;
            end
          end else begin
            good_run  <= 8'd0;
            rail_only <= rail_only & rail_fail;
            if (bad_run != '1) bad_run <= bad_run + 8'd1;
          end
        end

        default: ;
      endcase

      // Restart the search in band 0 after a loss of lock
      if (restart) begin
        locked      <= 1'b0;
        band_search <= 2'd0;
        timer       <= TIMER_BITS'(PRESET_CYCLES_BAND_STEP);
        if (!fail) begin
          state    <= PRESETTING;
          restarts <= restarts + 1'b1;
        end
      end

      // Park in band 0 with the pump off
      if (fail) begin
        state       <= FAILED;
        band_search <= 2'd0;
        locked      <= 1'b0;
      end
    end

  // Keep LOL across CKLOSS until it is read
  always_ff @(posedge clk or negedge register_rst_n)
    if (!register_rst_n)  lol_sticky <= 1'b0;
    else if (restart)     lol_sticky <= 1'b1;
    else if (lol_clear)   lol_sticky <= 1'b0;

  // Monitor sweep
  logic       monitor_busy;
  logic       monitor_done;
  logic       monitor_found;
  logic       monitor_sampling;
  logic [6:0] monitor_code;
  logic [6:0] monitor_crossing;
  logic [7:0] monitor_left;
  logic [8:0] monitor_timer;
  logic [7:0] monitor_ones;
  logic [7:0] monitor_last;
  logic [7:0] monitor_before;
  logic       monitor_seen;
  logic       monitor_was_high;
  logic       monitor_start;
  logic [8:0] monitor_total;
  logic       monitor_high;

  // Wait the synchroniser out too, so that the count takes the same MON samples as the settling allows
  localparam logic [8:0] MONITOR_WAIT = 9'(MONITOR_SETTLE_CYCLES + SYNC_STAGES);

  assign monitor_start    = reg_store && reg_addr == ADDR_MON_CTRL && reg_wdata[0] && !monitor_busy;
  assign monitor_total    = {1'b0, monitor_ones} + 9'(mon_sync);
  assign monitor_high     = {monitor_total, 1'b0} >= 10'(MONITOR_SAMPLES);
  assign monitor_was_high = {1'b0, monitor_last, 1'b0} >= 10'(MONITOR_SAMPLES);

  always_ff @(posedge clk or negedge sequence_rst_n)
    if (!sequence_rst_n) begin
      monitor_busy     <= 1'b0;
      monitor_done     <= 1'b0;
      monitor_found    <= 1'b0;
      monitor_sampling <= 1'b0;
      monitor_code     <= 7'd0;
      monitor_crossing <= 7'd0;
      monitor_left     <= 8'd0;
      monitor_timer    <= 9'd0;
      monitor_ones     <= 8'd0;
      monitor_last     <= 8'd0;
      monitor_before   <= 8'd0;
      monitor_seen     <= 1'b0;
    end else if (monitor_start) begin
      monitor_busy     <= monitor_count != 8'd0;
      monitor_done     <= monitor_count == 8'd0;
      monitor_found    <= 1'b0;
      monitor_sampling <= 1'b0;
      monitor_code     <= monitor_first;
      monitor_left     <= monitor_count;
      monitor_timer    <= MONITOR_WAIT;
      monitor_last     <= 8'd0;
      monitor_before   <= 8'd0;
      monitor_seen     <= 1'b0;
    end else if (monitor_busy) begin
      if (!monitor_sampling) begin
        // Wait for the interpolator to settle on the code
        if (monitor_timer <= 1) begin
          monitor_sampling <= 1'b1;
          monitor_timer    <= 9'(MONITOR_SAMPLES);
          monitor_ones     <= 8'd0;
        end else begin
          monitor_timer <= monitor_timer - 9'd1;
        end
      end else if (monitor_timer > 1) begin
        monitor_ones  <= monitor_total[7:0];
        monitor_timer <= monitor_timer - 9'd1;
      end else begin
        // Keep the counts of this code and the one before
        monitor_last   <= monitor_total[7:0];
        monitor_before <= monitor_last;

        if (monitor_seen && !monitor_was_high && monitor_high) begin
          monitor_busy     <= 1'b0;
          monitor_done     <= 1'b1;
          monitor_found    <= 1'b1;
          monitor_crossing <= monitor_code;
        end else if (monitor_left <= 1) begin
          monitor_busy <= 1'b0;
          monitor_done <= 1'b1;
        end else begin
          monitor_code     <= monitor_code + 7'd1;
          monitor_left     <= monitor_left - 8'd1;
          monitor_seen     <= 1'b1;
          monitor_sampling <= 1'b0;
          monitor_timer    <= MONITOR_WAIT;
        end
      end
    end

  // Decode the lane code in use
  logic [3:0]  even_next;
  logic [3:0]  odd_next;
  logic [15:0] weight_next;

  pt_lane_dec decoder (
    .code   (monitor_busy ? monitor_code : lane_code),
    .even   (even_next),
    .odd    (odd_next),
    .weight (weight_next)
  );

  // Register every output so that none glitches
  logic [1:0] band_next;

  assign band_next = band_override ? band_forced : band_search;

  always_ff @(posedge clk or negedge sequence_rst_n)
    if (!sequence_rst_n) begin
      band     <= 2'd0;
      icp      <= ICP_BY_BAND[1:0];
      preset   <= 1'b1;
      pden     <= 1'b0;
      even     <= 4'b0001;
      odd      <= 4'b0001;
      weight   <= 16'd0;
      lock     <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      band     <= band_next;
      icp      <= icp_override ? icp_forced : ICP_BY_BAND[2 * band_next +: 2];
      preset   <= state == PRESETTING;
      pden     <= state == SEARCHING || state == TRACKING;
      even     <= even_next;
      odd      <= odd_next;
      weight   <= weight_next;
      lock     <= locked;
      cal_fail <= state == FAILED;
    end

  // Drive LOL from the register domain, so that CKLOSS leaves it alone
  always_ff @(posedge clk or negedge register_rst_n)
    if (!register_rst_n) lol <= 1'b0;
    else                 lol <= lol_sticky;

  // Read back
  logic [7:0] read_value;

  always_comb begin
    case (reg_addr)
      ADDR_BAND_OVR:    read_value = {band_override, 5'd0, band_forced};
      ADDR_ICP_OVR:     read_value = {icp_override, 5'd0, icp_forced};
      ADDR_SEARCH:      read_value = search_cycles;
      ADDR_LOCK_CHECKS: read_value = lock_checks;
      ADDR_LOL_CHECKS:  read_value = lol_checks;
      ADDR_START_BAND:  read_value = {6'd0, start_band};
      ADDR_LANE:        read_value = {1'b0, lane_code};
      ADDR_STATUS:      read_value = {1'b0, state, band, state == FAILED, lol_sticky, locked};
      ADDR_MON_CTRL:    read_value = {5'd0, monitor_found, monitor_done, monitor_busy};
      ADDR_MON_FIRST:   read_value = {1'b0, monitor_first};
      ADDR_MON_COUNT:   read_value = monitor_count;
      ADDR_MON_CODE:    read_value = {1'b0, monitor_crossing};
      ADDR_MON_ONES:    read_value = monitor_last;
      ADDR_MON_BELOW:   read_value = monitor_before;
      default:          read_value = 8'd0;
    endcase
  end

  always_ff @(posedge clk or negedge register_rst_n)
    if (!register_rst_n)  reg_rdata <= 8'd0;
    else if (reg_read)    reg_rdata <= read_value;

endmodule
