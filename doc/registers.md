# Registers of pt_ctrl

The register block sits on a plain synchronous interface clocked by CLKDIV. To write, you assert reg_sel and reg_write for one cycle with reg_addr and reg_wdata. To read, you assert reg_sel alone for one cycle, and reg_rdata holds the value from the next cycle until the next read. Addresses that are not listed read as 0 and ignore writes. Reserved bits read as 0.

rst_n resets every register. CKLOSS resets the status and monitor registers but keeps the settings and the LOL bit. The registers take writes from the third cycle after rst_n rises.

## Register map

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | BAND_OVR | 7 | RW | 0 | Drive BAND from bits 1:0 instead of the search |
| | | 1:0 | RW | 0 | Band to drive |
| 0x1 | ICP_OVR | 7 | RW | 0 | Drive ICP from bits 1:0 instead of icp_by_band |
| | | 1:0 | RW | 0 | Pump code to drive |
| 0x2 | SEARCH | 7:0 | RW | 32 | Cycles the loop settles before the search reads the flags |
| 0x3 | LOCK_CHECKS | 7:0 | RW | 16 | Good checks in a row that assert LOCK |
| 0x4 | LOL_CHECKS | 7:0 | RW | 4 | Bad checks in a row that cause a loss of lock, and rail checks in a row that set CAL_FAIL after the band is accepted |
| 0x5 | START_BAND | 1:0 | RW | 0 | Band of the first search after a reset |
| 0x6 | LANE | 6:0 | RW | 0 | Lane code while no sweep runs |
| 0x7 | STATUS | 6:5 | RO | 0 | Sequencer state (0 preset, 1 search, 2 tracking, 3 failed) |
| | | 4:3 | RO | 0 | BAND as driven |
| | | 2 | RO | 0 | CAL_FAIL, high exactly when the state is 3 |
| | | 1 | RC, W1C | 0 | LOL, sticky. A read of STATUS or a write of 1 clears it, CKLOSS does not |
| | | 0 | RO | 0 | LOCK |
| 0x8 | MON_CTRL | 0 | W | 0 | Writing 1 starts a sweep, unless one is running |
| | | 0 | RO | 0 | BUSY, a sweep is running |
| | | 1 | RO | 0 | DONE, the last sweep has ended |
| | | 2 | RO | 0 | FOUND, the last sweep found a crossing |
| 0x9 | MON_FIRST | 6:0 | RW | 0 | First code of the sweep |
| 0xA | MON_COUNT | 7:0 | RW | 128 | Number of codes to sweep. 0 ends the sweep at once with DONE set |
| 0xB | MON_CODE | 6:0 | RO | 0 | Crossing code of the last sweep that found one |
| 0xC | MON_ONES | 7:0 | RO | 0 | Ones counted at the last code of the last sweep, the crossing code when FOUND is set |
| 0xD | MON_BELOW | 7:0 | RO | 0 | Ones counted at the code before that one |

The reset values of SEARCH, LOCK_CHECKS and LOL_CHECKS come from the control table. A value of 0 in any of them acts as 1.

LOL_CHECKS sets the count of the rail flags after lock as well. RAILLO in band 3 or RAILHI in band 0 sets CAL_FAIL only when it is raised in that many checks in a row, and RAILHI in bands 1 to 3 causes a loss of lock on the same count. If you raise LOL_CHECKS, a rail flag must therefore last longer before it parks the logic (doc/control.md).

MON_ONES and MON_BELOW are cleared when a sweep starts. They show how sharp the crossing was: a clean edge gives 16 and 0, a noisy one gives counts closer to 8.

## Loss of lock

LOL (STATUS bit 1, and the lol output) is set by every loss of lock and stays set until software reads STATUS. It is kept through later locks and through CKLOSS, so after an input outage STATUS still shows a loss of lock that came before it. Note that the outage itself does not set LOL. It shows as LOCK falling at once under CKLOSS, and the power-up sequence starts again when the clock returns. A write to STATUS with bit 1 set clears LOL in the same way as a read. If a loss of lock happens in the cycle of the clear, LOL stays set. Apart from these, only rst_n clears it.

## Overrides

The band override drives the BAND output only. The sequencer keeps searching and checking in its own band, so the checks will fail while the override moves the line away from its lock point. When you release the override, BAND returns to the sequencer's band. ICP follows icp_by_band for the band that is driven, overridden or not, unless ICP_OVR is set too.

START_BAND is read only during the preset that follows a reset. It lets you start the search above band 0, for example to test the recovery from a start whose preset delay lies between T and 2T. Every restart after a loss of lock begins in band 0.
