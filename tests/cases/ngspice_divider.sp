resistor divider, 0.4 V at mid
V1 top 0 1.2
R1 top mid 20k
R2 mid 0 10k
.end
