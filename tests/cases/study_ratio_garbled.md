# PMOS ratio study

| ratio | k16 PMOS/NMOS | corner | INL 127 (LSB) | INL 128 (LSB) | DNL 128 (LSB) | Pout (dBm) | array current (mA) |
|---|---|---|---|---|---|---|---|
| 4.5 | 4.50 | tt | +0.388 | +0.423 | +0.035 | 7.25 | 19.37 |
| 4.5 | 4.50 | slow_hot | nan | +0.532 | +0.046 | 7.08 | 19.03 |
