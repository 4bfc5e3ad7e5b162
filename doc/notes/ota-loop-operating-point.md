# ota_loop without an operating point at ss_cold and ff_hot

To feed every OTA copy of the `ota_loop` bench from a real bias block, each copy first got a bias block of its own.
With the resized bias block (six stacked L=20 sinks for each output) the deck then found no operating point at ss_cold and ff_hot: true gmin stepping ran for minutes while ngspice grew past 2.5 GB.
Skipping gmin stepping (source stepping) converged but took over two minutes a corner.

Fix: only the main copy has the bias block. The copies for the electrode loop, the three gain levels and gm are fed by current sinks with 10 GOhm in parallel, which the deck sets, after a first operating point, to the current that the bias block sinks from the main copy (0.994 to 1.017 uA over the corners).
