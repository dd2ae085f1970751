* Written by scripts/freeze_reference.py with sizing/reference.toml: the frozen schematic
* read access time at typical, in ns
.param t_reference_ns=2.5217
