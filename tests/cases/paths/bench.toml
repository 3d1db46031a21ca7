# The designs whose timed paths the bench judges (the timed_path_error row), each by its constraints file.
# adder4_parity is mapped by make paths; the others are mapped by hand, with nets loaded by real receivers:
# loaded_nets with open receivers, loaded_receivers, heavy_receivers and max_receivers with the receivers' outputs on
# 0.1 pF, 0.4 pF and 0.56 pF, and heavy_fanout with inv_4 into 40 inv_4. xor_fanout stands outside it in
# signoff/pending (paths:xor_fanout).
designs = ["tests/cases/paths/adder4_parity.toml", "tests/cases/paths/loaded_nets.toml",
           "tests/cases/paths/loaded_receivers.toml", "tests/cases/paths/heavy_receivers.toml",
           "tests/cases/paths/max_receivers.toml", "tests/cases/paths/heavy_fanout.toml"]
