* Sizing table with every suffix
.param side = 1.70u
.param length = 130n
.param cap = 4.6f
.param load = 2p
.param gain = 2.5
.param rate = 0.9g
.param ratio = 3meg
.param step = 2e-6
.param shift = 5m
.param bias = 1k
