stress test deck
VDD vdd 0 1.8
xblock a b vdd 0 stress_block
.end
