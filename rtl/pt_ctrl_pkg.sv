// Generated from model/control.toml by tools/ctrl_pkg.py. Do not edit.
// Regenerate with: python3 tools/ctrl_pkg.py

package pt_ctrl_pkg;

  localparam int unsigned PRESET_CYCLES_POWER_UP = 64;
  localparam int unsigned PRESET_CYCLES_BAND_STEP = 4;
  localparam int unsigned SEARCH_CYCLES = 32;
  localparam int unsigned LOCK_CHECKS = 16;
  localparam int unsigned LOL_CHECKS = 4;
  localparam int unsigned ALIVE_WINDOW = 8;
  localparam int unsigned LOL_RESTARTS_TO_FAIL = 3;
  localparam int unsigned MONITOR_SAMPLES = 16;
  localparam int unsigned MONITOR_SETTLE_CYCLES = 4;

  // ICP after reset, two bits a band
  localparam logic [7:0] ICP_BY_BAND = 8'b10101010;

  // Search flag of each band: 1 = RAILLO, 0 = RAILSR
  localparam logic [3:0] SEARCH_ON_RAILLO = 4'b1000;

endpackage
