# Control logic

pt_ctrl is the SystemVerilog control logic of the IP. It runs on CLKDIV while CKIN is present, and CKLOSS resets it asynchronously and clears LOCK. It is not built yet, and it stands in signoff/pending. This page holds the rules that it must follow, so that the transistor benches and the logic agree.

## Start-up and band search

1. Reset sets BAND to 0 (the shortest delay), PRESET high and PDEN low. ICP takes its reset value for the band (2 in bands 0 and 1, 3 in bands 2 and 3), because S at the lock point falls in the slower bands.
2. After 4 cycles PRESET falls and PDEN rises. The PFD arms on the first FB edge.
3. After 32 cycles the logic reads RAILLO, RAILHI, ALIVE and HL. In bands 0 to 2 the band is accepted only when VREG clears the search threshold, which lies above the RAILLO threshold by more than the ripple that the ladder passes and inside the band overlap. Otherwise BAND steps up and the sequence restarts at step 1. After acceptance, and in band 3, only the RAILLO threshold counts.
4. HL = 001 with neither rail flag, and a change of ALIVE within every 8 cycles, for 16 consecutive checks asserts LOCK.
5. Any other reading for 4 consecutive checks, or RAILHI in a band above 0, asserts LOL and restarts the search at band 0. CAL_FAIL is set, and the search parked at band 0 with PRESET released, after RAILLO in band 3, RAILHI in band 0, or three restarts in a row that end in LOL.

The separate search threshold keeps a band that settles just above the RAILLO trip from being accepted, because ripple on VDD would then set RAILLO in some checks and not in others, and the logic would neither lock nor restart.

## Lane decoder

The decoder turns the 7-bit lane code into EVEN, ODD and WEIGHT as the lane code table in doc/blocks.md gives. The interp and monitor benches take their vectors from the RTL decoder, so that the decoder and pt_interp are tested together.
