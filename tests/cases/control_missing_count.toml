# Control table without lock_checks
preset_cycles_power_up = 64
preset_cycles_band_step = 4
search_cycles = 32
lol_checks = 4
alive_window = 8
lol_restarts_to_fail = 3
icp_by_band = [2, 2, 3, 3]
search_flag = ["railsr", "railsr", "railsr", "raillo"]
monitor_samples = 16
monitor_settle_cycles = 4
