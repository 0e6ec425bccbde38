divider with an unknown subcircuit
V1 top 0 1.2
X1 top mid no_such_cell
R2 mid 0 10k
.end
