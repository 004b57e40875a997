# Doubled wire loads

No analog block of parade-tap is drawn on ASAP7, so the wire loads of the schematic are estimates: 0.15 fF on every net inside a block and 1 fF on every tap line, each times the corner parameter `wire`. The wire study runs every bench that carries those loads with `wire = 2` and compares each row's margin with the same run at `wire = 1`.

## Running the study

The study runs outside CI. You start it with

    make study-wire

which runs `python3 tools/wire_study.py run --out build/wire_study`, that is `signoff sim signoff/parade_tap.toml BENCHES --at wire=2` on every bench with wire loads at every corner, and then `python3 tools/wire_study.py report`, which writes the table below from the values.csv of that run and of a sign-off run of the same netlists at `wire = 1`, and draws doc/plots/wire_study.png. By default the run at `wire = 1` is the last `make signoff` of the checkout (build/signoff/parade_tap/spec/values.csv). Set WIRE1_VALUES and WIRE1_RUN to name another run.

The flow and reset benches have no analog cell and so no wire load, and block_ladder is a DC operating point of the ladder, whose nets carry no wire load. These three are not run.

## Results

<!-- wire study: begin -->
<!-- wire study: end -->
