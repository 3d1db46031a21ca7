# The designs whose timed paths the bench judges (the timed_path_error row), each by its constraints file.
# adder4_parity is mapped by make paths; loaded_nets is mapped by hand, with nets loaded by real receivers.
designs = ["tests/cases/paths/adder4_parity.toml", "tests/cases/paths/loaded_nets.toml"]
