search_cycles = = 32
