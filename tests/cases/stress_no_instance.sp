stress test deck without the block
VDD vdd 0 1.8
.end
