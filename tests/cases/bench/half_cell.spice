* divider as a subcircuit, included from the repository root
.subckt half_cell in out
R1 in out 1k
R2 out 0 1k
.ends half_cell
